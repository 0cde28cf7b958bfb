# Design failures

Each entry is a failure met while building the circuit, with its cause and the fix.

## Drain equaliser pass device
An enhancement thick-oxide Mq needs eq at d1 plus about 1 V, above vin at the Vin floor with a 1.8 V output.
Mq is a native NMOS (nfet_05v0_nvt), so eq stays about 0.2 V above d1.

## Bias switch without headroom
A3's switched bias first went through a PMOS pass with its gate at ground, which needs vin above twice abs(Vtp).
Below about 2 V the lift lost its bias and an overloaded instance latched with Vin at 1.4 V. The switch is now an
NMOS in the low side of the reference branch.

## Pull detector referred to vin
The first pull fired when gs came within abs(Vtp) of vin, which at low Vin is true for any gs. Pull and lift then
fought at gp. The pull now compares gs with a replica of M4 at 10 mA, and a second pair fires when M4 is in
triode (gs above vout by one Vgs), which catches a missing reference early in start-up.

## A3's input pair out of headroom
A PMOS input pair at Vgs6 has no headroom once S is pulled up and Vin sags, the latched state of review case R1.
The pair is native NMOS.

## Floor clamp on the wrong side
The level shift of the floor clamp was made weaker than the clamp, which put the floor 0.2 V above the replica
level instead of below it. The shift device is now the denser one.

## Lift too weak at the floor
With a 5 uA source and an output of 40 uA the lift only matched A1's 30 uA pull-down, and an overloaded instance
settled off the line. The lift gives 80 uA.

## Equaliser ringing in the shunt loop
With R_S at 98 kohm the S node degenerates Mq, so the drain equaliser rang near 3 MHz inside the shunt loop. The
shunt loop had -38 deg of margin at no load and a 17 mV limit cycle on vout. R_S and A3's degeneration went to
25 kohm, which brought the margin to 85 deg or more.

## Equaliser chasing vout in overload
In overload vout is a high-impedance node, and the equaliser dragged d5 after it, so the charge that moves d5
entered the S current at the lift crossover (10 deg of margin). hs_sense now sees d1 through a 400 kHz low-pass.

## Impact ionisation in the mirrors
At ss_cold and Vin near 5 V, l = 2 PMOS mirrors with 4 V across them carried three times their channel current
from impact ionisation, and A3's bias grew until the overhead reached 604 uA. Every PMOS source in A3, and A1's
tail, was made l = 4 (several were shortened again later, see Shorter mirrors and impact ionisation).

## Lift threshold too close to M4's working range
With 2 mA of load at 2.5 mA in, M4 carries only 0.2 to 0.26 mA, and a lift that started at 100 uA (180 uA at
ff_hot) caught the load step's transient: 966 mV of undershoot at ff_hot. The replica of M4 is now M4/2.5,
which puts the threshold near 12 uA.

## Lift holding M1 off at start-up
The lift first acted whenever M4 was off, so at power-up, with gs still low, it held M1 off while the current was
below the line, and Vin reached 4.8 V at ss_cold. A native pair on S against R now takes the replica's source
away below the line. Its first version had its drain on the replica node and conducted backwards from it
(100 uA at tt); a PMOS cascode now keeps that drain high.

## Slow start-up
A3's output stage first slewed gs at 0.8 V/us, and Vin rose to 4.1 V before M4 took the current. The folded
cascode runs at twice the current and C_gs is smaller (2.4 pF in the end, see the sharing ramp below).

## Start-up with the reference late
The pull waited for gs to reach the gate M4 needs for 5 mA, and Vin reached 5.2 V. The triode detector above
fixes it (3.59 V worst over all start-up cases and corners).

## Pull firing at ss_cold
The replica for the pull threshold (M4 at 5 mA) sat within reach of M4 at 4 mA at ss_cold, the pull outran A1
and vout rose to 1.84 V. The threshold is now M4 at 10 mA.

## Output overshoot and the sharing ramp
At power-up M1 charged 100 pF at several V/us before A1 was awake, both outputs of a pair overshot (2.3 V and
1.8 V), M1 then closed before M4 had the current, and Vin rose to 4.4 V, where the ohmic line itself allows
more than 4 mA: the peak of one instance reached 4.15 mA in the 0 to 6 mA ramp. A doubled Cm and a doubled A1
drive did not help (4.07 and 4.03 mA on the nominal pair), and the doubled drive upset the lift, so it was taken
back; Cm stayed at 10 pF for the LDO margin. An RC on the vref pin did nothing, because it charges before the
cell wakes up. A1 now has a soft start (a second reference device whose gate ramps at 0.2 V/us from the bias
current), and A3's C_gs went from 4.8 to 2.4 pF so that M4 takes the current sooner. The worst peak is 3.63 mA.

## Phase margin read from the wrong side
The first margin measure took 180 degrees plus the phase of T wrapped into one turn, so a crossing where T
passed unity with a phase lead (in shunt-LDO mode at ff_hot, the d1 probe sees such a crossing near 4 MHz)
read as -143 deg. The margin is now the angle between T and -1 at each crossing, and a loop that is positive
feedback at the lowest frequency fails the measurement.

## Bias cell
In the bias cell the output current first moved 12 % from 2.5 to 4.5 V (PMOS mirror without cascode, fixed with
a self-biased cascode), an l = 2 cascode showed impact ionisation at ss_cold (l = 4), the start-up path first
fired late on fast ramps (a MIM capacitor from vin lifts it), and three series pull-up devices drew too much
(four now).

## Equaliser cell
The first sizing of hs_sense had 3.6 mV of offset sigma (longer fold devices), a larger input pair cost phase
margin (w = 40, l = 4), and a long mirror put a pole at 1.6 MHz (l = 12, w = 1).

## Stability measurement
One ngspice operating point over every stability case at once did not converge, and its transient fallback took
minutes. The stability bench runs one deck a case and walks the operating point into overload and into the
missing reference. The first known loop for the loop-gain test was itself positive feedback, which hid a sign
error in the Tian formula; breaking that loop by hand found both.

