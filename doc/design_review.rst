Humshunt design review
======================

The plan was reviewed before design work by readers who had only the requirements and the plan. Each finding
below came with a failing case worked by hand, and the plan was changed before the first circuit. The last
column gives the result as the clean-clone CI run of commit d29ef62 printed it (``signoff run`` on every
configuration, five corners, schematic cells round the extracted core), unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 14 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - DR1
     - blocking
     - A Miller capacitor across A1's second stage plus one from vout to gp leaves two integrators, so no
       sizing gives 45 degrees.
     - Cm from vout to gp is A1's only Miller capacitor; A1's first stage has diode loads.
     - stability_ldo
     - Met, 67.9 deg worst (LDO mode, no load, ff_hot)
   * - DR2
     - serious
     - An LDO probe in the A1-to-gp wire also cuts the shunt loop.
     - M1's drain comes out of hs_core as d1 and is probed there; the shunt loop is probed at gs.
     - stability bench; ``tests/test_stability_wiring.py``
     - Met; the wiring test passes
   * - DR3
     - serious
     - M1 sized for headroom alone runs in triode at the Vin floor, gm1 far below 15 mS.
     - M1 is 400 fingers of 5 um at L = 1.2 um, Vdsat near 0.3 V at 2.5 mA.
     - stability_ldo, output and ohmic at ff_hot
     - Met at ff_hot
   * - DR4
     - serious
     - LDO mode with no load leaves M1 at 60 uA, so the output pole falls under the crossover.
     - M4 bleeds about 0.3 mA in LDO mode through a replica of M4.
     - stability_ldo, LDO mode at 0 and 2 mA
     - Met, 67.9 deg worst (LDO mode, 0 mA, fb probe, ff_hot); 78.1 deg at the d1 probe
   * - DR5
     - serious
     - A drain-tracking error of 20 mV with M1 in triode moves k by 3.4 %.
     - M1 saturated; hs_sense holds M5's drain at M1's within 5 mV.
     - ohmic at ff_cold and ff_hot; equaliser_tracking (own row)
     - Met, equaliser_tracking 1.30 mV worst (ss_hot); core_ratio 200.0 on the extracted core
   * - DR6
     - serious
     - Two M5 units against 200 M1 units gives k = 100.
     - k = 200 by count: 400 and 2 fingers of one size.
     - ohmic
     - Met, 652.9 to 926.5 ohm
   * - DR7
     - blocking
     - The vin node adds an integrator, and a high-impedance S adds a pole near the shunt crossover.
     - S tied to R through R_S (25 kohm in this landing). The shunt crossover is 1.0 to 2.1 MHz at 2 mA of load; with
       no load the loop crosses on the plateau of A3's zero, 3.9 to 6.5 MHz.
     - stability_shunt, single and pair
     - Met, 47.7 deg worst (no load, ff_hot). The wider Vgs floor device of F18 took 4 deg of it
   * - DR8
     - serious
     - M1:M5 mismatch at L = 0.5 um puts the split near 55 % at 3 sigma.
     - L = 1.2 um; M6 and M7 of 300 um2 each; Rin centred near 780 ohm.
     - sharing_split with 8 seeded samples
     - Met, 54.09 % worst of 8 samples (ff_cold); the deeper runs are under F12 and F15
   * - DR9
     - blocking
     - A late or absent reference closes M1 and Vin runs to the source's compliance.
     - A3's pull segment opens M1 through a bounded sink when M4 is fully on.
     - startup: vin_peak_v with vref 10 us late
     - Met, 3.55 V worst over all start-up cases (ss_hot)
   * - DR10
     - serious
     - A1 sinking 0.9 mA from gp at start-up either wins over the clamp or leaves the ohmic line.
     - A1's drive is bounded to 30 uA both ways; lift and pull are probed in their own wires.
     - stability_shunt (lift, pull); sharing_ramp
     - Met: lift 105.7 deg and pull 77.5 deg or more, sharing_ramp 3.97 mA worst of 8 samples (ss_cold)
   * - DR11
     - serious
     - An open ldo_en with a pull-up reads LDO mode during a fast Vin ramp.
     - Weak pull-down; LDO mode only within about abs(Vtp) of vin.
     - startup: vin_peak_v with ldo_en open
     - Met
   * - DR12
     - serious
     - At 2.5 mA and ff_hot the load step is drawn from C_src and undershoots 150 to 280 mV.
     - M1 with drive in hand, shunt crossover near 1 MHz.
     - loadstep at 2.5 mA
     - Met, 33.8 mV worst (ss_cold); the crossings are under F13
   * - DR13
     - minor
     - R3's temperature coefficient uses half the Rin window.
     - None: R3 is res_high_po, and ngspice drops res_xhigh_po's coefficient.
     - ohmic at ss_hot and ff_cold
     - Met, 926.5 ohm at ss_hot and 652.9 ohm at ff_cold
   * - DR14
     - minor
     - 100 kohm across C_src lowers the measured Rin.
     - Iin measured at the pin; source resistance 1 Mohm.
     - ohmic
     - Built so
   * - DR15
     - serious
     - At ss_cold abs(Vtp) is 1.2 V, so a PMOS cascode from a 1.2 V output cannot hold M5's drain.
     - An NMOS pass device Mq driven from vin; S sits near Vgs6. Mq is native, because an enhancement device
       would need eq above vin at the Vin floor with a 1.8 V output.
     - sharing at ss_cold
     - Met: sharing_vout_1v2 1.1997 to 1.2013 V at the five corners

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 14 16

   * - ID
     - Case
     - Fix
     - Covered by
     - Result
   * - R1
     - A reference that steps up while the pull holds M4 fully on sends over 10 mA through M1, Vin collapses,
       A3's input pair loses its headroom and nothing turns M4 off; only the Vin peak was printed.
     - A3's input pair is native NMOS, so it keeps working with S pulled up and Vin near 1.5 V; the lift is
       vetoed only while the current is below the line; the late-reference start-up prints settle_us and the
       final Vout, held by a row of our own.
     - startup_late_reference, startup_settle
     - Met, Vout 1.7997 to 1.8012 V over all corners
   * - R2
     - The probe in d1 also opens Cm's inner loop and overstates the LDO margin.
     - A1's own path is probed in its feedback lead (fb) with Cm in place, printed under pm_ldo_deg.
     - stability_ldo
     - Met; the fb probe reads under the d1 probe in every case, and its worst (LDO mode, 0 mA, ff_hot) is
       the row's worst (67.9 deg)

