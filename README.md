# Humshunt

Humshunt is a current-fed shunt-LDO regulator for SKY130, meant for the supply of a wearable or implantable
sensor chip. It takes a constant current of 2.5 to 4 mA, regulates its output at 2·Vref (1.8 V from a 0.9 V
reference) for loads up to 2 mA, and makes its own input look like a resistor of about 800 ohms. Because every
instance is ohmic, several chips can share one current, even at different output voltages, and none of them
takes it all at start-up. Tying `ldo_en` to `vin` turns the shunt loop off, so the same cell also works as a
plain LDO from a 2.5 to 4.5 V supply.

```
 Iin --+-- vin ---------+-----------------------+------------------------------+
       |                |                       |                              |
   [C_src 1 nF]     [hs_bias]             M1 (400 units)                M5 (2 units)
                    5 uA x 3                gp -|  d1 ----+---- vout       gp -|  d5
                                                          |                    |
 vref --[hs_a1: A1]--> gp <--- Cm --------------- vout    |             [Mq, native] <- eq -- [hs_sense]
 fb  <-- R1 = R2 <---------------------------------------+             |    (d5 follows d1)
                                                          |             S ---R_S--- R (M6 diode, R3 to vin)
                                                   M4 (vout to pgnd)   |               M7 mirrors Iref out of S
                                                          ^             |
                          [hs_a3: A3, S against R] --gs---+   --lift--> gp   --pull--> gp
```

The LDO loop (A1 and the PMOS pass device M1) holds vout. The shunt loop senses M1's current through M5 at
1/200, compares it at node S with Iref = (Vin - Vgs6)/R3, and drives the shunt device M4 so that M1 carries
200·Iref. A3 has three outputs in split range: in the middle it steers M4; when M4 is off and M1 still carries
more than the line allows (start-up, overload) it lifts M1's gate; when M4 is fully on and M1 carries less
(a late or absent reference) it pulls M1's gate down through a bounded sink. The input therefore stays on its
line Vin = Vgs6 + Rin·Iin in every state, which is what lets parallel instances share one current safely. At
power-up A1 follows a soft-start ramp of 0.075 V/us, so the output does not overshoot while the loops wake up, and
while vin rises fast a small capacitor into a mirror pulls M1's gate up with it, so M1 does not carry a group's
outputs up with the input edge; at a steady vin that mirror carries nothing.
On a fast input edge the current is far below the line until M4 conducts, and A3's linear climb of gs would let
Vin overshoot and the pair dump the input capacitor. A second, undegenerated pair on S against R adds up to
12 uA into gs once the error passes about 40 mV, and stays off near balance, so the shunt loop keeps its
small-signal gain.

Inside the range a step of the input current moves vin along the line at up to about 0.7 V/us, and in LDO mode the
supply itself can step. M1's current stays put only if its gate rides on vin, but Cm ties gp to vout, so Cm must be
charged at Cm·dVin/dt, which A1 would give only from an error on the output. A line feed-forward in A1 gives that
current instead: a 9 pF capacitor from vin into a sense node held in class AB (a diode takes the rising edge, a
follower the falling one). The follower's drain pulls M1's gate down itself, and a copy of the diode draws the same
current out of the second stage's turn-round diode, so XMup pushes it into the gate. At rest the two currents
cancel at the gate through that one mirror, which keeps Vout's spread under mismatch small. The finished soft start
steers both paths from vin onto the gate and nc, so at power-up and after a re-arm gp keeps its ground-referenced
capacitance and M1 can open while vin climbs.
A3's folded sources, tails and every mirror on its two bias lines carry about 0.15 V across a res_high_po
resistor in their sources, which roughly halves their current mismatch without more gate area on those lines.