## Below the input range
With no floor, a constant 1.0 or 1.5 mA relaxed between 1.0 and 2.0 V. The first floor put a PMOS in series with R3,
its gate on node R, so Iref falls away once Vin drops under Vgs6 + Vsg. It held tt, but its knee reached into the
2.5 mA point at ff_cold (Rin 510 ohm on the first step) because Vgs6 + Vsg rises by about 0.2 V from hot to cold, and
at ff_hot it sat too low for the 1.8 V output, which went into dropout and relaxed. A second floor device now has
its gate one Vsg under vout (a diode of the same unit at a lower current), so the floor follows vout with an offset
of n Ut ln(ratio), and the Vgs floor is a wide weak-inversion device that only matters while vout is still low.
A floor that is too steep costs the shunt loop its margin, because the vin node's zero moves up to the crossover
(23 to 31 deg at 0.5 and 1.0 mA, tt, measured with the stability bench's probe). Steeper or later floors, a 20 pF
capacitor from vin to the floor gate, and a constant floor offset were tried and each broke another corner; the 0.5 mA
point is still open.

## Equaliser in dropout
With M1 in dropout, d1 nears vin, the equaliser pulls Mq off to raise d5, M5's current no longer reaches S, A3 turns
M4 fully on and Vin collapses. A clamp now holds the equaliser's copy of d1 about 0.15 V under vin, so in dropout M5
reads high and the shunt loop backs off. The first clamp sat 0.35 V under vin and took over at the 2.25 V supply
floor with a 1.8 V output (62 mV of tracking error at tt); a long clamp device made it worse (75 mV), because its
threshold moved with its inversion level.

## Supply detector pull-ups
The hold of M1's gate and the soft-start re-arm first used single l=20 devices as pull-ups. At ff_cold and 2.9 V
they drew as much as the detector, the hold stayed half on, and the 2.5 mA start-up latched with Vout at 25 mV.
Each pull-up is now a stack of four l=20 devices. l=100 has no model bin in the kit.

## Dropout and start-up at the slow corners
The soft start is re-armed and M1's gate is held while a Vsg + Vgs detector is off. At ss_hot the input falls to
0.55 V in a 5 us gap, below where any PMOS pull-up works, so neither acts, A1 leaves gp below ground through Cm,
and on the return M1 charges vout to 2.97 V. A 1 Mohm resistor pull-up for the re-arm and an NMOS that holds M4
off worked at 0.55 V but moved the detector threshold into the floor at tt and ff_cold, and the 0.5 and 1.0 mA
cases relaxed by 130 to 430 mV. Both were taken out; the case stays open.

## Saturation at the supply floor
At ff_hot, 2.5 mA in and 2 mA of load (Vin 2.33 V), A1's tail had 0.47 V across it against a Vdsat of 0.49 V and
A3's pull reference source 0.43 V against 0.44 V. Every PMOS mirror fed from A1's and A3's bias diodes now has four
times the W/L at the same current (Vdsat near 0.25 V), and hs_bias's cascode resistor is 130 um long, which gives
its mirror pair 0.12 V of margin there.

## Native devices
Three attempts to replace the nfet_05v0_nvt devices with nfet_g5v0d10v5 were run, each on the schematic:
1. Mq as w=20 l=1: at ss_cold eq cannot reach S + Vgs under vin, and below 3 mA the output collapsed (Vout 8 mV).
2. Mq as w=200 l=0.5 nf=10, near weak inversion: every current from 1.0 mA up held, but the equaliser's tracking
   error reached 246 mV at ss_cold on the 2.25 V supply floor. With A3's input pair replaced too, 1.0 mA at ff_hot
   relaxed by 705 mV and Rin reached 999.8 ohm at ss_hot.
3. The same with A3's veto pair replaced as well: the stability bench's 2 mA case at ss_cold no longer had an
   operating point with the LDO loop in negative feedback.
The natives stay and are listed. The start-up boost pair in A3, added later, is native for the same reason. Three
attempts with nfet_g5v0d10v5 in its place, on the 1 us pair ramp at ff_cold: w=10 l=2 gave 4.05 mA on the nominal
pair, w=40 l=1 (near weak inversion) 4.05 mA, and w=40 l=1 with a long tail device 4.24 mA. The boost then fires
late, because its tail runs out of headroom under S at about 1 V. It stays native and is listed.

## Bias reference topology
A Vgs/R reference cut the spread of the bias branches from 2.9 to 8.8 uA down to 4.4 to 5.9 uA over the five
corners and the overhead at ff_hot from 322 to 224 uA. The specification names a beta multiplier for this block,
so the beta multiplier stays, with its mirror kept in saturation by the longer cascode resistor.

## Sharing ramp after the supply-floor sizing
Widening every PMOS mirror four times at l = 4 (saturation at the supply floor, above) quadrupled the gate area
on A3's switched bias line pbs, which must fall 1.2 V under vin before A3 does anything. On the 1 us ramp to 6 mA
A3 woke only at 0.95 us at ff_cold, both instances drew next to nothing while Vin rose to 4.4 V, and the pair then
dumped the 1 nF through its lines: 4.46 mA on the nominal pair and 5.05 mA on the worst of 8 samples. The same
W/L at l = 2 (a quarter of the area) on pbs, on A1's bias diode and tail, and on hs_bias's cascodes brought A3 up
earlier. What remained was the climb of gs from its floor to the gate at which M4 carries the line current. The
error on S is 0.1 to 0.2 V then, where A3's degenerated pair is still linear, so the climb runs at Gm/C_gs, the
rate that also sets the shunt loop's crossover. Attempts, each on the nominal pair at ff_cold and then on samples:
1. C_gs from 2.4 to 1.7 pF: 3.75 mA, but 46 deg of shunt margin at ff_hot (59.8 before). Taken back.
2. Gm and C_gs both halved (Rdeg and Rzero doubled): 4.02 mA, no gain, which showed that the climb is linear.
3. A slower equaliser filter, a four times stronger floor clamp and no hold of M1's gate: no change.
4. A boost pair of its own (below). Times 16 overshot gs at ss_cold, where the line lags vin, and one instance took
   5.15 mA. A degenerated boost pair fired too late (4.15 mA). A ceiling on the boost at M4 = 0.5 mA took its gain
   away (4.1 mA).
5. The folded sources back at l = 4, for their matching: 4.66 mA; at l = 3, 4.18 mA.
The boost, the l = 2 bias and the supply detector below together give 3.93 mA worst over the corners and samples.
The smaller folded sources cost matching: the worst split of the 8 samples went from 53.4 to 54.2 %.

## A3's start-up boost
A second native pair on S against R, undegenerated, feeds a threshold at 0.8 of its tail, and only the excess is
mirrored into gs, so it is off within about 40 mV of balance and the shunt loop keeps its small-signal gain. On
the floor below the range, with vout still low, it first pulled M4 on harder than 1 mA of input could follow:
vout collapsed, Vin fell to the supply detector and the 1.0 mA case relaxed by 610 mV at ss_cold. A PMOS with
its gate on vout now enables the boost only while vin is more than abs(Vtp) over vout. Times 8 made one instance
of the 1 ms pair ramp take 4.76 mA at ff_hot (times 7 did not); it is times 6.

## Supply detector under the ss_cold floor
At ss_cold the floor with vout still low (Vgs6 + Vsg, about 2.0 V) sat at the threshold of A1's supply detector.
M1's gate was held while A3 saw the current below the line and drove M4 fully on, so vout stayed at ground. The
pair on the 1 ms ramp relaxed with 5.3 mA spikes for 200 us, and faster start-up changes tipped the 1.0 mA case
into the same state. The detector's two diodes are ten times wider (about 0.13 V lower at cold, the mirrors
scaled with them). The 1 ms ramp now peaks at 3.0 mA at ss_cold, and 0.5 mA holds at ss_cold and ff_cold. The
lower threshold costs the dropout case: its peak rose from 1.80 to 1.92 V at tt and from 1.81 to 1.87 V at ss_cold.
Widening only the NMOS diode held those two under 1.854 V, but one instance of the 1 ms pair ramp then took 4.9 mA
at ff_hot. Both diodes stay wide, and the re-arm sink is now 0.4 of the detector current instead of 4 times, so the
soft start is re-armed from a higher Vin than the one that releases M1's gate: the dropout peaks at 1.80 to 1.81 V
at tt, ss_cold and ff_cold again, and the floor at ss_cold still starts. The 0.5 mA case at tt, held before, now
relaxes (1.16 V). At ff_hot and ss_hot the dropout stays open: A3's pull holds M1 fully on through the gap, and on
the return M1 charges vout before A1 can close it.