Review of the first whole circuit
---------------------------------

The first landing was read again as at a design review. Each result below is from the clean-clone CI run of
commit d29ef62 (five corners, schematic cells round the extracted core) unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 14 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - F1
     - blocking
     - Constant 1.0 and 1.5 mA relax; a pair on a 1 ms ramp lets one instance take 4.33 mA.
     - Two floor devices in series with R3 (one near Vgs6 + Vsg, one just over vout) make Iref fall away below the
       floor; a clamp keeps the equaliser working in dropout.
     - belowrange_ripple, belowrange_ripple_light, slowramp_peak, slowramp_split
     - 1.0 to 2.0 mA met at every corner (0.016 mV worst); 0.5 mA open, see F14 (341 mV at ff_cold); slow ramp
       met (3.01 mA worst, ff_hot); sharing_ramp met (3.97 mA worst of 8 samples, ss_cold)
   * - F2
     - serious
     - After a 5 us dropout Vout returns to 1.87 to 1.90 V.
     - A Vsg + Vgs supply detector in A1 re-arms the soft start and holds M1's gate while it is off.
     - startup_dropout_peak
     - Met, 1.801 V worst (ff_hot) since the soft start follows vout in a dropout (F17)
   * - F3
     - serious
     - Outputs follow Vin before the loops wake; the 1.2 V output overshoots by up to 290 mV.
     - The same hold of M1's gate.
     - startup_peak, startup_overshoot_1v2
     - Met: 1.8 V peak 1.831 V worst (ff_hot), 1.2 V overshoot 1.45 % worst (ss_cold)
   * - F4
     - serious
     - settle_us taken against each case's own final value; the open pin has no figure.
     - Settling against 2 Vref for every case, a row on every final Vout.
     - startup_settle, startup_final, startup_final_1v2
     - Met, 17.3 us worst (ss_cold, with the slower soft start of F16)
   * - F5
     - serious
     - The pair probed only at d1; rising crossings not judged; resistive loads; lift and pull state not shown.
     - fb probes in both pair cases, d1 under pm_inner_deg, rising crossings judged, sink loads, state rows.
     - stability_ldo, stability_inner, stability_lift_m4, stability_lift_current, stability_pull_m4,
       stability_pull_current
     - Met; LDO 67.9 deg and shunt 47.7 deg worst (ff_hot)
   * - F6
     - serious
     - sharing checks neither output.
     - Both outputs printed and judged at every load pattern.
     - sharing_vout_1v8, sharing_vout_1v2
     - Met
   * - F7
     - minor
     - Bias outputs drive a dummy diode; the equaliser bench holds S with a source.
     - Real next-stage loads and a start-up time; S built from R_S, M6, R3 and M7.
     - bias_startup_time, equaliser_tracking
     - Met, 9.41 us (ff_hot) and 1.30 mV (ss_hot) worst
   * - F8
     - serious
     - res_high_po at w = 1 um, a width the kit does not draw.
     - Every resistor at 0.35, 0.69 or 1.41 um; R3 at 1.41 um.
     - ohmic, ohmic_mismatch
     - Met, 652.9 to 926.5 ohm, and 760.8 to 818.3 ohm over 8 samples at tt
   * - F9
     - serious
     - Five nfet_05v0_nvt in blocks on vin.
     - Mq moved into hs_sense; three attempts to replace the natives, and three for the boost pair added later,
       are in the design failure notes.
     - none
     - Open, listed (eight natives since the soft-start track switch of F17)
   * - F10
     - serious
     - A1's tail and A3's pull reference source in triode at ff_hot on the Vin floor.
     - Bias mirrors four times wider at the same current.
     - operating point at ff_hot, 2.5 mA in, 2 mA load (not a row)
     - Tail 0.17 V and pull reference 0.17 V of margin with the mirrors at l = 2 (same W/L), from the operating
       point run of the first-circuit review, not run again since; bias_startup 2.91 to 8.99 uA
   * - F11
     - minor
     - hs_bias's mirror pair in triode; pdmid has no wire load.
     - Longer cascode resistor; wire load on pdmid.
     - the same operating point
     - 0.14 V of margin at ff_hot with its cascodes at l = 2, from the same operating point run, not run again
   * - F12
     - serious
     - Vout sigma 15.7 mV over 30 samples; share 54.78 % worst of 100.
     - A1's input pair 80 um2, loads and mirrors four times larger.
     - function_mismatch, ohmic_mismatch, ``make mismatch``
     - Recorded by ``make mismatch`` on commit 8c55ba5: over 100 samples at tt the worst share is 55.07 %
       (sample 44), over the specification's 55 %, and Vout sigma is 7.8 mV over 30 (aims 53 % and 6 mV); every
       CI sample row met. One-device width steps weigh A3's folded sources highest (doc/mismatch.md). Open, listed
   * - F13
     - minor
     - Rin 991 ohm at the ff, hot, resistors-high crossing with mismatch.
     - Recorded with ``make crossings``.
     - ``make crossings``
     - Recorded by ``make crossings`` on commit 8c55ba5: Rin 616.2 to 964.6 ohm at the four crossings (ss_cold_low
       now also a CI row, F18), every start-up row met including the dropout return; 0.5 mA open at fs_hot_low
       (800 mV, Vout peak 1.870 V) and ss_cold_low, listed