Below the range the input follows a floor instead of the line. Two PMOS devices in series with R3 saturate once
Vin falls under the larger of Vgs6 + Vsg and vout + n·Ut·ln(ratio), and Iref then falls away steeply, so an
instance carries no more than the line's current at the floor and Vout stays regulated from about 1 mA of input.
A clamp holds the equaliser's copy of M1's drain about 0.15 V under vin, so in dropout M5 reads high and the shunt
loop backs off. A Vsg + Vgs supply detector in A1 holds M1's gate off and re-arms the soft start while Vin is below
the point where A1 and A3 work. Its diodes are wide, so it conducts under the floor at the slow cold corner. The
detector alone misses a dropout at the hot corners, so the soft start also follows vout down: while vin sits within
a |Vtp| of vout and A1 reports vout well low, a native switch ties the soft-start node to the feedback node, and on
the return the output ramps back up from where it fell. That covers a short dropout (startup_dropout_peak turns the
current off for 5 us). An interruption that leaves vin at about 0.6 V when the current returns is not covered. M1's
gate is then near ground and not held, and Vout overshoots past 1.854 V on the return. This was seen at ff_hot with
no load after about 100 us off, with 1 nF and 1 Mohm at the pin (2.077 V, a transient run of the dropout case
outside the benches on commit b9f24b8, schematic cells round the extracted core, listed as dropout_return_long). A
low-output report holds M4 at the floor of its gate (near 10 uA) rather than off, which keeps a light input from
swinging the output over 2·Vref.

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vin | input | 2.2 to 4.7 V | Current-fed, 2.5 to 4 mA, with at least 1 nF across it; 2.5 to 4.5 V from a source in LDO mode |
| vout | output | 2·vref | 0 to 2 mA, 100 pF of cap_mim_m3_1 in the application |
| vref | input | 0.6 to 0.9 V | Gate input, may rise after the input current |
| ldo_en | input, static | vss, open or vin | Low or open: shunt-LDO mode (weak pull-down inside). Tied to vin: plain LDO with a 0.3 mA bleed in M4 |
| vss | ground | 0 V | Substrate, bias, amplifiers and divider |
| pgnd | ground | 0 V | Source of M4 only |

## What guards each state

Besides the two loops, A1, A3 and hs_sense carry auxiliary circuits that act only in one state of the input,
and each must stay idle in regulation. The table gives each one, the state it acts in, the row that shows it
working and where it must stay idle.

| Circuit | Cell | Acts in | Shown by | Idle in |
|---|---|---|---|---|
| Supply detector and hold of M1's gate | hs_a1 | Vin under about Vsg + Vgs, at power-up and in a short dropout (not once vin has decayed to about 0.6 V) | startup_peak, startup_vin | regulation, from the floor up (function, output) |
| Soft start, 0.075 V/us | hs_a1 | power-up, after a re-arm | startup_peak, startup_overshoot_1v2 | regulation, once its node is above vref |
| Soft-start re-arm | hs_a1 | Vin under the detector threshold | startup_dropout_peak | regulation |
| Soft-start track to fb | hs_a1 | a dropout (vin within a \|Vtp\| of vout) with vout reported low | startup_dropout_peak | an overload (stability_lift_current) and regulation |
| Vout-low report | hs_a1 | vout more than about 140 mV under 2·Vref | slowramp_peak, startup_dropout_peak | load and line steps (loadstep, linestep_least) |
| Edge pull-up on gp | hs_a1 | vin rising faster than about 1 V/us, mostly at power-up | sharing_peak_1v2, sharing_ramp | a steady input, where its diode carries nothing |
| Line feed-forward | hs_a1 | regulation, vin moving either way | linestep_peak, linestep_least | power-up and after a re-arm, switched off by the soft start |
| Lift, with its veto pair | hs_a3 | M4 off and the current above the line (overload, start-up) | stability_lift_current, startup_vin | M4 over about 12 uA (loadstep at 2.5 mA) and below the line |
| gs floor clamp | hs_a3 | M4 near off | stability_lift_m4 | regulation |
| Pull, M4 at 10 mA or in triode | hs_a3 | a late or missing reference | startup_late_reference, stability_pull_current | regulation (function, output) |
| Start-up boost | hs_a3 | the current far below the line on a fast edge | sharing_ramp, startup_vin | within about 40 mV of balance, and on the floor |
| gs hold on a low output | hs_a3 | the vout-low report | belowrange_peak, startup_dropout_peak | regulation |
| M4 bleed | hs_a3 | LDO mode | stability_ldo (LDO mode, no load) | shunt-LDO mode |
| Mode pull-down and detector | hs_a3 | ldo_en open or low | startup (ldo_en open) | LDO mode |
| Input floor | hs_sense | below the range | belowrange_ripple, ohmic_cold_low | 2.5 to 4 mA (ohmic) |
| Dropout clamp of d1 | hs_sense | M1 in dropout | startup_dropout_peak | regulation (equaliser_tracking) |

No circuit was removed with this revision. The line feed-forward covers regulation only, so the edge pull-up
still carries the power-up edges, and none of the others overlaps it.

## Results