## Faster soft start and the ff_hot floor
A soft-start source at l = 2, or hs_bias's mirror pair at l = 2, made the 1.0 mA case at ff_hot relax by 1.24 V.
The first M4 overshoot on the floor pulls Vin down to 0.9 V, where A3's folded cascode has no headroom and its
output rests high, so M4 keeps taking the input current, and the detector (0.85 V at ff_hot) does not see it.
Both stay at l = 4. The state itself is still there below the range at ff_hot and is what the open 0.5 mA case
runs into.

## Shorter mirrors and impact ionisation
The l = 4 rule for the PMOS sources came from Vin near 5 V at ss_cold, when start-up overshot. The switched
sources in A3, A1's tail and hs_bias's cascodes are l = 2 again. Within the specified states Vin now peaks at
3.73 V (ss_hot start-up) and the bias cell's current after the 4.5 V ramps at the fast corners is unchanged
(8.99 uA worst), so no growth shows, but the quiescent current rose: the overhead at 4 mA is 240 uA at tt
(222 before) and 312 uA at ss_hot, outside the specification's typical corner.

## Dropout at the hot corners
In the 5 us gap of the dropout case the input falls to 1.07 V at ff_hot and to 0.53 V at ss_hot, and vout falls
with it. At ff_hot the supply detector still conducts at 1.07 V, so neither the hold of M1's gate nor the re-arm
acts, A1 has driven M1's gate to ground, and on the return M1 carries vout up with vin (1.97 V). At ss_hot M4's
gate stays near 1 V while A3 loses its headroom, M4 drains the input to 0.53 V, and the re-arm device has no gate
drive there. Three attempts, each on the start-up bench's dropout case at ff_hot, ss_hot and tt (schematic):
1. An NMOS that pulls M4's gate down while the soft start is re-armed: 1.97 V at ff_hot, 2.59 V at ss_hot. The
   re-arm signal rises only once vin is near 1 V, after M4 has drained the input.
2. The same with the re-arm sink halved, so the re-arm fires at a higher vin: 1.97 V at ff_hot, 2.71 V at ss_hot.
3. A soft start that follows vout down, with a PMOS from the soft-start node to a quarter tap of the divider:
   2.03 V at ff_hot, 2.58 V at ss_hot. The soft-start node stays near 0.93 V, above the reference, and M1 is
   still fully on when the input returns.
The return needs M1 held off from an absolute supply threshold that sits above 1.1 V at ff_hot and under the
2.0 V floor at ss_cold, which a Vsg + Vgs detector does not give. None of the three was kept.

## Whole-circuit runs with the extracted core
The first whole-circuit run with Magic's netlist of hs_core had finished only the function and sharing benches
after 16 minutes, against 8 minutes for every bench on the schematic. Magic writes each of M1's 400 fingers, the
32 dummies and M4's 20 fingers as devices of their own, and every transient then evaluates some 480 devices per
instance instead of a handful. `make gds` now merges the parallel fingers of the extracted netlist into
multi-finger devices with their junction areas summed and drops the shorted dummies, keeping every capacitor, and
signoff/humshunt.toml simulates that netlist.
The stability bench read M4's current from its device name, which the extracted netlist renames, and every case
stopped. It now reads the current in M4's own ground pgnd, at the operating point before the AC runs.

## Split between instances with the extracted core
With the extracted core the eighth mismatch sample of the sharing bench gave a share of 55.2 to 56.0 % at every
corner and 4.07 mA on the ramp at ff_cold. The extracted netlist lists its devices in another order, so each sample
draws other values, and the thin margin of the split (54.78 % worst of 100 samples at tt) showed as a miss. A3's
input tails and its bottom mirror (w=4 l=2, 8 um2 each) set most of it: their current mismatch enters A3's output
undivided, about 12 mV referred to S against R for 2 sigma of mismatch. On the same 8 samples at ff_cold
(schematic cells round the extracted core):
1. tails and bottom mirror at w=8 l=4: 54.3 %, ramp 3.99 mA
2. both at w=16 l=8: 53.9 %, but the ramp reached 4.41 mA, because the tails load the switched bias line nsink
   and A3 wakes later on the 1 us edge