Review of the drawn core
------------------------

The drawn-core landing was read again as at a design review, and run in cases that no bench ran then: constant
input currents below the range, a pair on a slow ramp, the output peaks of the sharing pair, a deeper mismatch run
at ff_cold, and the dropout return. The common thread was the output, which overshot in every transient state that
no row watched. Each result is from the clean-clone CI run of commit d29ef62 unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 14 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - F14
     - blocking
     - A pair on a slow ramp, and one instance at a constant 0.5 mA, swing with Vout up to 1.94 V: below about 1 mA
       A1's tail runs short of headroom at the floor, its vout-low report holds M4 off and M1 charges the output.
     - A low-output report holds M4 at its gate floor instead of off (a weak device still takes it off once A3
       has lost its bias). Seven attempts are in the design failure notes.
     - belowrange_peak, belowrange_ripple_light, slowramp_output_1v8, slowramp_output_1v2
     - Partly met. At 0.5 mA the output never passes 1.802 V at any corner, but settles at 1.34 to 1.80 V and
       swings by up to 341 mV (ff_cold). On the 1 ms ramp the 1.8 V outputs reach 1.893 V (ff_cold) and the
       1.2 V outputs 1.413 V (ff_hot); open, listed
   * - F15
     - serious
     - sharing_ramp reaches 4.02 mA in one of 30 samples at ff_cold.
     - ``make mismatch`` runs sharing at ff_cold as well (30 samples); the edge pull-up of F16 lowered the
       nominal ff_cold peak from 3.63 to 3.53 mA.
     - sharing_ramp, ``make mismatch``
     - Not met: 4.06 mA in sample 27 of 30 at ff_cold (``make mismatch`` on commit 8c55ba5), 3.73 mA worst of
       100 at tt; open, listed
   * - F16
     - serious
     - The sharing pair's 1.2 V output peaks at 1.504 V (ss_hot) in the 1 us ramp: both M1 gates lag the input
       edge, and the soft start's end adds the rest.
     - An edge pull-up on gp that carries current only while vin rises fast, and the soft start at 0.075 V/us.
     - sharing_peak_1v8, sharing_peak_1v2
     - Met: 1.2191 V worst (ss_cold), the 1.8 V output 1.8012 V
   * - F17
     - serious
     - After a 5 us dropout Vout returns to 2.03 V (ss_hot) and 1.94 V (ff_hot).
     - In a dropout (vin within a abs(Vtp) of vout) with vout reported low, a native switch ties the soft-start
       node to fb, so the output ramps back from where it fell. An over-voltage clamp on M4 was tried first and
       made the 1.2 V instance of a pair take the pair's current.
     - startup_dropout_peak
     - Met, 1.801 V worst (ff_hot)
   * - F18
     - serious
     - Rin 595.4 ohm at ss, -40 C, resistors low, where the Vgs floor reaches the 2.5 mA point.
     - The Vgs floor device twice as wide; ss_cold_low is a corner of ``signoff/crossing.toml`` in CI.
     - ohmic_cold_low (own)
     - Met, 616.2 ohm
   * - F19
     - minor
     - ``.ci/run`` installs with the system pip, which a Debian-managed Python refuses.
     - A virtual environment under build/, with python3-venv from apt where it is missing.
     - ``.ci/run``
     - Built so; the clean-clone CI run of d29ef62 used it
   * - F20
     - minor
     - This page gave results that no current run printed.
     - Every result names its run, refreshed with this landing.
     - this page
     - Done; the operating-point results of F10 and F11 say that they were not run again

