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

Run of 2026-12-22 on commit a1c32af. Every figure is from the schematic cells round the extracted core.

| Bench | Crossing | Figures (schematic) | Rows (schematic) |
|---|---|---|---|
| function | fs_hot_low | vout_shunt=1.8014, vout_ldo=1.802, vout_v=1.8014..1.802 | function_typ, met on the schematic: 1.80198 V (at least 1.746, at most 1.854) at fs_hot_low<br>function, met on the schematic: 1.80198 V (at least 1.746, at most 1.854) at fs_hot_low |
| function | sf_cold_high | vout_shunt=1.7997, vout_ldo=1.8002, vout_v=1.7997..1.8002 | function_typ, met on the schematic: 1.7997 V (at least 1.746, at most 1.854) at sf_cold_high<br>function, met on the schematic: 1.7997 V (at least 1.746, at most 1.854) at sf_cold_high |
| function | ss_cold_low | vout_shunt=1.8001, vout_ldo=1.8008, vout_v=1.8001..1.8008 | function_typ, met on the schematic: 1.80078 V (at least 1.746, at most 1.854) at ss_cold_low<br>function, met on the schematic: 1.80078 V (at least 1.746, at most 1.854) at ss_cold_low |
| function | ff_hot_high | vout_shunt=1.8003, vout_ldo=1.801, vout_v=1.8003..1.801 | function_typ, met on the schematic: 1.80099 V (at least 1.746, at most 1.854) at ff_hot_high<br>function, met on the schematic: 1.80099 V (at least 1.746, at most 1.854) at ff_hot_high |
| ohmic | fs_hot_low | vlevel=2.3734..3.4518, ilevel=0.0024976..0.0039966, rin_ohm=690.98..736.57 | ohmic, met on the schematic: 690.982 ohm (at least 600, at most 1000) at fs_hot_low |
| ohmic | sf_cold_high | vlevel=2.9675..4.2619, ilevel=0.002497..0.0039957, rin_ohm=860.04..864.88 | ohmic, met on the schematic: 864.883 ohm (at least 600, at most 1000) at sf_cold_high |
| ohmic | ss_cold_low | vlevel=2.4863..3.427, ilevel=0.0024975..0.0039966, rin_ohm=595.44..635.52 | ohmic, missed on the schematic: 595.439 ohm (at least 600, at most 1000) at ss_cold_low |
| ohmic | ff_hot_high | vlevel=2.9502..4.3806, ilevel=0.002497..0.0039956, rin_ohm=943.5..963.43 | ohmic, met on the schematic: 963.429 ohm (at least 600, at most 1000) at ff_hot_high |
| startup | fs_hot_low | settle_us=1.115..4.0995, vfinal=1.2015..1.803, vout_final_v=1.8014..1.803, vout_late_v=1.8014, vout_final_1v2_v=1.2015, vout_peak_v=1.803..1.8307, final12=1.2015, overshoot_1v2_pct=1.1481, peakdrop=1.9012, dropout_peak_v=1.9012, vin_peak_v=2.8527..2.9872 | startup_settle, met on the schematic: 4.09947 us (at most 50) at fs_hot_low<br>startup_vin, met on the schematic: 2.98724 V (at most 4.5) at fs_hot_low<br>startup_final, met on the schematic: 1.80297 V (at least 1.746, at most 1.854) at fs_hot_low<br>startup_final_1v2, met on the schematic: 1.20153 V (at least 1.164, at most 1.236) at fs_hot_low<br>startup_peak, met on the schematic: 1.83072 V (at most 1.854) at fs_hot_low<br>startup_overshoot_1v2, met on the schematic: 1.14807 % (at most 3) at fs_hot_low<br>startup_dropout_peak, missed on the schematic: 1.90118 V (at most 1.854) at fs_hot_low<br>startup_late_reference, met on the schematic: 1.80142 V (at least 1.746, at most 1.854) at fs_hot_low |
| startup | sf_cold_high | settle_us=2.2443..9.5467, vfinal=1.2..1.801, vout_final_v=1.7997..1.801, vout_late_v=1.7998, vout_final_1v2_v=1.2, vout_peak_v=1.801..1.8168, final12=1.2, overshoot_1v2_pct=1.4781, peakdrop=1.8064, dropout_peak_v=1.8064, vin_peak_v=3.4803..3.8915 | startup_settle, met on the schematic: 9.54666 us (at most 50) at sf_cold_high<br>startup_vin, met on the schematic: 3.89152 V (at most 4.5) at sf_cold_high<br>startup_final, met on the schematic: 1.801 V (at least 1.746, at most 1.854) at sf_cold_high<br>startup_final_1v2, met on the schematic: 1.19995 V (at least 1.164, at most 1.236) at sf_cold_high<br>startup_peak, met on the schematic: 1.81683 V (at most 1.854) at sf_cold_high<br>startup_overshoot_1v2, met on the schematic: 1.47812 % (at most 3) at sf_cold_high<br>startup_dropout_peak, met on the schematic: 1.80644 V (at most 1.854) at sf_cold_high<br>startup_late_reference, met on the schematic: 1.79985 V (at least 1.746, at most 1.854) at sf_cold_high |
| startup | ss_cold_low | settle_us=1.135..6.2537, vfinal=1.2002..1.8017, vout_final_v=1.8001..1.8017, vout_late_v=1.8001, vout_final_1v2_v=1.2002, vout_peak_v=1.8017..1.8231, final12=1.2002, overshoot_1v2_pct=1.701, peakdrop=1.8044, dropout_peak_v=1.8044, vin_peak_v=2.8628..2.9122 | startup_settle, met on the schematic: 6.25374 us (at most 50) at ss_cold_low<br>startup_vin, met on the schematic: 2.91221 V (at most 4.5) at ss_cold_low<br>startup_final, met on the schematic: 1.80171 V (at least 1.746, at most 1.854) at ss_cold_low<br>startup_final_1v2, met on the schematic: 1.20017 V (at least 1.164, at most 1.236) at ss_cold_low<br>startup_peak, met on the schematic: 1.82308 V (at most 1.854) at ss_cold_low<br>startup_overshoot_1v2, met on the schematic: 1.70099 % (at most 3) at ss_cold_low<br>startup_dropout_peak, met on the schematic: 1.80444 V (at most 1.854) at ss_cold_low<br>startup_late_reference, met on the schematic: 1.80009 V (at least 1.746, at most 1.854) at ss_cold_low |
| startup | ff_hot_high | settle_us=1.235..7.4735, vfinal=1.2004..1.8021, vout_final_v=1.8003..1.8021, vout_late_v=1.8003, vout_final_1v2_v=1.2004, vout_peak_v=1.8021..1.8263, final12=1.2004, overshoot_1v2_pct=1.8107, peakdrop=2.0357, dropout_peak_v=2.0357, vin_peak_v=3.5522..3.618 | startup_settle, met on the schematic: 7.47349 us (at most 50) at ff_hot_high<br>startup_vin, met on the schematic: 3.61804 V (at most 4.5) at ff_hot_high<br>startup_final, met on the schematic: 1.80208 V (at least 1.746, at most 1.854) at ff_hot_high<br>startup_final_1v2, met on the schematic: 1.20038 V (at least 1.164, at most 1.236) at ff_hot_high<br>startup_peak, met on the schematic: 1.82633 V (at most 1.854) at ff_hot_high<br>startup_overshoot_1v2, met on the schematic: 1.81069 % (at most 3) at ff_hot_high<br>startup_dropout_peak, missed on the schematic: 2.03573 V (at most 1.854) at ff_hot_high<br>startup_late_reference, met on the schematic: 1.80032 V (at least 1.746, at most 1.854) at ff_hot_high |
| loadstep | fs_hot_low | vbefore=1.801..1.8027, vlow=1.7848..1.7943, undershoot_mv=6.653..17.931 | loadstep, met on the schematic: 17.931 mV (at most 150) at fs_hot_low |
| loadstep | sf_cold_high | vbefore=1.7998..1.8007, vlow=1.7636..1.7885, undershoot_mv=11.354..37.177 | loadstep, met on the schematic: 37.177 mV (at most 150) at sf_cold_high |
| loadstep | ss_cold_low | vbefore=1.7999..1.8015, vlow=1.7813..1.7949, undershoot_mv=4.98..20.145 | loadstep, met on the schematic: 20.145 mV (at most 150) at ss_cold_low |
| loadstep | ff_hot_high | vbefore=1.8..1.8018, vlow=1.7667..1.7867, undershoot_mv=13.297..35.026 | loadstep, met on the schematic: 35.026 mV (at most 150) at ff_hot_high |
| belowrange | fs_hot_low | vhigh=1.9546..2.151, vlow=1.7414..2.151, vmean=1.8723..2.151, ripple_light_mv=213.15, vin_mean_v=1.8723..2.151, ripple_mv=0 | belowrange_ripple, met on the schematic: 0 mV (at most 20) at fs_hot_low<br>belowrange_ripple_light, missed on the schematic: 213.151 mV (at most 20) at fs_hot_low |
| belowrange | sf_cold_high | vhigh=2.2041..2.5422, vlow=2.1117..2.5422, vmean=2.1982..2.5422, ripple_light_mv=170.13, vin_mean_v=2.1982..2.5422, ripple_mv=0 | belowrange_ripple, met on the schematic: 0 mV (at most 20) at sf_cold_high<br>belowrange_ripple_light, missed on the schematic: 170.131 mV (at most 20) at sf_cold_high |
| belowrange | ss_cold_low | vhigh=2.1793..2.3572, vlow=2.0973..2.3572, vmean=2.1666..2.3572, ripple_light_mv=141.52, vin_mean_v=2.1666..2.3572, ripple_mv=0 | belowrange_ripple, met on the schematic: 0 mV (at most 20) at ss_cold_low<br>belowrange_ripple_light, missed on the schematic: 141.521 mV (at most 20) at ss_cold_low |
| belowrange | ff_hot_high | vhigh=2.0267..2.488, vlow=1.7599..2.488, vmean=1.9164..2.488, ripple_light_mv=266.8, vin_mean_v=1.9164..2.488, ripple_mv=0 | belowrange_ripple, met on the schematic: 0 mV (at most 20) at ff_hot_high<br>belowrange_ripple_light, missed on the schematic: 266.795 mV (at most 20) at ff_hot_high |