Every whole-circuit figure below simulates the drawn power stage hs_core from its extracted netlist (capacitance
only, fingers merged) with the other four cells as schematics (transistors, estimated wire loads); the table
marks this "extracted core". core_ratio is hs_core's extracted netlist alone. The model rows compare the
model, whose parameters come from block runs at each corner, with the same extracted-core circuit. The figures are
taken from `bash .ci/run` (which runs `signoff run` on `signoff/core.toml`, `signoff/crossing.toml` and
`signoff/humshunt.toml`) with an empty HOME on a clean clone of commit 4a63d63 on 2026-12-23, with nothing else
running on the 8-core machine: exit 0 in 23 min 35 s, 113 unit tests passed, SIGNOFF PASS for core.toml and
crossing.toml, and SIGNOFF OPEN for humshunt.toml with only the pending rows open and both circuit faults caught.
The range is over the five corners of the specification (tt, ss and ff at -40 and 105 C, resistors and capacitors
moving with the transistors) and, where the row asks for it, over the fixed-seed mismatch samples (8, or 30 for
the sigma rows). "Worst" is the value nearest its limit, with the corner or sample where it fell.

| Row | Limit | Least to greatest | Worst | Source | Status |
|---|---|---|---|---|---|
| function_typ | 1.746 to 1.854 V | 1.801 to 1.802 | 1.802 at tt | extracted core | met |
| function | 1.746 to 1.854 V | 1.8 to 1.805 | 1.805 at ff_hot | extracted core | met |
| sharing_split | at most 55 % | 50 to 53.45 | 53.45 at ff_cold sample 5 | extracted core | met |
| sharing_ramp | at most 4.0 mA | 2.948 to 3.72 | 3.72 at ff_hot sample 3 | extracted core | met |
| output | 1.746 to 1.854 V | 1.8 to 1.803 | 1.803 at ff_hot | extracted core | met |
| ohmic | 600 to 1000 ohm | 652.1 to 933.7 | 652.1 at ff_cold | extracted core | met |
| stability_ldo | at least 45 deg | 66.09 to 82.57 | 66.09 at ff_hot | extracted core | met |
| stability_shunt | at least 45 deg | 60.12 to 105.6 | 60.12 at ff_hot | extracted core | met |
| startup_settle | at most 50 us | 1.125 to 17.25 | 17.25 at ss_cold | extracted core | met |
| startup_vin | at most 4.5 V | 2.826 to 3.555 | 3.555 at ss_hot | extracted core | met |
| bias_startup | 1.0 to 20 uA | 2.906 to 8.993 | 2.906 at ss_cold | schematic (hs_bias alone) | met |
| loadstep | at most 150 mV | 3.499 to 34.6 | 34.6 at ss_cold | extracted core | met |
| overhead | at most 300 uA | 262.5 | 262.5 at tt | extracted core | met |
| model_vin | at most 50 mV | 1.974 to 8.203 | 8.203 at ff_hot | model from block runs, against the extracted core | met |
| sharing_vout_1v8 (own) | 1.746 to 1.854 V | 1.779 to 1.814 | 1.779 at ss_cold sample 8 | extracted core | met |
| sharing_vout_1v2 (own) | 1.164 to 1.236 V | 1.185 to 1.216 | 1.216 at ff_hot sample 8 | extracted core | met |
| sharing_peak_1v8 (own) | 1.746 to 1.854 V | 1.809 to 1.813 | 1.813 at ff_hot | extracted core | met |
| sharing_peak_1v2 (own) | 1.164 to 1.236 V | 1.212 to 1.218 | 1.218 at ss_cold | extracted core | met |
| stability_inner (own) | at least 45 deg | 77.95 to 99.94 | 77.95 at ff_hot | extracted core | met |
| stability_lift_m4 (own) | at most 20 uA | 5.484 to 12.52 | 12.52 at ff_hot | extracted core | met |
| stability_lift_current (own) | at least 3 uA | 18.96 to 47.95 | 18.96 at ss_cold | extracted core | met |
| stability_pull_m4 (own) | at least 2.5 mA | 2.639 to 2.801 | 2.639 at ff_hot | extracted core | met |
| stability_pull_current (own) | at least 3 uA | 9.497 to 17.52 | 9.497 at ff_hot | extracted core | met |
| startup_final (own) | 1.746 to 1.854 V | 1.8 to 1.807 | 1.807 at ff_hot | extracted core | met |
| startup_final_1v2 (own) | 1.164 to 1.236 V | 1.2 to 1.203 | 1.203 at ff_hot | extracted core | met |
| startup_peak (own) | at most 1.854 V | 1.808 to 1.837 | 1.837 at ff_hot | extracted core | met |
| startup_overshoot_1v2 (own) | at most 3 % | 0.8678 to 1.286 | 1.286 at ss_cold | extracted core | met |
| startup_dropout_peak (own) | at most 1.854 V | 1.81 to 1.812 | 1.812 at ff_hot | extracted core | met |
| bias_startup_time (own) | at most 20 us | 0.4326 to 9.409 | 9.409 at ff_hot | schematic (hs_bias alone) | met |
| startup_late_reference (own) | 1.746 to 1.854 V | 1.8 to 1.803 | 1.803 at ff_hot | extracted core | met |
| model_rin (own) | 600 to 1000 ohm | 655.5 to 896.6 | 655.6 at ff_cold | model from block runs | met |
| model_reference_vout (own) | 1.746 to 1.854 V | 1.8 to 1.803 | 1.803 at ff_hot | extracted core | met |
| equaliser_tracking (own) | at most 5 mV | 0.06993 to 1.297 | 1.297 at ss_hot | schematic (hs_sense, core devices copied round it) | met |
| belowrange_ripple (own) | at most 20 mV | 0 to 0.012 | 0.012 at ss_hot | extracted core | met |
| belowrange_ripple_light (own) | at most 20 mV | 8.311 to 390.7 | 390.7 at ff_cold | extracted core | missed, pending |
| slowramp_peak (own) | at most 4.0 mA | 2.985 to 3.012 | 3.012 at ff_hot | extracted core | met |
| slowramp_split (own) | at most 55 % | 50.03 to 50.23 | 50.22 at ff_hot | extracted core | met |
| slowramp_output_1v8 (own) | 1.746 to 1.854 V | 1.81 to 1.93 | 1.93 at ff_cold | extracted core | missed, pending |
| slowramp_output_1v2 (own) | 1.164 to 1.236 V | 1.206 to 1.465 | 1.465 at ff_hot | extracted core | missed, pending |
| belowrange_peak (own) | 1.746 to 1.854 V | 1.408 to 1.879 | 1.408 at ss_hot | extracted core | missed, pending |
| function_mismatch (own) | 1.746 to 1.854 V | 1.788 to 1.812 | 1.788 at tt sample 6 | extracted core | met |
| function_sigma_shunt (own) | sigma at most 0.008 V | 0.005757 to 0.006129 | 0.006129 at tt, sigma of 30 samples | extracted core | met |
| function_sigma_ldo (own) | sigma at most 0.008 V | 0.007044 to 0.007321 | 0.007321 at tt, sigma of 30 samples | extracted core | met |
| ohmic_mismatch (own) | 600 to 1000 ohm | 751.4 to 813.5 | 751.4 at tt sample 1 | extracted core | met |
| linestep_peak (own) | 1.746 to 1.854 V | 1.805 to 1.813 | 1.813 at ss_hot | extracted core | met |
| linestep_least (own) | 1.65 to 1.854 V | 1.777 to 1.797 | 1.797 at ff_hot | extracted core | met |
| linestep_ldo_peak (own) | 1.746 to 1.854 V | 1.845 to 1.877 | 1.876 at ss_hot | extracted core | missed, pending |
| linestep_ldo_least (own) | 1.65 to 1.854 V | 1.733 to 1.77 | 1.733 at ss_cold | extracted core | met |
| linestep_vin_move (own) | 0.9 to 1.5 V | 0.9821 to 1.355 | 0.9821 at ff_cold | extracted core | met |
| group_peak (own) | at most 3 % | 0.5043 to 13.35 | 13.35 at ss_hot | extracted core | missed, pending |
| group_settled (own) | -3 to 3 % | 0.01556 to 0.2565 | 0.2565 at ff_hot | extracted core | met |
| group_ramp (own) | at most 4.0 mA | 3.171 to 3.698 | 3.698 at ff_hot | extracted core | met |
| group_split (own) | at most 40 % | 33.34 to 33.51 | 33.51 at ff_hot | extracted core | met |
| core_ratio (own) | 199.6 to 200.4 | 200.0 to 200.0 | 200.0 at tt | extracted hs_core | met |
| ohmic_cold_low (own) | 600 to 1000 ohm | 611.7 to 637.4 | 611.7 at ss_cold_low | extracted core | met |
| psrr (stretch) | at least 40 dB | 49.12 to 59.73 | 49.12 at ff_hot | extracted core | met |
| drift (stretch) | at most 100 ppm/C | 6.18 to 13.54 | 13.54 at ff_cold | extracted core | met |

