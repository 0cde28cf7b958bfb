# Crossings

The five corners of the sign-off move the passives with the transistors (high with slow, low with fast) and the
supply with them. A few weak spots of Humshunt only show when these move against each other, so we run the short
benches once more at four crossings that the specification's ranges allow. The run is outside CI, and its rows are
the same ones that CI holds at the five corners.

| Crossing | Process | Temperature | vdd | Resistors and capacitors | What it stresses |
|---|---|---|---|---|---|
| fs_hot_low | fs | 105 C | 2.5 V | low | slow PMOS (M1, A3's sources) with a low Rin, so the least headroom at the Vin floor |
| sf_cold_high | sf | -40 C | 2.5 V | high | slow NMOS (M4, A1's second stage) with a high Rin |
| ss_cold_low | ss | -40 C | 2.5 V | low | the largest threshold voltages with a low Rin |
| ff_hot_high | ff | 105 C | 2.5 V | high | R3 at its highest, so Rin is closest to 1000 ohm |

The benches are function, ohmic, startup, loadstep and belowrange, each a single transistor-level run with no
mismatch. vdd only matters for the cases in plain LDO mode. The crossings are defined in
signoff/crossings/humshunt_crossings.toml, which includes the sign-off configuration and adds these four corners.
It sits outside signoff/*.toml, so CI does not run it.

`make crossings` runs the 20 simulations two at a time and rewrites the results below, failures included. A
simulation that did not run shows "no figures" with the last line of its log. The full output of each run is kept
in build/crossings/BENCH.CROSSING.txt.

## Results

Run of 2026-12-23 on commit 8ef12c8. Every figure is from the schematic cells round the extracted core.

| Bench | Crossing | Figures (schematic) | Rows (schematic) |
|---|---|---|---|
| function | fs_hot_low | vout_shunt=1.8032, vout_ldo=1.8039, vout_v=1.8032..1.8039 | function_typ, met on the schematic: 1.80394 V (at least 1.746, at most 1.854) at fs_hot_low<br>function, met on the schematic: 1.80394 V (at least 1.746, at most 1.854) at fs_hot_low |
| function | sf_cold_high | vout_shunt=1.8, vout_ldo=1.8007, vout_v=1.8..1.8007 | function_typ, met on the schematic: 1.80067 V (at least 1.746, at most 1.854) at sf_cold_high<br>function, met on the schematic: 1.80067 V (at least 1.746, at most 1.854) at sf_cold_high |
| function | ss_cold_low | vout_shunt=1.801, vout_ldo=1.8019, vout_v=1.801..1.8019 | function_typ, met on the schematic: 1.80187 V (at least 1.746, at most 1.854) at ss_cold_low<br>function, met on the schematic: 1.80187 V (at least 1.746, at most 1.854) at ss_cold_low |
| function | ff_hot_high | vout_shunt=1.8013, vout_ldo=1.8022, vout_v=1.8013..1.8022 | function_typ, met on the schematic: 1.80224 V (at least 1.746, at most 1.854) at ff_hot_high<br>function, met on the schematic: 1.80224 V (at least 1.746, at most 1.854) at ff_hot_high |
| ohmic | fs_hot_low | vlevel=2.3397..3.4274, ilevel=0.0024976..0.0039966, rin_ohm=684.17..752.53 | ohmic, met on the schematic: 684.175 ohm (at least 600, at most 1000) at fs_hot_low |
| ohmic | sf_cold_high | vlevel=2.9554..4.2485, ilevel=0.002497..0.0039958, rin_ohm=857.39..864.82 | ohmic, met on the schematic: 864.818 ohm (at least 600, at most 1000) at sf_cold_high |
| ohmic | ss_cold_low | vlevel=2.4661..3.4139, ilevel=0.0024975..0.0039966, rin_ohm=611.74..637.38 | ohmic, met on the schematic: 611.737 ohm (at least 600, at most 1000) at ss_cold_low |
| ohmic | ff_hot_high | vlevel=2.9253..4.3552, ilevel=0.0024971..0.0039956, rin_ohm=933.45..970.94 | ohmic, met on the schematic: 970.944 ohm (at least 600, at most 1000) at ff_hot_high |
| startup | fs_hot_low | settle_us=1.085..7.4996, vfinal=1.2034..1.8053, vout_final_v=1.8032..1.8054, vout_late_v=1.8032, vout_final_1v2_v=1.2034, vout_peak_v=1.814..1.8335, final12=1.2034, overshoot_1v2_pct=1.1762, peakdrop=1.8163, dropout_peak_v=1.8163, vin_peak_v=2.896..2.9996 | startup_settle, met on the schematic: 7.49956 us (at most 50) at fs_hot_low<br>startup_vin, met on the schematic: 2.99957 V (at most 4.5) at fs_hot_low<br>startup_final, met on the schematic: 1.80535 V (at least 1.746, at most 1.854) at fs_hot_low<br>startup_final_1v2, met on the schematic: 1.20336 V (at least 1.164, at most 1.236) at fs_hot_low<br>startup_peak, met on the schematic: 1.83353 V (at most 1.854) at fs_hot_low<br>startup_overshoot_1v2, met on the schematic: 1.17617 % (at most 3) at fs_hot_low<br>startup_dropout_peak, met on the schematic: 1.81632 V (at most 1.854) at fs_hot_low<br>startup_late_reference, met on the schematic: 1.8032 V (at least 1.746, at most 1.854) at fs_hot_low |
| startup | sf_cold_high | settle_us=6.755..17.055, vfinal=1.2004..1.8018, vout_final_v=1.8..1.8018, vout_late_v=1.8002, vout_final_1v2_v=1.2004, vout_peak_v=1.8061..1.8092, final12=1.2004, overshoot_1v2_pct=0.88666, peakdrop=1.8091, dropout_peak_v=1.8091, vin_peak_v=3.4478..3.4795 | startup_settle, met on the schematic: 17.055 us (at most 50) at sf_cold_high<br>startup_vin, met on the schematic: 3.47949 V (at most 4.5) at sf_cold_high<br>startup_final, met on the schematic: 1.80178 V (at least 1.746, at most 1.854) at sf_cold_high<br>startup_final_1v2, met on the schematic: 1.20038 V (at least 1.164, at most 1.236) at sf_cold_high<br>startup_peak, met on the schematic: 1.80915 V (at most 1.854) at sf_cold_high<br>startup_overshoot_1v2, met on the schematic: 0.886658 % (at most 3) at sf_cold_high<br>startup_dropout_peak, met on the schematic: 1.80912 V (at most 1.854) at sf_cold_high<br>startup_late_reference, met on the schematic: 1.80025 V (at least 1.746, at most 1.854) at sf_cold_high |
| startup | ss_cold_low | settle_us=1.125..10.832, vfinal=1.2011..1.8031, vout_final_v=1.801..1.8031, vout_late_v=1.801, vout_final_1v2_v=1.2011, vout_peak_v=1.8126..1.8157, final12=1.2011, overshoot_1v2_pct=0.99607, peakdrop=1.8131, dropout_peak_v=1.8131, vin_peak_v=2.8411..2.8575 | startup_settle, met on the schematic: 10.8322 us (at most 50) at ss_cold_low<br>startup_vin, met on the schematic: 2.85752 V (at most 4.5) at ss_cold_low<br>startup_final, met on the schematic: 1.80312 V (at least 1.746, at most 1.854) at ss_cold_low<br>startup_final_1v2, met on the schematic: 1.20109 V (at least 1.164, at most 1.236) at ss_cold_low<br>startup_peak, met on the schematic: 1.81572 V (at most 1.854) at ss_cold_low<br>startup_overshoot_1v2, met on the schematic: 0.996068 % (at most 3) at ss_cold_low<br>startup_dropout_peak, met on the schematic: 1.81308 V (at most 1.854) at ss_cold_low<br>startup_late_reference, met on the schematic: 1.80099 V (at least 1.746, at most 1.854) at ss_cold_low |
| startup | ff_hot_high | settle_us=3.745..14.335, vfinal=1.2014..1.8038, vout_final_v=1.8013..1.8038, vout_late_v=1.8014, vout_final_1v2_v=1.2014, vout_peak_v=1.806..1.8119, final12=1.2014, overshoot_1v2_pct=0.86217, peakdrop=1.8116, dropout_peak_v=1.8116, vin_peak_v=3.5551..3.5841 | startup_settle, met on the schematic: 14.335 us (at most 50) at ff_hot_high<br>startup_vin, met on the schematic: 3.58412 V (at most 4.5) at ff_hot_high<br>startup_final, met on the schematic: 1.80379 V (at least 1.746, at most 1.854) at ff_hot_high<br>startup_final_1v2, met on the schematic: 1.20145 V (at least 1.164, at most 1.236) at ff_hot_high<br>startup_peak, met on the schematic: 1.81187 V (at most 1.854) at ff_hot_high<br>startup_overshoot_1v2, met on the schematic: 0.862172 % (at most 3) at ff_hot_high<br>startup_dropout_peak, met on the schematic: 1.81159 V (at most 1.854) at ff_hot_high<br>startup_late_reference, met on the schematic: 1.80137 V (at least 1.746, at most 1.854) at ff_hot_high |
| loadstep | fs_hot_low | vbefore=1.8026..1.805, vlow=1.7869..1.7983, undershoot_mv=4.302..18.06 | loadstep, met on the schematic: 18.06 mV (at most 150) at fs_hot_low |
| loadstep | sf_cold_high | vbefore=1.8002..1.8014, vlow=1.7638..1.7951, undershoot_mv=5.287..37.597 | loadstep, met on the schematic: 37.597 mV (at most 150) at sf_cold_high |
| loadstep | ss_cold_low | vbefore=1.8008..1.8028, vlow=1.7822..1.7975, undershoot_mv=3.302..20.586 | loadstep, met on the schematic: 20.586 mV (at most 150) at ss_cold_low |
| loadstep | ff_hot_high | vbefore=1.8014..1.8033, vlow=1.7684..1.7949, undershoot_mv=6.55..34.974 | loadstep, met on the schematic: 34.974 mV (at most 150) at ff_hot_high |
| belowrange | fs_hot_low | vhigh=1.8171..2.1453, vlow=1.5915..2.1453, vmean=1.7102..2.1453, ripple_light_mv=225.55, vin_mean_v=1.7102..2.1453, vout_peak_v=1.8041..1.8599, ripple_mv=0.001..0.008 | belowrange_ripple, met on the schematic: 0.008 mV (at most 20) at fs_hot_low<br>belowrange_ripple_light, missed on the schematic: 225.55 mV (at most 20) at fs_hot_low<br>belowrange_peak, missed on the schematic: 1.85985 V (at least 1.746, at most 1.854) at fs_hot_low |
| belowrange | sf_cold_high | vhigh=2.0861..2.5292, vlow=2.0861..2.5292, vmean=2.0861..2.5292, ripple_light_mv=0.003, vin_mean_v=2.0861..2.5293, vout_peak_v=1.8006..1.9509, ripple_mv=0..0.001 | belowrange_ripple, met on the schematic: 0.001 mV (at most 20) at sf_cold_high<br>belowrange_ripple_light, met on the schematic: 0.003 mV (at most 20) at sf_cold_high<br>belowrange_peak, missed on the schematic: 1.95088 V (at least 1.746, at most 1.854) at sf_cold_high |
| belowrange | ss_cold_low | vhigh=2.1516..2.3265, vlow=1.9144..2.3265, vmean=1.998..2.3265, ripple_light_mv=293.62, vin_mean_v=1.998..2.3265, vout_peak_v=1.2951..1.8068, ripple_mv=0..0.001 | belowrange_ripple, met on the schematic: 0.001 mV (at most 20) at ss_cold_low<br>belowrange_ripple_light, missed on the schematic: 293.622 mV (at most 20) at ss_cold_low<br>belowrange_peak, missed on the schematic: 1.29507 V (at least 1.746, at most 1.854) at ss_cold_low |
| belowrange | ff_hot_high | vhigh=1.9266..2.4682, vlow=1.9239..2.4682, vmean=1.9253..2.4682, ripple_light_mv=2.629, vin_mean_v=1.9253..2.4682, vout_peak_v=1.8023..1.8103, ripple_mv=0..0.011 | belowrange_ripple, met on the schematic: 0.011 mV (at most 20) at ff_hot_high<br>belowrange_ripple_light, met on the schematic: 2.629 mV (at most 20) at ff_hot_high<br>belowrange_peak, met on the schematic: 1.81034 V (at least 1.746, at most 1.854) at ff_hot_high |