3. bottom mirror alone at w=16 l=8: 54.6 %, ramp 3.91 mA
4. tails at w=8 l=4 and bottom mirror at w=16 l=8: 54.0 %, ramp 3.89 mA, which is kept.
Over 100 samples at tt the sigma of the share fell from 1.01 to 0.89 %, but the worst sample still reached 54.84 %
(make mismatch), so the remaining spread comes from other devices as well.

## Collapsed floor on the 1 ms ramp at ff_hot
The larger tails and bottom mirror made one instance of the 1 ms pair ramp take 4.40 mA at ff_hot (schematic
cells round the extracted core). Near its floor the unloaded 1.8 V instance dipped, its vout fell to 1.0 V, and
the floor, which follows vout, fell with it to about 1.1 V at 2 mA. A3 then regulated the input on that low floor
with M4 sinking M1's whole current while A1 held M1 fully on, so the instance sat on a line below its neighbour's
for 80 us and took most of the current. Any change of A3's tails or mirror moved this state in or out (4.35 to
4.72 mA over three variants). A1 now reports vout more than about 140 mV under its target (a copy of the vref
side of its input pair against a quarter of its share), and A3 then holds M4's gate down, so M1's current charges
vout and the floor rises with it. The ramp peaks at 3.53 mA at ff_hot in the same scratch run.

## Model floor fitted over its whole length
The first model took the floor's slope from every floor point between 0.5 mA and the knee, and the floor came out
steeper than it is next to the knee, where it bends over into the line. At ff_hot the 2.5 mA point sits just
above the knee (2.33 mA), and the model put it on the extrapolated floor: 40.9 mV over the whole circuit's Vin
at 2 mA of load (`signoff sim ... model`, five corners). Averaging the floor slopes of the 1.8 and 1.2 V outputs
made it worse (48.2 mV), because each offset belongs to its own slope. The floor is now fitted over its top
0.75 mA, with the 1.8 V output's slope and an offset at each output, and the same point reads 23.6 mV.

## Model without A3's offset
With the floor mended the model still read 23.6 mV under the whole circuit at ff_hot, 2.5 mA in and 2 mA of
load, and 11.5 mV at ss_hot (clean-clone CI run of 5f8077d). The whole circuit's Vin at 2 mA of load sat 25 mV (2.5 mA) to 5.6 mV (4 mA) under
the unloaded one at ff_hot. With M4 carrying only 0.17 mA, A3 needs S about 2.4 mV further above R than with
M4 at 2.2 mA (a block run of A3 driving M4), and R_S turns that into about 39 uA more input current. The model
now fits that offset against M4's current from a block run and adds its current to the line: 6.8 mV at ff_hot
and under 4.4 mV elsewhere (`signoff sim signoff/humshunt.toml model` at the five corners, and the same in CI).

## Model bench on a circuit that does not regulate
The planted mirror fault (M7 at three times M6) moves the whole circuit onto its floor at ff_hot, where it
relaxes and Vout falls to 1.74 V with 2 mA of load. The model bench first stopped with an error there, so every
row of the run read "not measured" and the fault would have counted as a crash rather than a catch. The bench
now prints the whole circuit's Vout at each compared step as a figure with its own row (model_reference_vout),
and model_rin reads the fault at every corner.

## Over-voltage clamp on M4
A comparator of a tap 1.5 % under fb against vref, which put 40 uA into M4's gate once vout passed 2·Vref by 1.5 %,
was tried first for the output peaks. It turned the 1.2 V instance of a pair into a clamp: once M4 was held on,
A3's pull opened M1, vout stayed at the threshold and the instance took the pair's current (9.5 mA of the slow
ramp's 6 mA pair at tt, a 97.5 % share in the sharing bench at ff_hot). Its 40 uA also stepped gs by 0.48 V across
A3's zero resistor, so the dropout return rang (1.97 V at ss_hot, 1.91 V at ff_hot). A shunt device that clamps its
own output grabs current by construction, so the clamp was dropped and the peaks were taken at their causes
below. Single bench runs of sharing, slowramp and startup on the working tree, schematic cells round the extracted
core.

## Output overshoot in a group start-up
In the sharing pair's 1 us ramp both M1 gates lag vin, because A1 pulls gp up with 30 uA against M1's gate and
Cm while vin rises at about 4.5 V/us, so both outputs follow vin to about 1.05 V before M4 turns on. The 1.2 V
output then overshot to 1.504 V at ss_hot. Attempts, each on the sharing bench (schematic cells round the
extracted core):
1. A1's second stage twice as strong (60 uA both ways): 1.311 V at ss_hot, but the ramp peak rose to 4.33 mA
   at tt, 4.68 mA at ff_hot and 5.55 mA at ff_cold, because the pair then absorbed less of the edge.
2. A capacitor from vin to gp: 2 pF gave 1.300 V, 5 pF 1.242 V and 8 pF 1.245 V at ss_hot; 10 pF lifted the ramp
   peak to 4.63 mA at ss_cold. With 5 pF the rest of the overshoot came from the end of the soft-start ramp.
   The capacitor also cost the shunt loop 6 deg at ff_hot (41.9 deg with no load, the stability row failed).
3. A soft start at 0.1 and then 0.075 V/us with the capacitor: 1.21 V worst, but the stability row still failed.
4. Kept: an edge pull-up on gp (0.5 pF from vin into a diode, mirrored four times onto gp) that carries current
   only while vin rises fast, so no loop sees it, and the soft start at 0.075 V/us. With the edge pull-up at
   sixteen times the edge current the ramp peak reached 7.5 mA at ss_cold; at four times the 1.2 V output peaks
   at 1.219 V and the ramp at 3.53 mA (ff_cold); at twice the 1.2 V output went back to 1.31 V at ss_hot. Over
   30 mismatch samples at ff_cold (make mismatch, commit 8c55ba5) the ramp still reaches 4.06 mA in one sample.

## Dropout return
The soft start is now re-armed from the output as well as from the supply detector: while A1 reports vout well low
and vin is within a |Vtp| of vout (a dropout, not an overload), a native switch ties the soft-start node to fb, so
the output ramps back from where it fell. Tried on the start-up bench's dropout case (schematic cells round the
extracted core):
1. The switch as a g5v0d10v5 NMOS on vlow alone: 1.850 V at ss_hot and 1.823 V at ff_hot, but with vin at 1.34 V
   in the ss_hot gap its gate drive is too small, and any other change moved ss_hot to 1.91 V.