CI took 23 min 35 s, 20 min 13 s on commit 30eed2b and 21 min 11 s on commit 28db356 (docs and the pending list
only since, the same verdicts and figures), against the plan's 20 minutes, listed as ci_time. The Vout sigma rows
run 30 samples of the function bench at two corners.

`make mismatch` and `make crossings` were run on commit 8ef12c8, whose cells are those of the CI run, and their
records are in `doc/mismatch.md` and `doc/crossings.md`. Over 100 samples at tt the split reaches 53.66 % and the
ramp 3.721 mA, over 30 at ff_cold 53.45 % and 3.853 mA, and the pair's outputs stay within 1.7802 to 1.8207 V and
1.183 to 1.2189 V. Vout's sigma over 30 samples is 6.1 mV (shunt-LDO) and 7.3 mV (LDO) at tt, 5.8 and 7.0 mV at
ff_hot, against 15.0 mV before the feed-forward's change. At the four crossings every row holds but the 0.5 mA case
of belowrange.

The open items, with their reasons, are in `signoff/pending`, which CI prints. The regulator has no logic:
`ldo_en` is a static strap, so there is no logic bench, flow or logic fault.

Eight native devices (A3's input, veto and boost pairs, the equaliser's Mq and A1's soft-start track switch) stay;
three recorded attempts each to replace the first seven missed a row, and the track switch has no gate drive as a thick-oxide
device in a dropout. The datasheet, `doc/datasheet.md`, gives every row with its least, typical and greatest
value, its source and its run, and the main curves.

## Real-number model

`model/` is a real-number SystemVerilog model for chip-level runs in Icarus Verilog and Verilator.
`humshunt_model` is one instance: its input is the larger of the ohmic line and the floor, M1 passes its share of
the input current to the load, and `ldo_en` makes it a plain LDO. `humshunt_group` puts N instances on one vin
node fed by one current and finds the node voltage by bisection, so current sharing comes out of the lines.
Each instance reads a parameter file (`+params=FILE`, or `+params<i>=FILE` for instance i) whose format, keys
and equations are in the datasheet, section Real-number model.

The model bench (`benches/model.py`, a command bench of `signoff/humshunt.toml`) runs five blocks at the corner
that signoff gives (the power stage alone, the reference branch with the input floor, the quiescent current of
the other four cells, A1 with M1, A3 driving M4), fits the model's parameters from them and writes the
parameter file. It then
runs the whole circuit over the ohmic steps from 2.5 to 4 mA at 0 and 2 mA of load, runs the model in both
simulators at the same pin currents and prints the largest Vin difference of each as `vin_err_mv`. The whole
circuit's Vout at those steps is a row of its own, because the comparison only holds where it regulates.
`python3 model/simulate.py --simulator icarus --top tb_group --workdir DIR --define N=8 -- +params=FILE`
runs a group by hand.

## Layout

The power stage hs_core (M1, M5, R3, M6, M7 and M4) is drawn by `layout/core.py` with klayout.db, one script a
block: `layout/pass_array.py`, `layout/reference.py` and `layout/shunt.py`. `make gds` writes
`build/gds/hs_core.gds`, and no GDS is committed. The core is 177.8 by 79.4 um (14124 um2, the area that
signoff prints), against the plan's estimate of about 180 by 120 um.

![hs_core layout](doc/hs_core_layout.png)

| Block | Drawing |
|---|---|
| M1 and M5 | One array of 7 rows of 62 fingers, each 5 um wide at L = 1.2 um, every finger the same way round. M5 is one two-finger device with its own drain at the centre of the middle row, so M1 (400 fingers) and M5 share one centroid. Two dummies end every row (four in the middle row). An n-tap ring and two n-tap strips on vin, and a p-tap ring on vss outside. |
| R3 | Twelve res_high_po segments of 55 um at w = 1.41 um, two from vin to Rtop and ten from Rfloor to R, with a dummy segment at each side |
| M6 and M7 | Four fingers of 15 um each, in the order M6 M6 M7 M7 M7 M7 M6 M6, with a dummy at each end |
| M4 | 20 fingers of 10 um at L = 0.6 um with a dummy at each end. Its source is pgnd, which never taps the substrate; its ring is on vss. |

The vin buses are wide enough that M5's source sits 0.10 mV from the mean of M1's at 4 mA (an estimate from the
sheet resistance of met2, printed by `layout/core.py`). Every block keeps met4 free, and the top cell joins vin and
vss over the blocks in met4.

`signoff/core.toml` (kind analog) holds hs_core alone to zero DRC errors in KLayout's and Magic's rules, an LVS
match, and the row core_ratio: the M1:M5 current ratio with both drains at 1.8 V, at 2.5 and 4 mA in M1, from the
extracted netlist at every corner. The planted layout fault (`tests/faults/array_middle_dummies.patch`) gives the
middle row the same two end dummies as the others, which passes DRC and LVS (sizes within 1 %) but gives M1 404
units, and core_ratio reads 202 at every corner.

`signoff/humshunt.toml` gives hs_core its layout and the netlist that `make gds` extracts (capacitance only). Magic
writes each finger as its own device, and 480 devices made the whole-circuit transients several times slower, so
`layout/merge_fingers.py` merges the parallel fingers into multi-finger devices with their junctions summed, drops
the dummies and keeps every capacitor. signoff checks that this netlist matches the schematic.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means everything that failed is on the pending list. The locked
corners and limits are copied unchanged into `signoff/humshunt.limits.toml`; `signoff/humshunt.toml` adds the
cells, benches, our own rows and two planted circuit faults: `tests/faults/divider_unequal.patch` (R2 drawn
longer than R1, caught by function_typ) and `tests/faults/mirror_strip.patch` (the last drain strip of the M6/M7
mirror on S, so M7 mirrors three times Iref and Rin falls to about a third; the schematic follows the drawing, so
DRC and LVS pass, and the model's Rin row model_rin catches it at every corner). `signoff/core.toml` holds the
drawn core and its planted layout fault, and `signoff/crossing.toml` runs the ohmic bench at slow, cold transistors
with low resistors, where the input floor comes closest to the line.

## Running it

On a fresh machine with the tools below, these are the two commands:

    make sim     # the regulator's benches at tt without mismatch samples, one table row a bench, a few minutes on 8 cores
    make test    # unit tests, the drawn core, then signoff run on every configuration: what CI runs

Each makes its own Python set-up: the Makefile builds a virtual environment under `build/venv` from
`requirements.txt` on first use (Debian's Python needs the package `python3-venv` for it) and puts its `bin/`
first on `PATH`, for make and for the command benches that signoff starts. `.ci/run` installs with apt whatever of
make, patch, git, Icarus, Verilator and python3-venv is missing, then calls `make test`.

| Command | What it does |
|---|---|
| `make sim` | One parallel `signoff sim` of every bench at tt with `--samples 0` (`JOBS` cores, all by default), printed as a table with its rows; the log stays in `build/sim.txt` |
| `make test` | Unit tests (pytest), `make gds`, then `signoff run` on every configuration in `signoff/`, then prints the open items |
| `make gds` | Draws hs_core into `build/gds/hs_core.gds`, extracts it and merges its fingers into `build/extracted/hs_core_merged.spice` |
| `make plots` | Redraws the layout picture `doc/hs_core_layout.png` |
| `make crossings` | The short benches at four crossings of process, temperature, supply and passives, written to `doc/crossings.md` |
| `make mismatch` | Fixed-seed mismatch (100 samples of sharing at tt and 30 at ff_cold, 30 of function at tt and at ff_hot, 30 of ohmic at tt), written to `doc/mismatch.md` |
| `make datasheet` | After `make signoff`: the table of `doc/datasheet.md`, its curves in `doc/datasheet/` with the model's long records (Vin against Iin finely swept, a chain of eight) run in Icarus, and the layout picture |
| `signoff sim signoff/humshunt.toml BENCH --corner tt --samples 0` | One bench at one corner, while designing |

The tools are ngspice, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), the sky130A kit under
`$PDK_ROOT`, Icarus Verilog (`iverilog -g2012`, version 13 here) and Verilator (5.046 here) for the model, Python 3
with numpy, pytest and matplotlib (the datasheet's curves), and `signoff`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit a file: `hs_bias`, `hs_a1`, `hs_a3`, `hs_sense`, `hs_core`, and the top `humshunt` that wires them |
| `benches/` | ngspice testbenches, the shared application circuit, the stability bench with its loop-gain measurement, and the model bench with its block decks (`benches/model/`) and fits |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `model/` | The real-number SystemVerilog model, its testbenches and the runner for Icarus and Verilator |
| `scripts/` | The datasheet generator |
| `layout/` | The klayout.db scripts that draw hs_core, the finger merge of its extracted netlist, and the layout picture |
| `tests/` | Unit tests, their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | The datasheet and its curves, the design review table, the notes on design failures, and the crossing and mismatch records |
