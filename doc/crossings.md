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

Run of 2026-12-23 on commit a9d3670. Every figure is from the schematic cells round the extracted core.

| Bench | Crossing | Figures (schematic) | Rows (schematic) |
|---|---|---|---|
| function | fs_hot_low | vout_shunt=1.8045, vout_ldo=1.8053, vout_v=1.8045..1.8053 | function_typ, met on the schematic: 1.80526 V (at least 1.746, at most 1.854) at fs_hot_low<br>function, met on the schematic: 1.80526 V (at least 1.746, at most 1.854) at fs_hot_low |
| function | sf_cold_high | vout_shunt=1.8004, vout_ldo=1.8008, vout_v=1.8004..1.8008 | function_typ, met on the schematic: 1.80076 V (at least 1.746, at most 1.854) at sf_cold_high<br>function, met on the schematic: 1.80076 V (at least 1.746, at most 1.854) at sf_cold_high |
| function | ss_cold_low | vout_shunt=1.8009, vout_ldo=1.8014, vout_v=1.8009..1.8014 | function_typ, met on the schematic: 1.8014 V (at least 1.746, at most 1.854) at ss_cold_low<br>function, met on the schematic: 1.8014 V (at least 1.746, at most 1.854) at ss_cold_low |
| function | ff_hot_high | vout_shunt=1.8021, vout_ldo=1.8028, vout_v=1.802..1.8028 | function_typ, met on the schematic: 1.80277 V (at least 1.746, at most 1.854) at ff_hot_high<br>function, met on the schematic: 1.80277 V (at least 1.746, at most 1.854) at ff_hot_high |
| ohmic | fs_hot_low | vlevel=2.3402..3.4275, ilevel=0.0024976..0.0039966, rin_ohm=683.5..751.34 | ohmic, met on the schematic: 683.504 ohm (at least 600, at most 1000) at fs_hot_low |
| ohmic | sf_cold_high | vlevel=2.9553..4.2484, ilevel=0.002497..0.0039958, rin_ohm=857.39..864.81 | ohmic, met on the schematic: 864.81 ohm (at least 600, at most 1000) at sf_cold_high |
| ohmic | ss_cold_low | vlevel=2.4662..3.414, ilevel=0.0024975..0.0039966, rin_ohm=611.68..637.37 | ohmic, met on the schematic: 611.685 ohm (at least 600, at most 1000) at ss_cold_low |
| ohmic | ff_hot_high | vlevel=2.9253..4.3551, ilevel=0.0024971..0.0039956, rin_ohm=933.47..970.93 | ohmic, met on the schematic: 970.928 ohm (at least 600, at most 1000) at ff_hot_high |
| startup | fs_hot_low | settle_us=1.765..7.4896, vfinal=1.2046..1.8065, vout_final_v=1.8044..1.8065, vout_late_v=1.8045, vout_final_1v2_v=1.2046, vout_peak_v=1.8176..1.8365, final12=1.2046, overshoot_1v2_pct=1.4213, peakdrop=1.8204, dropout_peak_v=1.8204, vin_peak_v=2.8941..3.0074 | startup_settle, met on the schematic: 7.48956 us (at most 50) at fs_hot_low<br>startup_vin, met on the schematic: 3.00735 V (at most 4.5) at fs_hot_low<br>startup_final, met on the schematic: 1.80648 V (at least 1.746, at most 1.854) at fs_hot_low<br>startup_final_1v2, met on the schematic: 1.20463 V (at least 1.164, at most 1.236) at fs_hot_low<br>startup_peak, met on the schematic: 1.83648 V (at most 1.854) at fs_hot_low<br>startup_overshoot_1v2, met on the schematic: 1.42135 % (at most 3) at fs_hot_low<br>startup_dropout_peak, met on the schematic: 1.82042 V (at most 1.854) at fs_hot_low<br>startup_late_reference, met on the schematic: 1.80447 V (at least 1.746, at most 1.854) at fs_hot_low |
| startup | sf_cold_high | settle_us=6.745..17.065, vfinal=1.2008..1.8013, vout_final_v=1.8004..1.8013, vout_late_v=1.8007, vout_final_1v2_v=1.2007, vout_peak_v=1.8069..1.8109, final12=1.2008, overshoot_1v2_pct=0.89161, peakdrop=1.811, dropout_peak_v=1.811, vin_peak_v=3.4478..3.4796 | startup_settle, met on the schematic: 17.065 us (at most 50) at sf_cold_high<br>startup_vin, met on the schematic: 3.47957 V (at most 4.5) at sf_cold_high<br>startup_final, met on the schematic: 1.80131 V (at least 1.746, at most 1.854) at sf_cold_high<br>startup_final_1v2, met on the schematic: 1.20075 V (at least 1.164, at most 1.236) at sf_cold_high<br>startup_peak, met on the schematic: 1.81089 V (at most 1.854) at sf_cold_high<br>startup_overshoot_1v2, met on the schematic: 0.891611 % (at most 3) at sf_cold_high<br>startup_dropout_peak, met on the schematic: 1.81095 V (at most 1.854) at sf_cold_high<br>startup_late_reference, met on the schematic: 1.80065 V (at least 1.746, at most 1.854) at sf_cold_high |
| startup | ss_cold_low | settle_us=1.115..10.867, vfinal=1.2009..1.8019, vout_final_v=1.8009..1.8018, vout_late_v=1.8009, vout_final_1v2_v=1.2009, vout_peak_v=1.8139..1.8161, final12=1.2009, overshoot_1v2_pct=1.1844, peakdrop=1.8152, dropout_peak_v=1.8152, vin_peak_v=2.8406..2.8581 | startup_settle, met on the schematic: 10.867 us (at most 50) at ss_cold_low<br>startup_vin, met on the schematic: 2.85812 V (at most 4.5) at ss_cold_low<br>startup_final, met on the schematic: 1.80185 V (at least 1.746, at most 1.854) at ss_cold_low<br>startup_final_1v2, met on the schematic: 1.20095 V (at least 1.164, at most 1.236) at ss_cold_low<br>startup_peak, met on the schematic: 1.81611 V (at most 1.854) at ss_cold_low<br>startup_overshoot_1v2, met on the schematic: 1.18435 % (at most 3) at ss_cold_low<br>startup_dropout_peak, met on the schematic: 1.81519 V (at most 1.854) at ss_cold_low<br>startup_late_reference, met on the schematic: 1.80091 V (at least 1.746, at most 1.854) at ss_cold_low |
| startup | ff_hot_high | settle_us=3.725..14.275, vfinal=1.2022..1.8038, vout_final_v=1.802..1.8038, vout_late_v=1.8021, vout_final_1v2_v=1.2022, vout_peak_v=1.808..1.8143, final12=1.2022, overshoot_1v2_pct=1.0018, peakdrop=1.814, dropout_peak_v=1.814, vin_peak_v=3.5545..3.5858 | startup_settle, met on the schematic: 14.275 us (at most 50) at ff_hot_high<br>startup_vin, met on the schematic: 3.5858 V (at most 4.5) at ff_hot_high<br>startup_final, met on the schematic: 1.80382 V (at least 1.746, at most 1.854) at ff_hot_high<br>startup_final_1v2, met on the schematic: 1.20216 V (at least 1.164, at most 1.236) at ff_hot_high<br>startup_peak, met on the schematic: 1.81429 V (at most 1.854) at ff_hot_high<br>startup_overshoot_1v2, met on the schematic: 1.00177 % (at most 3) at ff_hot_high<br>startup_dropout_peak, met on the schematic: 1.814 V (at most 1.854) at ff_hot_high<br>startup_late_reference, met on the schematic: 1.8021 V (at least 1.746, at most 1.854) at ff_hot_high |
| loadstep | fs_hot_low | vbefore=1.8038..1.8061, vlow=1.7875..1.7993, undershoot_mv=4.512..18.618 | loadstep, met on the schematic: 18.618 mV (at most 150) at fs_hot_low |
| loadstep | sf_cold_high | vbefore=1.8006..1.8011, vlow=1.7632..1.7954, undershoot_mv=5.471..37.949 | loadstep, met on the schematic: 37.949 mV (at most 150) at sf_cold_high |
| loadstep | ss_cold_low | vbefore=1.8008..1.8017, vlow=1.7809..1.7974, undershoot_mv=3.442..20.832 | loadstep, met on the schematic: 20.832 mV (at most 150) at ss_cold_low |
| loadstep | ff_hot_high | vbefore=1.8022..1.8035, vlow=1.7679..1.7956, undershoot_mv=6.834..35.585 | loadstep, met on the schematic: 35.585 mV (at most 150) at ff_hot_high |
| belowrange | fs_hot_low | vhigh=1.8074..2.1486, vlow=1.5607..2.1486, vmean=1.6924..2.1486, ripple_light_mv=246.65, vin_mean_v=1.6924..2.1486, vout_peak_v=1.8077..1.8572, ripple_mv=0.001..0.008 | belowrange_ripple, met on the schematic: 0.008 mV (at most 20) at fs_hot_low<br>belowrange_ripple_light, missed on the schematic: 246.651 mV (at most 20) at fs_hot_low<br>belowrange_peak, missed on the schematic: 1.85718 V (at least 1.746, at most 1.854) at fs_hot_low |
| belowrange | sf_cold_high | vhigh=2.0864..2.5292, vlow=2.0864..2.5292, vmean=2.0864..2.5292, ripple_light_mv=0.003, vin_mean_v=2.0863..2.5292, vout_peak_v=1.801..1.9299, ripple_mv=0..0.001 | belowrange_ripple, met on the schematic: 0.001 mV (at most 20) at sf_cold_high<br>belowrange_ripple_light, met on the schematic: 0.003 mV (at most 20) at sf_cold_high<br>belowrange_peak, missed on the schematic: 1.92986 V (at least 1.746, at most 1.854) at sf_cold_high |
| belowrange | ss_cold_low | vhigh=2.1516..2.3265, vlow=1.9155..2.3265, vmean=1.9966..2.3265, ripple_light_mv=290.51, vin_mean_v=1.9966..2.3265, vout_peak_v=1.2982..1.8099, ripple_mv=0..0.001 | belowrange_ripple, met on the schematic: 0.001 mV (at most 20) at ss_cold_low<br>belowrange_ripple_light, missed on the schematic: 290.506 mV (at most 20) at ss_cold_low<br>belowrange_peak, missed on the schematic: 1.29817 V (at least 1.746, at most 1.854) at ss_cold_low |
| belowrange | ff_hot_high | vhigh=1.9278..2.4682, vlow=1.9251..2.4682, vmean=1.9265..2.4682, ripple_light_mv=2.685, vin_mean_v=1.9265..2.4682, vout_peak_v=1.8031..1.8127, ripple_mv=0..0.012 | belowrange_ripple, met on the schematic: 0.012 mV (at most 20) at ff_hot_high<br>belowrange_ripple_light, met on the schematic: 2.685 mV (at most 20) at ff_hot_high<br>belowrange_peak, met on the schematic: 1.81266 V (at least 1.746, at most 1.854) at ff_hot_high |