2. The switch native: 1.801 V at both hot corners, but in an overload (the stability bench's lift case) soft then
   followed fb, A1 balanced on its own output and the lift loop kept 26 deg at ff_hot.
3. Kept: the native switch gated by a dropout sense (a PMOS from vin with its gate on vout), so it acts in a
   dropout only: 1.801 V at ss_hot and ff_hot, and the lift case back at 112 deg.

## Floor knee at ss, -40 C with low resistors
At this crossing the Vgs floor (R + Vsg) reached the line's 2.5 mA point and Rin read 595.4 ohm. The floor device on
R is now twice as wide (w = 400 um), so it sits about nUt ln 2 lower and bends more sharply: 616 ohm in the ohmic
bench at that crossing, now a row of its own in CI. It costs the shunt loop 4 deg with no load at ff_hot (47.7 deg).

## Light input and the slow pair ramp
At 0.5 mA and on the 1 ms pair ramp the output still swings (1.3 to 1.97 V at tt). The waveforms show that A1's
tail runs short of headroom at the floor (0.7 to 4 uA of its 10 uA with vin at 1.85 to 1.99 V at tt, 2 to 8 uA
at ff_cold), its vout-low detector then fires, M4 is held off and M1 charges the output. Attempts, each on the
below-range bench at 0.5 mA (schematic cells round the extracted core unless said):
1. The floor's reference diode on an ideal 1.8 V source instead of vout (a diagnosis, not a design): the output
   still swung from 1.58 to 1.91 V at tt, so the floor following vout is not the whole cause.
2. A second reference diode on A1's tail node, so the floor sits over A1's headroom: ripple 20.6 mV at tt, but
   Rin fell to 436 ohm at ss, -40 C with low resistors. Narrower diodes (lower floor) gave 9.8 mV at tt and
   540 ohm, or 294 mV at tt and 568 ohm.
3. The same with A1's tail and input pair twice as wide (less headroom needed): 6.9, 16, 14, 10 and 0 mV at the
   five corners and 590 ohm at the crossing, but 372 mV at tt with the schematic core in place of the extracted
   one, and the pair's 1.2 V output peaked at 1.55 V at ss_hot. Not robust, not kept.
4. The vout-low threshold made a quarter of the fb side's current, so a starved tail does not read as a low
   output: 301 mV at tt.
5. R3a as one segment instead of two (a steeper floor; schematic core): 286 mV at tt and 614 ohm.
6. The vout-low report holding M4 at the gs floor (the level where M4 carries about 10 uA) instead of pulling
   its gate to ground: the ripple fell to 5.3 mV or less at every corner and nothing overshot, but the 0.5 mA
   output settled at 1.29 to 1.55 V, and in the ss_hot dropout M4 stayed partly on and drained the input
   (2.29 V on the return).
7. Kept: the same with a weak device that still pulls the gate to ground once A3 has lost its bias. The 0.5 mA
   output never passes 1.802 V at any corner and the dropout return is 1.801 V, but at 0.5 mA the output sits
   at 1.34 to 1.80 V and swings by 0.9 to 341 mV, and on the 1 ms pair ramp the outputs still reach 1.89 V and
   1.41 V at ff_hot.
The variants moved the figures between corners in a way that no sizing trend explains, which reads as a loop
with little margin at the floor rather than one wrong size. The rows on the 0.5 mA case and the slow ramp's
outputs stay open.

## Line steps inside the range
A 2.5 to 4 to 2.5 mA input step with 1 us edges moves vin by about 1.2 V with the time constant Rin·C_src, near
0.7 V/us at its steepest, and the LDO-mode bench steps the supply 2.5 to 4.5 to 2.5 V at 2 V/us. For M1's current
to stay put, gp has to ride on vin, and Cm then needs Cm·dVin/dt of charge current, which A1 gives only from an
error on vout. At ss_cold the output reached 1.875 V on the rising edge and 1.698 V on the falling one, and in LDO
mode 2.057 V and 1.029 V, where the dip also fires the vout-low report and the dropout track restarts the soft
start. A diagnosis with an ideal 10 pF·dVin/dt current into gp (not a design) held the current-fed steps to
1.805 to 1.779 V and the LDO-mode steps to 1.828 to 1.741 V at ss_cold. With that current delayed by a first-order
lag of 20, 60 and 120 ns the LDO-mode peak at tt read 1.837, 1.871 and 1.897 V, so the corner of the supply ramp
needs the feed-forward within about 30 ns. Attempts, each on the line-step bench (schematic cells round the
extracted core, tt and ss_cold):
1. A 3.5 pF capacitor from vin into A1's vref-side diode na: 1.828 to 1.760 V current-fed at ss_cold, but in LDO
   mode the falling edge draws more than na's 5 uA, A1 saturates and the soft start is restarted (1.953 to
   1.084 V). It also puts a pole near 6.5 MHz into A1's own path.
