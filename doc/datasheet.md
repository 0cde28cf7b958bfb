# Humshunt datasheet

Humshunt is a current-fed shunt-LDO regulator for SKY130. It takes a constant input current of 2.5 to 4 mA,
regulates its output at 2·Vref for loads up to 2 mA, and makes its own input look like a resistor of about
800 ohms, so several chips can share one current from a rectifier or a series chain without one of them taking
it all. Tying `ldo_en` to `vin` turns the shunt loop off, and the same cell is then a plain LDO fed from a 2.5 to
4.5 V supply. There is no logic in the cell: `ldo_en` is a static strap.

## Block diagram

```
 Iin --+-- vin ---------+-----------------------+------------------------------+
       |                |                       |                              |
   [C_src 1 nF]     [hs_bias]             M1 (400 units)                M5 (2 units)
                    5 uA x 3                gp -|  d1 ----+---- vout       gp -|  d5
                                                          |                    |
 vref --[hs_a1: A1]--> gp <--- Cm --------------- vout    |             [Mq] <- eq -- [hs_sense]
 fb  <-- R1 = R2 <---------------------------------------+             |    (d5 follows d1)
                                                          |             S ---R_S--- R (M6 diode, R3 to vin)
                                                   M4 (vout to pgnd)   |               M7 mirrors Iref out of S
                                                          ^             |
                          [hs_a3: A3, S against R] --gs---+   --lift--> gp   --pull--> gp
```

The LDO loop (A1 and the pass device M1) holds vout. M5 copies M1's current at 1/200 into node S, where it is
compared with Iref = (Vin - Vgs6)/R3, and A3 steers the shunt device M4 so that M1 carries 200·Iref. With a
current source at the input, Vin therefore settles on the line Vin = V0 + Rin·Iin. Below about 2 mA the input
follows a flatter floor instead, where the instance takes no more than the line's current, and its output stays
regulated from about 1 mA of input. At 0.5 mA it settles under the band at most corners, and at ff_hot it peaks at
1.879 V, over 2·Vref + 3 % (belowrange_peak in the clean-clone CI run of 4a63d63, listed as unmet). At the
crossings it peaks at up to 1.951 V (sf_cold_high, make crossings on commit 8ef12c8). The design and its benches
are described in the README.

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| vin | input | 2.2 to 4.7 V | Current-fed, 2.5 to 4 mA, with at least 1 nF across it; 2.5 to 4.5 V from a supply in LDO mode |
| vout | output | 2·vref | 0 to 2 mA, with 100 pF of cap_mim_m3_1 |
| vref | input | 0.6 to 0.9 V | Gate input; it may rise after the input current |
| ldo_en | input, static | vss, open or vin | Low or open: shunt-LDO mode (weak pull-down inside). On vin: plain LDO with a 0.3 mA bleed in M4 |
| vss | ground | 0 V | Substrate, bias, amplifiers and divider |
| pgnd | ground | 0 V | Source of M4 only |

## Operating conditions

| Condition | Range |
|---|---|
| Input current, shunt-LDO mode | 2.5 to 4 mA per instance, from a current source with at least 1 nF at the pin |
| Input voltage, LDO mode | 2.5 to 4.5 V |
| Load | 0 to 2 mA, with 100 pF of cap_mim_m3_1 on vout |
| Reference | 0.6 to 0.9 V, giving 1.2 to 1.8 V out |
| Temperature | -40 to 105 °C |
| Process | SKY130 typical, slow and fast corners, with the poly resistors and MIM capacitors at their own corners |

An interruption of the input current that leaves vin at about 0.6 V when the current returns lets Vout overshoot
past 1.854 V. Only a 5 us dropout is held to that bound (startup_dropout_peak).

The figures below are untrimmed. Every whole-circuit figure comes from the four schematic cells (transistors with
estimated wire loads) around the drawn power stage hs_core, simulated from its extracted netlist (capacitance
only); the table names this source "schematic cells round the extracted core".

