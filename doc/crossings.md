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

Run of 2026-12-23 on commit 8c55ba5. Every figure is from the schematic cells round the extracted core.

| Bench | Crossing | Figures (schematic) | Rows (schematic) |
|---|---|---|---|
| function | fs_hot_low | vout_shunt=1.8014, vout_ldo=1.802, vout_v=1.8014..1.8019 | function_typ, met on the schematic: 1.80195 V (at least 1.746, at most 1.854) at fs_hot_low<br>function, met on the schematic: 1.80195 V (at least 1.746, at most 1.854) at fs_hot_low |
| function | sf_cold_high | vout_shunt=1.7997, vout_ldo=1.8001, vout_v=1.7997..1.8001 | function_typ, met on the schematic: 1.79966 V (at least 1.746, at most 1.854) at sf_cold_high<br>function, met on the schematic: 1.79966 V (at least 1.746, at most 1.854) at sf_cold_high |
| function | ss_cold_low | vout_shunt=1.8001, vout_ldo=1.8008, vout_v=1.8001..1.8008 | function_typ, met on the schematic: 1.80076 V (at least 1.746, at most 1.854) at ss_cold_low<br>function, met on the schematic: 1.80076 V (at least 1.746, at most 1.854) at ss_cold_low |
| function | ff_hot_high | vout_shunt=1.8003, vout_ldo=1.8009, vout_v=1.8003..1.8009 | function_typ, met on the schematic: 1.80094 V (at least 1.746, at most 1.854) at ff_hot_high<br>function, met on the schematic: 1.80094 V (at least 1.746, at most 1.854) at ff_hot_high |
| ohmic | fs_hot_low | vlevel=2.3718..3.45, ilevel=0.0024976..0.0039966, rin_ohm=690.99..736.65 | ohmic, met on the schematic: 690.989 ohm (at least 600, at most 1000) at fs_hot_low |
| ohmic | sf_cold_high | vlevel=2.9661..4.2584, ilevel=0.002497..0.0039957, rin_ohm=857.8..864.44 | ohmic, met on the schematic: 864.441 ohm (at least 600, at most 1000) at sf_cold_high |
| ohmic | ss_cold_low | vlevel=2.4778..3.425, ilevel=0.0024975..0.0039966, rin_ohm=616.23..636.81 | ohmic, met on the schematic: 616.228 ohm (at least 600, at most 1000) at ss_cold_low |
| ohmic | ff_hot_high | vlevel=2.948..4.3778, ilevel=0.002497..0.0039956, rin_ohm=942.65..964.63 | ohmic, met on the schematic: 964.626 ohm (at least 600, at most 1000) at ff_hot_high |
| startup | fs_hot_low | settle_us=1.115..7.4954, vfinal=1.2015..1.803, vout_final_v=1.8014..1.803, vout_late_v=1.8014, vout_final_1v2_v=1.2015, vout_peak_v=1.8014..1.8307, final12=1.2015, overshoot_1v2_pct=0.084229, peakdrop=1.8014, dropout_peak_v=1.8014, vin_peak_v=2.8986..2.9243 | startup_settle, met on the schematic: 7.49535 us (at most 50) at fs_hot_low<br>startup_vin, met on the schematic: 2.9243 V (at most 4.5) at fs_hot_low<br>startup_final, met on the schematic: 1.80296 V (at least 1.746, at most 1.854) at fs_hot_low<br>startup_final_1v2, met on the schematic: 1.20151 V (at least 1.164, at most 1.236) at fs_hot_low<br>startup_peak, met on the schematic: 1.83071 V (at most 1.854) at fs_hot_low<br>startup_overshoot_1v2, met on the schematic: 0.084229 % (at most 3) at fs_hot_low<br>startup_dropout_peak, met on the schematic: 1.80138 V (at most 1.854) at fs_hot_low<br>startup_late_reference, met on the schematic: 1.8014 V (at least 1.746, at most 1.854) at fs_hot_low |
| startup | sf_cold_high | settle_us=6.785..17.065, vfinal=1.1999..1.801, vout_final_v=1.7996..1.801, vout_late_v=1.7998, vout_final_1v2_v=1.1999, vout_peak_v=1.7996..1.801, final12=1.1999, overshoot_1v2_pct=0.9491, peakdrop=1.7998, dropout_peak_v=1.7998, vin_peak_v=3.4564..3.4852 | startup_settle, met on the schematic: 17.065 us (at most 50) at sf_cold_high<br>startup_vin, met on the schematic: 3.48519 V (at most 4.5) at sf_cold_high<br>startup_final, met on the schematic: 1.80098 V (at least 1.746, at most 1.854) at sf_cold_high<br>startup_final_1v2, met on the schematic: 1.19994 V (at least 1.164, at most 1.236) at sf_cold_high<br>startup_peak, met on the schematic: 1.80098 V (at most 1.854) at sf_cold_high<br>startup_overshoot_1v2, met on the schematic: 0.949101 % (at most 3) at sf_cold_high<br>startup_dropout_peak, met on the schematic: 1.7998 V (at most 1.854) at sf_cold_high<br>startup_late_reference, met on the schematic: 1.79984 V (at least 1.746, at most 1.854) at sf_cold_high |
| startup | ss_cold_low | settle_us=1.135..10.725, vfinal=1.2002..1.8017, vout_final_v=1.8001..1.8017, vout_late_v=1.8001, vout_final_1v2_v=1.2002, vout_peak_v=1.8001..1.8225, final12=1.2002, overshoot_1v2_pct=0.2568, peakdrop=1.8002, dropout_peak_v=1.8002, vin_peak_v=2.8438..2.8635 | startup_settle, met on the schematic: 10.7246 us (at most 50) at ss_cold_low<br>startup_vin, met on the schematic: 2.86352 V (at most 4.5) at ss_cold_low<br>startup_final, met on the schematic: 1.8017 V (at least 1.746, at most 1.854) at ss_cold_low<br>startup_final_1v2, met on the schematic: 1.20016 V (at least 1.164, at most 1.236) at ss_cold_low<br>startup_peak, met on the schematic: 1.82252 V (at most 1.854) at ss_cold_low<br>startup_overshoot_1v2, met on the schematic: 0.256799 % (at most 3) at ss_cold_low<br>startup_dropout_peak, met on the schematic: 1.80018 V (at most 1.854) at ss_cold_low<br>startup_late_reference, met on the schematic: 1.80007 V (at least 1.746, at most 1.854) at ss_cold_low |
| startup | ff_hot_high | settle_us=3.735..14.335, vfinal=1.2004..1.8021, vout_final_v=1.8002..1.8021, vout_late_v=1.8003, vout_final_1v2_v=1.2004, vout_peak_v=1.8003..1.8021, final12=1.2004, overshoot_1v2_pct=0.012082, peakdrop=1.8003, dropout_peak_v=1.8003, vin_peak_v=3.5635..3.5884 | startup_settle, met on the schematic: 14.335 us (at most 50) at ff_hot_high<br>startup_vin, met on the schematic: 3.58841 V (at most 4.5) at ff_hot_high<br>startup_final, met on the schematic: 1.80206 V (at least 1.746, at most 1.854) at ff_hot_high<br>startup_final_1v2, met on the schematic: 1.20036 V (at least 1.164, at most 1.236) at ff_hot_high<br>startup_peak, met on the schematic: 1.80206 V (at most 1.854) at ff_hot_high<br>startup_overshoot_1v2, met on the schematic: 0.0120825 % (at most 3) at ff_hot_high<br>startup_dropout_peak, met on the schematic: 1.80027 V (at most 1.854) at ff_hot_high<br>startup_late_reference, met on the schematic: 1.8003 V (at least 1.746, at most 1.854) at ff_hot_high |
| loadstep | fs_hot_low | vbefore=1.801..1.8027, vlow=1.7848..1.7946, undershoot_mv=6.411..17.941 | loadstep, met on the schematic: 17.941 mV (at most 150) at fs_hot_low |
| loadstep | sf_cold_high | vbefore=1.7998..1.8007, vlow=1.7635..1.789, undershoot_mv=10.778..37.188 | loadstep, met on the schematic: 37.188 mV (at most 150) at sf_cold_high |
| loadstep | ss_cold_low | vbefore=1.7999..1.8014, vlow=1.7813..1.7951, undershoot_mv=4.765..20.153 | loadstep, met on the schematic: 20.153 mV (at most 150) at ss_cold_low |
| loadstep | ff_hot_high | vbefore=1.8..1.8017, vlow=1.7667..1.7874, undershoot_mv=12.623..35.041 | loadstep, met on the schematic: 35.041 mV (at most 150) at ff_hot_high |
| belowrange | fs_hot_low | vhigh=1.9219..2.1491, vlow=1.1217..2.1491, vmean=1.6163..2.1491, ripple_light_mv=800.16, vin_mean_v=1.6163..2.1491, vout_peak_v=1.802..1.8696, ripple_mv=0.002..0.008 | belowrange_ripple, met on the schematic: 0.008 mV (at most 20) at fs_hot_low<br>belowrange_ripple_light, missed on the schematic: 800.158 mV (at most 20) at fs_hot_low<br>belowrange_peak, missed on the schematic: 1.86956 V (at least 1.746, at most 1.854) at fs_hot_low |
| belowrange | sf_cold_high | vhigh=2.0785..2.5389, vlow=2.0785..2.5389, vmean=2.0785..2.5389, ripple_light_mv=0.006, vin_mean_v=2.0785..2.5389, vout_peak_v=1.6809..1.8001, ripple_mv=0..0.001 | belowrange_ripple, met on the schematic: 0.001 mV (at most 20) at sf_cold_high<br>belowrange_ripple_light, met on the schematic: 0.006 mV (at most 20) at sf_cold_high<br>belowrange_peak, missed on the schematic: 1.68087 V (at least 1.746, at most 1.854) at sf_cold_high |
| belowrange | ss_cold_low | vhigh=2.1233..2.3292, vlow=1.9223..2.3292, vmean=2.0026..2.3292, ripple_light_mv=201.06, vin_mean_v=2.0026..2.3292, vout_peak_v=1.3211..1.8007, ripple_mv=0..0.001 | belowrange_ripple, met on the schematic: 0.001 mV (at most 20) at ss_cold_low<br>belowrange_ripple_light, missed on the schematic: 201.065 mV (at most 20) at ss_cold_low<br>belowrange_peak, missed on the schematic: 1.32106 V (at least 1.746, at most 1.854) at ss_cold_low |
| belowrange | ff_hot_high | vhigh=1.9302..2.4868, vlow=1.9301..2.4868, vmean=1.9301..2.4868, ripple_light_mv=0.117, vin_mean_v=1.9301..2.4868, vout_peak_v=1.8007..1.8023, ripple_mv=0.001..0.013 | belowrange_ripple, met on the schematic: 0.013 mV (at most 20) at ff_hot_high<br>belowrange_ripple_light, met on the schematic: 0.117 mV (at most 20) at ff_hot_high<br>belowrange_peak, met on the schematic: 1.80226 V (at least 1.746, at most 1.854) at ff_hot_high |