2. Cm into na instead of gp (indirect compensation, 3.4 pF times the mirror's 3): the LDO loop kept 7.5 deg at
   ff_hot, because na's 1/gm with the capacitor puts a pole near 4.7 MHz under the crossover.
3. Class-B paths, the edge diode mirrored 16 times more and a falling-edge capacitor into a PMOS diode: the
   capacitor sat in parallel with its own diode and carried nothing, and the rising path woke late (1.863 to
   1.700 V at ss_cold, LDO mode 2.009 to 1.024 V).
4. A class-AB sense node, its diode for rising and a follower for falling edges, 20 times at gp: the mirrors of
   w = 16 and w = 7 against w = 1 diodes sit in other model bins, and the rest currents left A1 offset by 90 mV.
5. The same in unit fingers: 1.826 to 1.774 V current-fed and 1.902 to 1.731 V in LDO mode at ss_cold.
6. 1 pF at 10 times with 0.6 uA of rest current: 1.815 to 1.781 V current-fed, 1.882 to 1.736 V in LDO mode at
   ss_cold, but the rest currents entered gp and nb through different mirrors and put Vout 7 to 9 mV high, and
   the shunt loop fell to 44.6 deg with no load at ff_hot. Twice the rest current gave 1.871 V in LDO mode at tt.
7. Cm at 5 and 7 pF with the feed-forward scaled: the LDO-mode peak fell to 1.857 and 1.863 V at tt, but the
   LDO loop dropped to 50.8 and 60.2 deg at ff_hot and the shunt loop to 31.4 deg (5 pF).
8. Kept: the class-AB sense node on a 1 pF capacitor of its own, 0.6 uA of rest current, the rising path
   drawn 9 times out of nc (so XMup carries it to gp) and the falling path 3 times into nb (so XMdown carries
   it 9 times), both switched on together by two inverters on the soft-start node. The rest currents then
   meet A1's output through one mirror of each kind. With the mirrors at l = 1 the current-fed steps stay
   within 1.803 to 1.762 V at ss_cold and 1.808 to 1.784 V at tt, and the LDO-mode steps reach 1.887 and
   1.707 V at ss_cold. At l = 4 the rest currents matched better (Vout 4 mV high at ff_cold instead of 7), but
   the sense was slower (1.921 V in LDO mode at tt), and l = 2 gave 1.897 V there, so the mirrors stay at l = 1.
   Switched straight from the soft-start node, the two paths opened at different levels of it, and for about
   10 us of every start-up the rising path alone pulled gp up, which held the output 3 % low and moved
   startup_settle to 28.5 us at ss_hot (13.7 us with the inverters).
The LDO-mode peak stays open, listed. The feed-forward cost the shunt loop 3 deg with no load at ff_hot (44.6
deg); A3's degeneration resistor then went from 25 to 35 kohm, which lowers the loop's gain on the plateau
where it crosses with no load and gives 61.2 deg there (stability bench, ff_hot). The lower Gm did not move the
sharing ramp at ff_cold (3.54 mA on the nominal pair). A 9 kohm zero resistor, the other way, gave 43.4 deg.

## Output overshoot in a group of three
Three instances (1.8, 1.5 and 1.2 V) on one node, 0 to 9 mA in 1 us, lift vin at 9 V/us. The hold of M1's gate
releases near 1 V at ss_hot, and until M4 turns on at about 1 us every output follows vin to about 1.0 V, the
unloaded 1.2 V output on to 1.325 V (10.2 % over). The line feed-forward does not act here, because it is off
until the soft start has finished. Attempts, each on the group at ss_hot (a scratch deck of its no-load group, or
the group bench where it says so; schematic cells round the extracted core):
1. A3's start-up boost 8 times instead of 6: 1.325 V, no change.
2. C_gs at 2.0 instead of 2.4 pF, so gs climbs faster: 1.316 V.
3. The edge pull-up on gp 5, 5.5 and 6 times the edge current instead of 4: the group bench read 4.5, 1.7 and
   0.6 % at ss_hot. At 6 times, one instance of a sharing pair took 4.15 mA in the 1 us ramp at ff_cold (sample 8
   of the signoff run), over the specification's 4 mA; the same sample reads 3.73 mA at 4 times and 3.89 mA at
   5 times with 30 kohm of degeneration. With A3 as it was, the group's own ramp peak also reached 4.02 to 4.10 mA
   at ss_cold at 5 to 6 times.
The edge pull-up stays at 4 times, because sharing_ramp is the specification's, and the group's peak stays open,
listed.

## An input stage for the input floor
On the floor the input sits at 1.9 to 2.0 V, while A1's PMOS pair needs vref + Vsg + the tail's Vds under vin, about
2.2 V at tt with a 0.9 V reference (the pair's unit needs a Vsg of 0.93 V at ff_hot and 1.26 V at ss_cold at 5 uA).
A level shift of vref that draws no current has no room either. An NMOS follower needs vref over its Vgs (0.40 to
0.77 V at 1 uA in w=100 l=0.5), which a 0.6 V reference does not give, and a PMOS follower needs the same headroom
as the pair. So A1 now has a second pair, NMOS on vref and fb, which gets the part of the tail current that the PMOS
pair cannot draw. A replica of the tail (a quarter of it, into half a pair device on vref) feeds the NMOS tail node,
which sinks 0.9 of the replica's current, so the NMOS pair carries only the shortfall and is off while the PMOS tail
runs in full. Its drains are folded into na and nb through PMOS mirrors, and the soft start acts on it through a
series device on the vref side. Today's cell gave 341 mV and a peak of 1.714 V at ff_cold, 26.9 mV and 1.528 V at
tt and 20.2 mV and 1.459 V at ff_hot on the below-range bench's 0.5 mA case, and 1.893 and 1.268 V at ff_cold and
1.883 and 1.413 V at ff_hot (scratch deck) for the 1.8 and 1.2 V outputs on the 1 ms pair ramp. Attempts, each at one corner with no
mismatch (schematic cells round the extracted core):
1. Fold mirrors times 4, about the PMOS pair's gm: 318 mV and 1.805 V at ff_cold, 1073 mV and 1.865 V at ff_hot,
   5.4 mV and 1.817 V at tt (scratch deck). At ff_hot the loops ring on the floor with a period near 1 us. At ff_cold
   the input dips into the supply detector's threshold, the soft start is re-armed and the output collapses.
2. Times 2: 3.7 mV and 1.813 V at ff_cold, 3.9 mV and 1.812 V at tt, 11.7 mV and 1.825 V at ff_hot, 7.4 mV and
   1.819 V at ss_hot, 0 mV and 1.800 V at ss_cold. On the ramp 1.826 and 1.241 V at ff_cold, 1.892 and 1.343 V at
   ff_hot, but also 1.913 and 1.284 V at tt and 1.879 and 1.323 V at ss_hot, where today's cell gives 1.805 and
   1.286 V and 1.825 and 1.207 V (scratch decks). This was the best of the five.
3. Times 1: 1.885 and 1.243 V on the ramp at ff_hot (scratch deck), but at tt the 0.5 mA output settles at 1.476 V.
   The first stage then gives na less than the vout-low threshold, and the report holds M4 at its floor.
4. Times 4 with 50 kohm between two NMOS tails, about the gm of attempt 2 with 4.5 uA into each diode load: 4.3 mV at
   ff_cold and 12.4 mV at ff_hot (scratch deck), but on the ramp 1.983 and 1.507 V at ff_hot, and one instance of the
   pair took 4.18 mA.
5. Attempt 2 with the vout-low threshold doubled to 2.5 uA, so the report fires on a smaller error: the 0.5 mA output
   settles at 1.35 V at tt and 1.09 V at ff_hot (scratch deck).
With attempt 2 the function and output rows hold at ss_cold and ff_hot, the stability rows at ff_hot (65.6 deg LDO,
47.6 deg shunt) and ss_cold (73.6 and 66.4 deg), start-up at ss_hot and the ohmic row at ss_cold (827 to 844 ohm).
On the ramp at ff_hot the 1.8 V instance leaves dropout near 440 us, where its neighbour's line holds the input. On
its floor M4's gate then pulses every 2 us or so, the output dips until the vout-low report releases M4, and it
overshoots on the way back. This reads as the floor following vout, where a lower vout lowers the floor, Iref rises
and A3 opens M4 further, and A1's gain on the floor makes it worse. The ramp's outputs rise with that gain (attempts
3, 2 and 4 in that order at ff_hot), and at tt and ss_hot today's cell, with little gain on the floor, holds the 1.8 V
output. The 0.5 mA case needs the gain and the ramp does not, so the rows slowramp_output_1v8 and
slowramp_output_1v2 stay open, and attempt 2 trades the ramp at tt and ss_hot for the 0.5 mA case.
None of the five is in the cell. Attempt 2 met the 0.5 mA rows at every corner, but it put 1.913 V on the 1.8 V
output of the slow ramp at tt and 1.879 and 1.323 V at ss_hot, where the present stage holds the ramp, so the
below-range rows and the slow-ramp rows stay open, listed. Its NMOS pair also sat with its gates 2 to 3.8 V under its
sources in the range.


## Matching in A3 by source degeneration
The split between two instances comes mostly from A3's folded sources. Ranked by their weight in the mismatch
record times the kit's threshold mismatch for their area (the combined models carry no beta term: 12 mV·um for
the thick-oxide PMOS, 8.2 mV·um for the NMOS, 6 mV·um for the native), the folded sources give about 47 mV of Vin
sigma each, M5 about 44 mV, the tails 16 mV each, A3's native pair 12 mV each, M6 and M7 11 to 12 mV and the
bottom mirror 9 mV (gm/Id from an operating point at tt, 3 mA, no load). Larger gates slow pbs and nsink on a
1 us edge (the sharing ramp section above), so every source on pbs and every sink on nsink now has about 0.15 V
across a res_high_po resistor, which brings the folded sources from 1.10 to 0.45 % of current sigma and the tails
from 0.84 to 0.49 %. Once the two bias diodes are degenerated, every mirror on their lines must be, or it loses
most of its current. Attempts, the ramp from a scratch deck of the unloaded pair at ff_cold (3.53 mA on the cells
before) and the ripple from the 0.5 mA case at tt (26.98 mV before), schematic cells round the extracted core with A1 as it was before its line feed-forward:
1. Degeneration at the old bias: 3.70 mA on the ramp (signoff run), because pbs now settles with a 64 ns time
   constant instead of 25 ns; 52.7 deg of shunt margin at ff_hot; ripple 25.3 mV.
2. The nsink bias doubled to 4 uA: 3.60 mA, ripple 26.1 mV.
3. The same with a 10 uA pbs diode: 3.46 mA, and over 8 samples at ff_cold 53.13 % and 3.67 mA, but the ripple
   rose to 28.3 mV. Drops of 0.1 V, on the NMOS side only and with smaller tail resistors left it at 28.4 mV.
   The ripple follows A3's static current (8 uA more from vin adds 1.6 to 2.5 mV), while the degeneration itself
   lowers it.
4. Kept: a 7.5 uA pbs diode and the nsink bias at 2 uA. 3.56 mA on the nominal ramp, 26.8 mV of ripple, and over
   8 samples 53.13 % and 3.77 mA at ff_cold (16 samples: 3.80 mA) and 52.72 % and 3.67 mA at tt. The tails and the
   pull reference source sit at the edge of saturation at the ff_hot floor (2.5 mA in, 2 mA of load).
M5, in hs_core, now sets about half of what remains of the spread.

## Vout's spread from the line feed-forward
Over 30 fixed-seed samples of the function bench Vout's sigma was 15.0 mV at tt, both modes pooled, 7.8 mV before
the feed-forward. One-device steps of the threshold (doc/mismatch.md) put 11.7 mV of it in the feed-forward: its
two rest currents of 5.4 uA met at gp through an NMOS mirror of nine unit fingers and a PMOS diode of 1 um2 with its
mirror, all in weak inversion. A1's own loads and mirrors gave most of the rest. Attempts, each with 30 samples of
the function bench and the line-step bench at tt (1.882 V peak and 1.723 V least in LDO mode before), schematic cells
round the extracted core:
1. 3 pF with mirrors of three and one, unit fingers of w = 2: 8.9 mV, but the LDO-mode peak rose to 1.910 V. The
   sense node relaxes through its diode and follower after an edge, and with three times the capacitance at the
   same rest current it keeps feeding gp three times longer.
2. The old paths in fingers of w = 4: 12.6 mV and a 1.874 V peak. In weak inversion the wider device gains gm/Id,
   so its current mismatch fell by a quarter, not a half.
3. A1's diode loads and second-stage mirrors at l = 4: 13.7 mV with the old feed-forward, 64.3 deg of LDO margin at
   ff_hot. Later cut back to l = 3 (below).
4. A PMOS sense node on 3 pF to ground, the diode's copy into na and the follower's drain into nb, so the rest
   currents enter both sides of the first stage and only the copy has to match: 7.3 mV, then 5.7 mV with a wider
   input pair (58.7 deg of LDO margin, so the pair stayed at w = 40). Without a cascode the copy ran 8.6 % above the
   follower at l = 1 and put Vout 6 mV low. The rest currents lift na and nb, so with no reference A1's pair had no
   headroom and the pull case lost its state (stability_pull_current 1.4 uA at ff_hot, 3 uA needed). With the copy
   three times into gp instead, its drain had no room under gp. At ss_cold with a 2.5 V supply the replica's two
   Vsg left 0.17 uA of rest current instead of about 1 uA, and the LDO-mode peak read 1.940 V (1.887 V before).
5. An NMOS sense node on 9 pF from vin, the follower's drain on gp and the diode's copy out of nc, both switched by
   PMOS devices from the enable's first inverter: in shunt-LDO mode nc sits 1.5 V under vin, and a PMOS switch
   whose body is on vin had no drive there. Vout read 1.814 V.
6. The same with NMOS switches on the second inverter: 5.4 mV at tt and 5.5 mV at ff_hot, 1.864 and 1.751 V in LDO
   mode at tt, 1.875 and 1.733 V at ss_cold. But the sharing pair at ff_cold took 5.5 mA on its ramp and its outputs
   reached 2.26 and 1.68 V. With the follower's drain open while the paths were off, the 9 pF node sat at the diode
   alone, and once the paths opened the follower started far above its rest and pulled gp down.
7. Dump switches from vin that keep both paths at their rest while they are off: 3.86 mA and 1.90 V on the pair's
   ramp. The dumps on the first inverter and the steering on the second both conducted for about 1 us while soft
   crossed the threshold, and the dumped current ran from the follower's drain into gp.
8. Two more inverters, so the change-over came on a sharp edge: the pair was back at 3.58 mA, but the stability
   bench's operating point no longer converged (gmin and source stepping failed) and the LDO loop read as positive
   feedback at tt with 2 mA of load.
9. Kept: the dumps as PMOS devices on the second inverter's output and the steering as NMOS devices on the same
   node, so both change over on one edge. The pair's ramp at ff_cold reads 3.57 mA and its outputs 1.814 and
   1.215 V (nominal), every stability case converges, and the LDO loop keeps 63.2 deg and the shunt loop 60.8 deg
   at ff_hot.
10. With attempt 9 and A1's loads and all its second-stage mirrors at l = 4 (loads at w = 8), the clean-clone CI run
    of commit 3cb9d66 met every Vout row (5.0 and 6.2 mV of sigma at tt) but sharing_peak_1v2 read 1.245 V at ss_hot,
    over its 1.236 V, and group_peak 17.9 % there (12.87 % before): the larger gates on na, nb and nc slow A1 on the
    1 us power-up edge. With the PMOS turn-round back at l = 2 the pair read 1.227 V and the group 16.3 % (scratch
    copies, nominal ss_hot); with every device back at l = 2 the group read 11.1 %, but LDO-mode sigma rose to 8.6 mV
    at tt. Kept: loads and NMOS mirrors at l = 3 and the turn-round at l = 2, which gave 1.213 V, 13.4 % and 6.1 and
    7.3 mV of sigma at tt.
The feed-forward now weighs about 2 mV of Vout's sigma. It cost 1.5 uA of overhead (262.5 uA at tt). The LDO-mode
line-step peak fell from 1.899 to 1.877 V worst (ss_hot) and its least rose from 1.695 to 1.733 V (ss_cold) in the
clean-clone CI run of 4a63d63, because
the follower now acts on gp directly. The peak stays open, listed.

## A hold released by A1's readiness
In a group of three on 0 to 9 mA in 1 us M1's hold releases near 1 V of vin at ss_hot, before the loops are awake,
and the unloaded 1.2 V output peaks 12.87 % over. The hold was made a latch: set once A1's tail, seen through
copies of its diode loads, runs at a fraction of its value against a mirror of hs_bias's own current, reset only by
the supply re-arm, which also restarts the soft start. Readiness is then A1's alone, so it works in LDO mode. Attempts
on the cells before the feed-forward change above, each with `signoff sim` at one corner without mismatch unless
given (schematic cells round the extracted core):
1. Set at half the tail, the hold emptying Csoft: group_peak 0.59 % at ss_hot, but group_ramp 5.28 mA at tt,
   6.87 mA at ss_cold and 7.64 mA at ff_cold, where it is met today. hs_bias only starts once vin reaches 2.4 to
   2.7 V on the 9 mA edge, so M1 was held until then, A3 drove M4 into triode with the outputs at 0 and then pulled
   M1 on, and the group emptied C_src through M1 and M4 together.
2. As 1, with the soft start held at 0.75·vref while M1 is held: 0.14 % and 3.48 mA at ss_hot, 3.63 mA at ff_cold,
   but 4.63 mA at ss_cold, where after the release M1's gate rode up with vin through its Cgs and the edge pull-up,
   and A1's 30 uA could not open M1 until the edge ended.
3. As 2, set at a quarter of the tail, the edge pull-up off until the soft start has finished, and 100 fF on the
   latch's two nodes (without them it released before the tail ran at ff_hot and ff_cold): group_peak 0.07 to
   0.60 % and group_ramp 3.51 to 3.97 mA at the five corners, every start-up row met (settle 6.97 us worst, 17.25 us
   before), overhead 262.9 uA, 67.3 and 63.5 deg at ff_hot. But over 30 samples at ff_cold the sharing ramp read
   4.452 mA (3.931 mA before, 4 mA the specification's limit), because the release still comes 0.05 to 0.1 us
   later and the loaded 1.2 V member takes its load on top of its share. At ss_cold the 0.5 mA input now
   oscillated with a period near 50 us (602.8 mV of ripple, output 0.81 V): starting the soft start at 0.75·vref
   draws vin under the re-arm threshold, the latch resets, and the floor relaxes.
None of the three is in the cell, because the sharing ramp is the specification's. group_peak stays open, listed.
A member joining a live group, run once on a scratch deck at tt (a pair at 6 mA with no loads, the 1.2 V member's
bond closing over 1 us at 40 us onto the 1.8 V member's node at 5.40 V): on attempt 3's cells the joining output
peaks at 1.202 V; on the committed cells it peaks at 2.595 V, and the survivor at 1.806 V.
