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

Run of 2026-12-22 on commit bea79d8 with uncommitted changes. Every figure is from the schematic.

| Bench | Crossing | Figures (schematic) | Rows (schematic) |
|---|---|---|---|
| function | fs_hot_low | vout_shunt=1.8014, vout_ldo=1.802, vout_v=1.8014..1.802 | function_typ, met on the schematic: 1.80204 V (at least 1.746, at most 1.854) at fs_hot_low<br>function, met on the schematic: 1.80204 V (at least 1.746, at most 1.854) at fs_hot_low |
| function | sf_cold_high | vout_shunt=1.7997, vout_ldo=1.8002, vout_v=1.7997..1.8002 | function_typ, met on the schematic: 1.7997 V (at least 1.746, at most 1.854) at sf_cold_high<br>function, met on the schematic: 1.7997 V (at least 1.746, at most 1.854) at sf_cold_high |
| function | ss_cold_low | vout_shunt=1.8001, vout_ldo=1.8008, vout_v=1.8001..1.8009 | function_typ, met on the schematic: 1.80085 V (at least 1.746, at most 1.854) at ss_cold_low<br>function, met on the schematic: 1.80085 V (at least 1.746, at most 1.854) at ss_cold_low |
| function | ff_hot_high | vout_shunt=1.8003, vout_ldo=1.801, vout_v=1.8003..1.801 | function_typ, met on the schematic: 1.80102 V (at least 1.746, at most 1.854) at ff_hot_high<br>function, met on the schematic: 1.80102 V (at least 1.746, at most 1.854) at ff_hot_high |
| ohmic | fs_hot_low | vlevel=2.3421..3.4197, ilevel=0.0024976..0.0039966, rin_ohm=680.02..721.06 | ohmic, met on the schematic: 680.022 ohm (at least 600, at most 1000) at fs_hot_low |
| ohmic | sf_cold_high | vlevel=2.9271..4.2021, ilevel=0.0024971..0.0039958, rin_ohm=844.69..851.55 | ohmic, met on the schematic: 851.554 ohm (at least 600, at most 1000) at sf_cold_high |
| ohmic | ss_cold_low | vlevel=2.4641..3.401, ilevel=0.0024975..0.0039966, rin_ohm=574.21..634.61 | ohmic, missed on the schematic: 574.212 ohm (at least 600, at most 1000) at ss_cold_low |
| ohmic | ff_hot_high | vlevel=2.9056..4.3291, ilevel=0.0024971..0.0039957, rin_ohm=930.06..957.86 | ohmic, met on the schematic: 957.86 ohm (at least 600, at most 1000) at ff_hot_high |
| startup | fs_hot_low | settle_us=1.115..3.7139, vfinal=1.2015..1.803, vout_final_v=1.8014..1.803, vout_late_v=1.8014, vout_final_1v2_v=1.2015, vout_peak_v=1.8031..1.829, final12=1.2015, overshoot_1v2_pct=13.23, peakdrop=1.9749, dropout_peak_v=1.9749, vin_peak_v=2.9543..3.4177 | startup_settle, met on the schematic: 3.71391 us (at most 50) at fs_hot_low<br>startup_vin, met on the schematic: 3.41773 V (at most 4.5) at fs_hot_low<br>startup_final, met on the schematic: 1.80302 V (at least 1.746, at most 1.854) at fs_hot_low<br>startup_final_1v2, met on the schematic: 1.20151 V (at least 1.164, at most 1.236) at fs_hot_low<br>startup_peak, met on the schematic: 1.82898 V (at most 1.854) at fs_hot_low<br>startup_overshoot_1v2, missed on the schematic: 13.2299 % (at most 3) at fs_hot_low<br>startup_dropout_peak, missed on the schematic: 1.97488 V (at most 1.854) at fs_hot_low<br>startup_late_reference, met on the schematic: 1.80141 V (at least 1.746, at most 1.854) at fs_hot_low |
| startup | sf_cold_high | settle_us=1.445..9.6036, vfinal=1.2..1.801, vout_final_v=1.7997..1.801, vout_late_v=1.7999, vout_final_1v2_v=1.2, vout_peak_v=1.801..1.817, final12=1.2, overshoot_1v2_pct=7.1015, peakdrop=1.8114, dropout_peak_v=1.8114, vin_peak_v=3.6893..4.1672 | startup_settle, met on the schematic: 9.60359 us (at most 50) at sf_cold_high<br>startup_vin, met on the schematic: 4.16724 V (at most 4.5) at sf_cold_high<br>startup_final, met on the schematic: 1.80103 V (at least 1.746, at most 1.854) at sf_cold_high<br>startup_final_1v2, met on the schematic: 1.19999 V (at least 1.164, at most 1.236) at sf_cold_high<br>startup_peak, met on the schematic: 1.81695 V (at most 1.854) at sf_cold_high<br>startup_overshoot_1v2, missed on the schematic: 7.10155 % (at most 3) at sf_cold_high<br>startup_dropout_peak, met on the schematic: 1.81141 V (at most 1.854) at sf_cold_high<br>startup_late_reference, met on the schematic: 1.79989 V (at least 1.746, at most 1.854) at sf_cold_high |
| startup | ss_cold_low | settle_us=1.125..5.2551, vfinal=1.2002..1.8018, vout_final_v=1.8001..1.8018, vout_late_v=1.8001, vout_final_1v2_v=1.2002, vout_peak_v=1.8018..1.8213, final12=1.2002, overshoot_1v2_pct=1.5632, peakdrop=1.8039, dropout_peak_v=1.8039, vin_peak_v=3.2155..3.6105 | startup_settle, met on the schematic: 5.25508 us (at most 50) at ss_cold_low<br>startup_vin, met on the schematic: 3.61049 V (at most 4.5) at ss_cold_low<br>startup_final, met on the schematic: 1.80178 V (at least 1.746, at most 1.854) at ss_cold_low<br>startup_final_1v2, met on the schematic: 1.20015 V (at least 1.164, at most 1.236) at ss_cold_low<br>startup_peak, met on the schematic: 1.82126 V (at most 1.854) at ss_cold_low<br>startup_overshoot_1v2, met on the schematic: 1.56319 % (at most 3) at ss_cold_low<br>startup_dropout_peak, met on the schematic: 1.80388 V (at most 1.854) at ss_cold_low<br>startup_late_reference, met on the schematic: 1.80009 V (at least 1.746, at most 1.854) at ss_cold_low |
| startup | ff_hot_high | settle_us=1.235..6.3827, vfinal=1.2003..1.8021, vout_final_v=1.8003..1.8021, vout_late_v=1.8003, vout_final_1v2_v=1.2004, vout_peak_v=1.8022..1.8246, final12=1.2003, overshoot_1v2_pct=11.129, peakdrop=2.8549, dropout_peak_v=2.8549, vin_peak_v=3.5288..4.1052 | startup_settle, met on the schematic: 6.38268 us (at most 50) at ff_hot_high<br>startup_vin, met on the schematic: 4.10518 V (at most 4.5) at ff_hot_high<br>startup_final, met on the schematic: 1.80211 V (at least 1.746, at most 1.854) at ff_hot_high<br>startup_final_1v2, met on the schematic: 1.20035 V (at least 1.164, at most 1.236) at ff_hot_high<br>startup_peak, met on the schematic: 1.82458 V (at most 1.854) at ff_hot_high<br>startup_overshoot_1v2, missed on the schematic: 11.1294 % (at most 3) at ff_hot_high<br>startup_dropout_peak, missed on the schematic: 2.85493 V (at most 1.854) at ff_hot_high<br>startup_late_reference, met on the schematic: 1.80029 V (at least 1.746, at most 1.854) at ff_hot_high |
| loadstep | fs_hot_low | vbefore=1.801..1.8028, vlow=1.7856..1.7945, undershoot_mv=6.468..17.161 | loadstep, met on the schematic: 17.161 mV (at most 150) at fs_hot_low |
| loadstep | sf_cold_high | vbefore=1.7999..1.8008, vlow=1.7657..1.7887, undershoot_mv=11.255..35.124 | loadstep, met on the schematic: 35.124 mV (at most 150) at sf_cold_high |
| loadstep | ss_cold_low | vbefore=1.7997..1.8015, vlow=1.7826..1.7946, undershoot_mv=5.131..18.907 | loadstep, met on the schematic: 18.907 mV (at most 150) at ss_cold_low |
| loadstep | ff_hot_high | vbefore=1.8..1.8018, vlow=1.7681..1.7865, undershoot_mv=13.538..33.727 | loadstep, met on the schematic: 33.727 mV (at most 150) at ff_hot_high |
| belowrange | fs_hot_low | vhigh=1.9438..2.1452, vlow=1.0344..2.1452, vmean=1.4423..2.1452, ripple_light_mv=909.38, vin_mean_v=1.4423..2.1452, ripple_mv=0..0.001 | belowrange_ripple, met on the schematic: 0.001 mV (at most 20) at fs_hot_low<br>belowrange_ripple_light, missed on the schematic: 909.38 mV (at most 20) at fs_hot_low |
| belowrange | sf_cold_high | vhigh=2.2008..2.5142, vlow=1.6441..2.5142, vmean=1.9378..2.5142, ripple_light_mv=608.02, vin_mean_v=1.9378..2.5142, ripple_mv=0 | belowrange_ripple, met on the schematic: 0 mV (at most 20) at sf_cold_high<br>belowrange_ripple_light, missed on the schematic: 608.016 mV (at most 20) at sf_cold_high |
| belowrange | ss_cold_low | vhigh=2.1421..2.3518, vlow=1.8908..2.3518, vmean=2.0146..2.3518, ripple_light_mv=251.31, vin_mean_v=2.0146..2.3518, ripple_mv=0 | belowrange_ripple, met on the schematic: 0 mV (at most 20) at ss_cold_low<br>belowrange_ripple_light, missed on the schematic: 251.31 mV (at most 20) at ss_cold_low |
| belowrange | ff_hot_high | vhigh=2.0545..2.4633, vlow=0.79585..2.4633, vmean=1.2902..2.4633, ripple_light_mv=1258.6, vin_mean_v=1.2902..2.4633, ripple_mv=0..0.001 | belowrange_ripple, met on the schematic: 0.001 mV (at most 20) at ff_hot_high<br>belowrange_ripple_light, missed on the schematic: 1258.63 mV (at most 20) at ff_hot_high |
