# Design failures

Each entry is a failure met while building the first whole circuit, with its cause and the fix.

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
tail, is l = 4.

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