## Real-number model

`model/` holds a real-number SystemVerilog model for chip-level runs in Icarus Verilog (`iverilog -g2012`) and
Verilator (`verilator --binary`). `humshunt_model` is one instance and `humshunt_group` puts N of them on one
vin node fed by one current. Each instance reads its parameters from a text file (`+params=FILE` for all, or
`+params<i>=FILE` for instance i), one `name = value` a line. The model bench writes that file at every corner
from block runs, never from the whole-circuit curve it is compared with.

In shunt-LDO mode an instance's input is the larger of its ohmic line and its floor:

Vin = max(line_v0_v + line_rin_ohm·(Iin - Ishunt), floor_offset_v + floor_vout_gain·Vtarget + floor_rin_ohm·Iin),
with Vtarget = vout_gain·Vref.

M1 passes Ipass = k·mirror/((k + 1)·mirror + 1)·(Iin - iq_a), and M4 takes I4 = Ipass - Iload - Vtarget/divider_ohm.
A3 holds that current with S a few tenths of a mV above R, and R_S turns the offset into extra current in M5 and
M1, so the line carries Ishunt = (k + 1)·(mirror + 1)/rs_ohm·(a3_offset_v + a3_sqrt_v·sqrt(1 mA/I4)). I4 is
held at 0.2 mA or more in that term, because under it M4 is nearly off and the lift takes over. For example,
with the parameters that the model bench fits at ff_hot, 2.5 mA in and 2 mA of load leave M4 about 0.2 mA and
give Ishunt = 43 uA, against 5 uA without load, so Vin sits about 27 mV lower.
The output is Vout = Vtarget - vout_rpass_ohm·Ipass, limited by dropout to Vin - dropout_ohm·(Iload + Vtarget/divider_ohm),
and falls in proportion when Ipass cannot cover the load. In LDO mode the input current is
ldo_iq_a + Iload + Vout/divider_ohm. The group finds its node voltage by a fixed count of bisection steps on
the sum of the instances' currents.