Review of the completed specification
-------------------------------------

With the model and the datasheet the specification stood, and the circuit was then run in states that no row
ran: steps of the input inside the range, a group of three, a neighbour that opens or shorts, a member joining a
live group and twice the range's current. F23 to F25 and F30 concern protection against a failed neighbour,
which this landing does not build; they are carried in ``signoff/pending``. F26 to F30 came from a reading of the
plan's revision before design work. Each result below is from the clean-clone CI run of commit 1a4b502 (7e3cf94 for linestep_vin_move) unless
it names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 14 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - F21
     - blocking
     - A 2.5 to 4 to 2.5 mA input step with 1 us edges put Vout at 1.885 V (ss_hot) and 1.697 V (ss_cold): M1's
       gate is tied to vout by Cm, so it lags vin, and A1 gives Cm's charge current only from an error on vout.
     - A line feed-forward in A1: a 1 pF sense capacitor from vin into a class-AB node (a diode for rising and a
       follower for falling vin), mirrored 9 times into gp both ways, switched on by the finished soft start.
       A3's degeneration went to 35 kohm to win back the shunt loop's margin. Seven attempts are in the design
       failure notes.
     - linestep_peak, linestep_least, linestep_ldo_peak, linestep_ldo_least, linestep_vin_move (own)
     - Current-fed steps met: Vout 1.803 to 1.816 V at the peak and 1.757 V least (ss_cold). LDO-mode least met (1.695 V, ss_cold); LDO-mode peak 1.869 to 1.899 V, open, listed
   * - F22
     - serious
     - Three instances on 0 to 9 mA in 1 us: the unloaded 1.2 V output overshoots by 10.1 % (ss_hot).
     - None kept. A stronger edge pull-up on gp (6 times the edge current) held the group, but let one instance of
       a sharing pair take 4.15 mA at ff_cold; the boost and C_gs did not help (design failure notes). The line
       feed-forward does not act here, because it is off until the soft start has finished.
     - group_peak, group_settled, group_ramp, group_split (own)
     - Split 33.51 %, ramp 3.708 mA and settled outputs met; the 1.2 V output peaks 12.87 % over at ss_hot, open, listed
   * - F26
     - serious
     - A bound on M1's current near its line's share clips every legal load step.
     - No such bound is fitted in this landing; the bounded short belongs to the protection work (listed).
     - loadstep, linestep_least
     - Not built (protection work). loadstep 34.18 mV worst (ss_cold) and linestep_least met with the feed-forward fitted
   * - F27
     - serious
     - Larger gates on A3's folded sources and tails slow A3's wake and raise the sharing ramp.
     - Every source on pbs and every sink on nsink carries about 0.15 V across a res_high_po resistor; pbs diode at 7.5 uA so pbs still settles on a 1 us edge
     - sharing_split, sharing_ramp, ``make mismatch``
     - Met in CI: 53.67 % and 3.761 mA worst of 8 samples (ff_cold). ``make mismatch`` was not run again on these cells; listed
   * - F28
     - serious
     - A gp that rides on vin at power-up stops M1 opening, and the pair empties C_src through its lines.
     - The feed-forward is switched on by two inverters on the soft-start node, so at power-up and after a
       re-arm gp keeps its ground-referenced capacitance through Cm and only the class-B edge pull-up acts.
     - startup_vin, sharing_ramp at ff_cold
     - Met: startup_vin 3.575 V worst (ss_hot), sharing_ramp 3.761 mA worst (ff_cold sample 5), startup_settle 17.25 us
   * - F29
     - serious
     - Holding M1 off with hysteresis at light input makes a relaxation oscillator.
     - Not used. A second, NMOS input pair for A1 that takes the tail current the PMOS pair cannot draw on the
       floor was tried five ways (design failure notes); the best met the 0.5 mA rows but lifted the slow-ramp
       outputs at tt and ss_hot, so it is not in the cell.
     - belowrange_ripple_light, belowrange_peak, slowramp_output_1v8, slowramp_output_1v2
     - Not met: 0.5 mA ripple 367.9 mV (ff_cold), slow-ramp outputs 1.908 V (ff_cold) and 1.378 V (ff_hot); open, listed