| Parameter | Block run that gives it |
|---|---|
| k, mirror, dropout_ohm | hs_core alone: M1:M5 with equal drains at 2.5 and 4 mA, M7:M6 with S held at R, M1 fully on at 2 mA |
| line_v0_v, line_rin_ohm | The reference branch (hs_core with hs_sense's floor devices) swept in Vin, times (k + 1)·mirror + 1, plus iq_a's curve against Vin, fitted from 2.5 to 4 mA |
| floor_offset_v, floor_vout_gain, floor_rin_ohm | The same sweep at 1.8 and 1.2 V out, fitted over the top 0.75 mA of the floor, where the floor devices saturate |
| iq_a | hs_bias, A1, A3 and hs_sense with the core's nodes held, Vin ramped slowly |
| vout_gain, vout_rpass_ohm, divider_ohm | A1 with M1, Vout against M1's current |
| ldo_iq_a | The whole cell in LDO mode with M1 held off, so M4 carries the bleed alone |
| a3_offset_v, a3_sqrt_v, rs_ohm | hs_bias and A3 driving M4, with S swept against R: the offset against M4's current from 0.2 to 4 mA, and R_S from its current |

The model draws the soft knee between floor and line as a sharp corner, leaves the floor without A3's offset,
and does not model the relaxation seen at 0.5 mA of input. Its Vin is compared with the transistors' only from
2.5 to 4 mA.

## Layout

The drawn power stage hs_core is 177.8 by 79.4 um. It is drawn by `layout/core.py`.

![hs_core layout](hs_core_layout.png)

## Figures of the last run

Everything below this heading is generated by `make datasheet` (scripts/datasheet.py) from the signoff run of commit 4a63d63 in build/signoff. Least and greatest are over the five corners (the ss_cold_low crossing alone for ohmic_cold_low) and, where a row runs them, its mismatch samples. Typical is the tt corner without mismatch, or its samples for a row that runs only those.

### Rows of the specification

| Row | What | Limit | Least | Typical | Greatest | Unit | Source |
|---|---|---|---|---|---|---|---|
| function_typ | Whole circuit: Vout in shunt-LDO mode (3 mA in, 1 mA load) and in LDO mode (Vin = vdd, 1 mA load), typical corner | at least 1.746, at most 1.854 | 1.8009 | 1.8009 to 1.8017 | 1.8017 | V | schematic cells round the extracted core |
| function | Whole circuit: Vout in shunt-LDO mode (3 mA in, 1 mA load) and in LDO mode (Vin = vdd, 1 mA load) | at least 1.746, at most 1.854 | 1.8003 | 1.8009 to 1.8017 | 1.8053 | V | schematic cells round the extracted core |
| sharing_split | Two instances in parallel, 1.8 V and 1.2 V from separate references, 6 mA total: larger share of the input current | at most 55 | 50.002 | 50.008 to 52.963 | 53.447 | % | schematic cells round the extracted core |
| sharing_ramp | The same pair during a 0 to 6 mA input ramp with 1 us edges: peak input current of either instance | at most 4 | 2.9476 | 2.9476 to 3.6222 | 3.7197 | mA | schematic cells round the extracted core |
| output | Vout over input current 2.5 to 4 mA and load 0 to 2 mA, shunt-LDO mode | at least 1.746, at most 1.854 | 1.8002 | 1.8005 to 1.8011 | 1.8033 | V | schematic cells round the extracted core |
| ohmic | dVin/dIin from 2.5 to 4 mA, at every load from 0 to 2 mA | at least 600, at most 1000 | 652.15 | 785.71 to 796.89 | 933.66 | ohm | schematic cells round the extracted core |
| stability_ldo | LDO loop phase margin at 0 and 2 mA load, for one instance and for the parallel pair | at least 45 | 66.09 | 69.95 to 80.16 | 82.57 | deg | schematic cells round the extracted core |
| stability_shunt | Shunt loop phase margin at 0 and 2 mA load, for one instance and for the parallel pair | at least 45 | 60.12 | 75.6 to 98.38 | 105.6 | deg | schematic cells round the extracted core |
| startup_settle | 0 to 3 mA input step with 1 us edges: time until Vout stays within 2% of its final value | at most 50 | 1.125 | 1.795 to 11.745 | 17.255 | us | schematic cells round the extracted core |
| startup_vin | The same step: peak input voltage | at most 4.5 | 2.8258 | 3.1633 to 3.1927 | 3.5555 | V | schematic cells round the extracted core |
| bias_startup | Self-biased reference cell: its reference current after slow and fast supply ramps | at least 1, at most 20 | 2.9059 | 4.9993 to 5.0036 | 8.9934 | uA | schematic (hs_bias alone) |
| loadstep | 0.2 to 2.0 mA load step with 1 us edges, 100 pF of cap_mim_m3_1 on the output: Vout undershoot | at most 150 | 3.499 | 4.907 to 25.275 | 34.603 | mV | schematic cells round the extracted core |
| overhead | 4 mA input, no load: input current that reaches neither the shunt device nor the load | at most 300 | 262.46 | 262.46 | 262.46 | uA | schematic cells round the extracted core |
| model_vin | Model Vin against transistor Vin, largest difference from 2.5 to 4 mA | at most 50 | 1.9742 | 1.9742 | 8.2027 | mV | model, from block runs (schematic cells, extracted core) |
| psrr (stretch) | Vin ripple rejection at 10 kHz, LDO mode | at least 40 | 49.117 | 59.734 | 59.734 | dB | schematic cells round the extracted core |
| drift (stretch) | Vout drift from -40 to 105 C | at most 100 | 6.1802 | 6.1802 to 7.0933 | 13.537 | ppm/C | schematic cells round the extracted core |

### Rows of our own

| Row | What | Limit | Least | Typical | Greatest | Unit | Source |
|---|---|---|---|---|---|---|---|
| sharing_vout_1v8 | The pair at 6 mA in, every load pattern (0 or 2 mA on each instance): Vout of the 1.8 V instance, with the fixed-seed mismatch samples that sharing_split runs | at least 1.746, at most 1.854 | 1.779 | 1.7815 to 1.8128 | 1.8139 | V | schematic cells round the extracted core |
| sharing_vout_1v2 | The pair at 6 mA in, every load pattern: Vout of the 1.2 V instance, with the fixed-seed mismatch samples that sharing_split runs | at least 1.164, at most 1.236 | 1.1847 | 1.187 to 1.2153 | 1.2164 | V | schematic cells round the extracted core |
| sharing_peak_1v8 | The pair on the 0 to 6 mA ramp with 1 us edges, every load pattern: peak of the 1.8 V output | at least 1.746, at most 1.854 | 1.8092 | 1.8106 to 1.8112 | 1.8127 | V | schematic cells round the extracted core |
| sharing_peak_1v2 | The pair on the 0 to 6 mA ramp with 1 us edges, every load pattern: peak of the 1.2 V output | at least 1.164, at most 1.236 | 1.2121 | 1.2121 to 1.2124 | 1.2184 | V | schematic cells round the extracted core |
| stability_inner | Loop broken in M1's drain lead (d1): in shunt-LDO mode M1's inner loop through Cm, in LDO mode with the divider path; 0 and 2 mA load, one instance and the pair | at least 45 | 77.95 | 79.98 to 99.81 | 99.94 | deg | schematic cells round the extracted core |
| stability_lift_m4 | Lift case (3 mA in, 4 mA resistive overload): M4's current at the operating point of the AC runs, off but for the floor that A3 holds on gs (near 10 uA) | at most 20 | 5.484 | 7.828 | 12.52 | uA | schematic cells round the extracted core |
| stability_lift_current | Lift case: current of A3's lift output into gp at the operating point of the AC runs | at least 3 | 18.96 | 28.84 | 47.95 | uA | schematic cells round the extracted core |
| stability_pull_m4 | Pull case (3 mA in, no load, Vref 0): M4's current at the operating point of the AC runs | at least 2.5 | 2.639 | 2.748 | 2.801 | mA | schematic cells round the extracted core |
| stability_pull_current | Pull case: current that A3's pull output draws from gp at the operating point of the AC runs | at least 3 | 9.497 | 17.37 | 17.52 | uA | schematic cells round the extracted core |
| startup_final | Vout at the end of every 1.8 V start-up case: 0 and 2 mA load, late reference, ldo_en open, LDO mode, after a dropout | at least 1.746, at most 1.854 | 1.8003 | 1.8009 to 1.8028 | 1.807 | V | schematic cells round the extracted core |
| startup_final_1v2 | Vout at the end of the start-up of an unloaded 1.2 V instance (Vref 0.6 V) | at least 1.164, at most 1.236 | 1.2004 | 1.201 | 1.2031 | V | schematic cells round the extracted core |
| startup_peak | Peak Vout during the start-up of every 1.8 V case but the dropout | at most 1.854 | 1.8075 | 1.8115 to 1.8172 | 1.8373 | V | schematic cells round the extracted core |
| startup_overshoot_1v2 | Start-up peak of the unloaded 1.2 V instance over its final value | at most 3 | 0.86779 | 0.90738 | 1.2858 | % | schematic cells round the extracted core |
| startup_dropout_peak | 3 mA in, no load: input current off for 5 us after Vout has settled and back with 1 us edges, peak Vout after the return | at most 1.854 | 1.81 | 1.8118 | 1.8124 | V | schematic cells round the extracted core |
| bias_startup_time | hs_bias: from vin crossing 1.8 V to every branch within 5 % of its final current, 1 us and 100 us supply ramps | at most 20 | 0.43256 | 0.71498 to 3.4754 | 9.4088 | us | schematic (hs_bias alone) |
| startup_late_reference | Vout at the end of the start-up run whose reference rises 10 us after the input current | at least 1.746, at most 1.854 | 1.8003 | 1.8009 | 1.8029 | V | schematic cells round the extracted core |
| model_rin | The model's Rin: the slope of its ohmic line, fitted from 2.5 to 4 mA of the input current that the block runs give | at least 600, at most 1000 | 655.55 | 786.27 | 896.58 | ohm | model, from block runs (schematic cells, extracted core) |
| model_reference_vout | The whole-circuit steps that model_vin compares with (2.5 to 4 mA, 0 and 2 mA of load): Vout at every step | at least 1.746, at most 1.854 | 1.8001 | 1.8005 to 1.8011 | 1.8033 | V | schematic cells round the extracted core |
| equaliser_tracking | hs_sense: largest \|d5 - d1\| over output 1.2 and 1.8 V, supply floor to vdd and M1 at 2.5 and 4 mA | at most 5 | 0.069933 | 0.21868 | 1.2969 | mV | schematic (hs_sense, core devices copied round it) |
| belowrange_ripple | Constant input current of 1.0, 1.5 and 2.0 mA, no load: peak-to-peak Vin over the last 20 us of an 80 us hold | at most 20 | 0 | 0 to 0.008 | 0.012 | mV | schematic cells round the extracted core |
| belowrange_ripple_light | Constant input current of 0.5 mA, no load: peak-to-peak Vin over the last 20 us of an 80 us hold | at most 20 | 8.311 | 30.325 | 390.69 | mV | schematic cells round the extracted core |
| slowramp_peak | The sharing pair (1.8 V unloaded, 1.2 V at 2 mA) on a 0 to 6 mA input ramp of 1 ms and a 20 us hold: peak input current of either instance | at most 4 | 2.9852 | 2.9947 to 3.0028 | 3.0121 | mA | schematic cells round the extracted core |
| slowramp_split | The same pair at the end of the hold that follows the 1 ms ramp: larger share of the 6 mA input | at most 55 | 50.035 | 50.072 | 50.225 | % | schematic cells round the extracted core |
| slowramp_output_1v8 | The pair on the 1 ms ramp, loaded as above and unloaded: peak of the 1.8 V outputs over the ramp and the hold | at least 1.746, at most 1.854 | 1.8095 | 1.9237 | 1.9301 | V | schematic cells round the extracted core |
| slowramp_output_1v2 | The pair on the 1 ms ramp, loaded as above and unloaded: peak of the 1.2 V outputs over the ramp and the hold | at least 1.164, at most 1.236 | 1.2058 | 1.2934 | 1.4649 | V | schematic cells round the extracted core |
| belowrange_peak | Constant input current of 0.5, 1.0, 1.5 and 2.0 mA, no load: peak of Vout over the 80 us from power-up | at least 1.746, at most 1.854 | 1.4076 | 1.5736 to 1.8036 | 1.8786 | V | schematic cells round the extracted core |
| function_mismatch | Vout in shunt-LDO mode (3 mA in, 1 mA load) and in LDO mode, with fixed-seed mismatch | at least 1.746, at most 1.854 | 1.7877 | 1.7877 to 1.8096 | 1.8116 | V | schematic cells round the extracted core |
| function_sigma_shunt | Standard deviation of Vout in shunt-LDO mode (3 mA in, 1 mA load) over 30 fixed-seed mismatch samples | at most 0.008 | 0.0057565 |  | 0.0061289 | V | schematic cells round the extracted core |
| function_sigma_ldo | Standard deviation of Vout in LDO mode (Vin = vdd, 1 mA load) over 30 fixed-seed mismatch samples | at most 0.008 | 0.0070441 |  | 0.0073213 | V | schematic cells round the extracted core |
| ohmic_mismatch | dVin/dIin from 2.5 to 4 mA at loads of 0, 1 and 2 mA, with fixed-seed mismatch | at least 600, at most 1000 | 751.39 | 751.39 to 813.52 | 813.52 | ohm | schematic cells round the extracted core |
| linestep_peak | Input 2.5 to 4 to 2.5 mA with 1 us edges, 1 nF at the pin, 0 and 2 mA of load: Vout's greatest value through both edges, at most 2·Vref + 3 % | at least 1.746, at most 1.854 | 1.8047 | 1.8068 to 1.8089 | 1.8135 | V | schematic cells round the extracted core |
| linestep_least | The same steps: Vout's least value through both edges, no more than the 150 mV that the specification allows a load step under 2·Vref | at least 1.65, at most 1.854 | 1.7771 | 1.7855 to 1.7877 | 1.7968 | V | schematic cells round the extracted core |
| linestep_ldo_peak | LDO mode, the supply stepping 2.5 to 4.5 to 2.5 V in 1 us through 1 ohm, 0 and 2 mA of load: Vout's greatest value through both edges, at most 2·Vref + 3 % | at least 1.746, at most 1.854 | 1.8453 | 1.8574 to 1.8601 | 1.8765 | V | schematic cells round the extracted core |
| linestep_ldo_least | The same LDO-mode steps: Vout's least value through both edges, no more than 150 mV under 2·Vref | at least 1.65, at most 1.854 | 1.733 | 1.7544 to 1.7548 | 1.77 | V | schematic cells round the extracted core |
| linestep_vin_move | The current-fed steps: settled Vin at 4 mA less Vin at 2.5 mA, which shows that the input moved along its line (600 to 1000 ohm times 1.5 mA) | at least 0.9, at most 1.5 | 0.98211 | 1.1798 to 1.1845 | 1.3546 | V | schematic cells round the extracted core |
| group_peak | Three instances (1.8, 1.5 and 1.2 V) on one input node with 1 nF, 0 to 9 mA in 1 us and held to 40 us, four load patterns (none, 2 mA on every instance, on the 1.8 V one only, on the 1.2 V one only): peak of every output over the whole run, in percent over its own 2·Vref | at most 3 | 0.50427 | 0.57325 to 1.067 | 13.354 | % | schematic cells round the extracted core |
| group_settled | The same group, every load pattern: mean of every output from 35 to 40 us, in percent of its own 2·Vref away from it | at least -3, at most 3 | 0.015556 | 0.049278 to 0.080667 | 0.2565 | % | schematic cells round the extracted core |
| group_ramp | The same group, every load pattern: largest input pin current of any instance over the whole run | at most 4 | 3.1708 | 3.3046 to 3.5829 | 3.6979 | mA | schematic cells round the extracted core |
| group_split | The same group, every load pattern: largest pin current from 35 to 40 us (mean) over the sum of the three pin currents | at most 40 | 33.341 | 33.349 to 33.388 | 33.513 | % | schematic cells round the extracted core |
| core_ratio | M1 to M5 current ratio with both drains at 1.8 V, at 2.5 and 4 mA in M1 | at least 199.6, at most 200.4 | 200 | 200 | 200 |  | extracted layout (hs_core alone) |
| ohmic_cold_low | dVin/dIin from 2.5 to 4 mA at loads of 0, 1 and 2 mA, slow transistors at -40 C with low resistors | at least 600, at most 1000 | 611.74 |  | 637.38 | ohm | schematic cells round the extracted core |

### Curves

![Input characteristic](datasheet/vin_iin.png)

![Output against load](datasheet/vout_load.png)

![Start-up](datasheet/startup.png)

![Line step](datasheet/linestep.png)

![Loop gain](datasheet/loop_gain.png)

![Sharing](datasheet/sharing.png)