Review of the line feed-forward
-------------------------------

The line feed-forward held the output through line steps, and A3's degeneration closed the sharing limits at
depth, but Vout's spread under mismatch doubled. F31 to F35 came from runs of the landed cells, F36 to F40 from
a reading of the plan's new paragraphs before design work. Each result below is from the clean-clone CI run of
commit 4a63d63 unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 14 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - F31
     - serious
     - Vout's sigma over 30 fixed-seed samples of the function bench was 15.0 mV at tt (7.8 mV before the
       feed-forward), and the sharing pair's 1.2 V output spanned 1.1662 to 1.2511 V over 100 samples at tt.
     - One-device steps of each device's own threshold sigma ranked the feed-forward's two unmatched mirrors
       first (11.7 mV of 14.3 mV). The follower's drain now pulls gp down itself and one wide copy of the sense
       diode draws the same current out of nc, so the rest currents meet through one mirror; A1's loads and NMOS
       mirrors went to l = 3. The ranking is in the mismatch record, ten attempts in the design failure notes.
     - function_sigma_shunt, function_sigma_ldo, function_mismatch at tt and ff_hot, sharing_vout_1v8 and
       sharing_vout_1v2 on 8 samples at every corner (own); ``make mismatch``
     - Met: sigma 6.13 and 7.32 mV at tt, 5.76 and 7.04 mV at ff_hot (shunt-LDO, LDO); function_mismatch 1.788 to 1.812 V; sharing_vout_1v2 1.185 to 1.216 V and sharing_vout_1v8 1.779 to 1.814 V over 8 samples at every corner. ``make mismatch`` on 8ef12c8: the 1.2 V output 1.183 to 1.2189 V over 100 samples at tt
   * - F32
     - serious
     - A member that starts on a fast edge overshoots: group_peak 12.87 % at ss_hot, because M1's hold releases
       near 1 V of vin before the loops are awake.
     - M1's hold as a latch set by A1's tail against hs_bias's current and reset only by the re-arm, three
       recorded attempts (design failure notes). The third met group_peak at every corner but took the sharing
       ramp to 4.452 mA over 30 samples at ff_cold and made the 0.5 mA floor relax at ss_cold, so it is not in
       the cell.
     - group_peak (own), sharing_ramp over 30 samples at ff_cold
     - Not met: 13.35 % at ss_hot, 1.8 % or less elsewhere; open, listed
   * - F33
     - moderate
     - The pending row ci_time gave a CI time measured with other runs sharing the cores.
     - The row is removed; the README gives the time of a clean-clone run with nothing else on the machine.
     - README
     - Done; this run took 23 min 35 s on an idle machine, over the plan's 20 minutes, listed as ci_time
   * - F34
     - moderate
     - ``make sim`` took 25 min 48 s on a fresh clone, bench after bench with mismatch samples.
     - One parallel ``signoff sim`` of every bench at tt with no samples; the Makefile makes its virtual
       environment, and the README opens with ``make sim`` and ``make test``.
     - ``make sim``
     - Met: 2 min 38 s on 8 cores (commit 3cb9d66), exit 1 after the table because pending rows miss at tt
   * - F35
     - moderate
     - The mismatch and crossing records and the pending rows that quote them were from commit 8c55ba5.
     - ``make mismatch`` (now with function at ff_hot too) and ``make crossings`` run on the final cells; every
       pending row quotes them.
     - ``doc/mismatch.md``, ``doc/crossings.md``, ``signoff/pending``
     - Done on commit 8ef12c8: split 53.66 % and ramp 3.721 mA (100 samples, tt), 3.853 mA (30, ff_cold); every crossing row met but the 0.5 mA case
   * - F36
     - serious
     - A release that waits for A3's bias never comes in LDO mode.
     - The attempts set the hold from A1's tail alone.
     - function, stability_ldo, psrr, linestep_ldo rows in LDO mode
     - No release change is in the cell (F32); the LDO-mode rows are met but linestep_ldo_peak, open, listed
   * - F37
     - serious
     - A hold keyed to A1's tail at its value would hold M1 again on the input floor.
     - Readiness at a quarter of the tail against a mirror of hs_bias's current, reset only by the re-arm.
     - belowrange, slowramp
     - Attempt 3 still relaxed at 0.5 mA at ss_cold, because its soft start drew vin under the re-arm threshold
       (design failure notes); not in the cell
   * - F38
     - serious
     - A release on the armed soft start is still a vin threshold, and a hold above the re-arm threshold would
       skip the soft start in a dropout.
     - One signal drives the hold and the soft start's level in the attempts.
     - startup_dropout_peak
     - startup_dropout_peak met, 1.812 V worst (ff_hot); no release change is in the cell
   * - F39
     - serious
     - The feed-forward alone cannot bring the sigma to 7 mV, and the plan and the issue gave different budgets.
     - One budget: 8 mV at tt and ff_hot, the feed-forward at most 3 mV of it in quadrature, aim 6 mV.
     - function_sigma_shunt, function_sigma_ldo (own); the one-device ranking
     - Met: 7.32 mV worst (LDO mode, tt); the feed-forward weighs 2.1 mV of a predicted 6.8 mV (one-device ranking on 8ef12c8); the 6 mV aim is met in shunt-LDO mode at ff_hot only, listed
   * - F40
     - serious
     - Longer feed-forward mirrors slow the sense and more rest current costs overhead, and linestep_ldo_peak was
       already pending.
     - The share bought with structure: no unmatched pair of mirrors between the rest currents, mirrors kept at
       l = 1; the line-step bench run with each attempt.
     - linestep_peak, linestep_least, linestep_ldo_peak, linestep_ldo_least, overhead
     - Met where it was: linestep_peak 1.813 V worst (ss_hot) and linestep_least 1.777 V least, linestep_ldo_least 1.733 V (ss_cold, 1.695 V before), overhead 262.5 uA. linestep_ldo_peak 1.877 V worst (ss_hot, 1.899 V before), open, listed
   * - F41
     - serious
     - After about 100 us off, vin near 0.6 V leaves M1's gate unheld near ground: Vout returns at 2.077 V
       (ff_hot, no load, b9f24b8).
     - Documents bound the claim to 5 us.
     - startup_dropout_peak
     - Open, listed
