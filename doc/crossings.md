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

Run of 2026-12-22 on commit eff0fe5. Every figure is from the schematic.

| Bench | Crossing | Figures (schematic) | Rows (schematic) |
|---|---|---|---|
| function | fs_hot_low | vout_shunt=1.8014, vout_ldo=1.802, vout_v=1.8014..1.802 | function_typ, met on the schematic: 1.80199 V (at least 1.746, at most 1.854) at fs_hot_low<br>function, met on the schematic: 1.80199 V (at least 1.746, at most 1.854) at fs_hot_low |
| function | sf_cold_high | vout_shunt=1.7997, vout_ldo=1.8002, vout_v=1.7997..1.8002 | function_typ, met on the schematic: 1.79969 V (at least 1.746, at most 1.854) at sf_cold_high<br>function, met on the schematic: 1.79969 V (at least 1.746, at most 1.854) at sf_cold_high |
| function | ss_cold_low | vout_shunt=1.8001, vout_ldo=1.8008, vout_v=1.8001..1.8008 | function_typ, met on the schematic: 1.80078 V (at least 1.746, at most 1.854) at ss_cold_low<br>function, met on the schematic: 1.80078 V (at least 1.746, at most 1.854) at ss_cold_low |
| function | ff_hot_high | vout_shunt=1.8003, vout_ldo=1.801, vout_v=1.8003..1.801 | function_typ, met on the schematic: 1.801 V (at least 1.746, at most 1.854) at ff_hot_high<br>function, met on the schematic: 1.801 V (at least 1.746, at most 1.854) at ff_hot_high |
| ohmic | fs_hot_low | vlevel=2.3247..3.4005, ilevel=0.0024976..0.0039966, rin_ohm=674.15..727.43 | ohmic, met on the schematic: 674.152 ohm (at least 600, at most 1000) at fs_hot_low |
| ohmic | sf_cold_high | vlevel=2.9222..4.1924, ilevel=0.0024971..0.0039958, rin_ohm=842.04..848.91 | ohmic, met on the schematic: 848.915 ohm (at least 600, at most 1000) at sf_cold_high |
| ohmic | ss_cold_low | vlevel=2.4592..3.3778, ilevel=0.0024975..0.0039966, rin_ohm=562.56..622.95 | ohmic, missed on the schematic: 562.557 ohm (at least 600, at most 1000) at ss_cold_low |
| ohmic | ff_hot_high | vlevel=2.8946..4.3124, ilevel=0.0024971..0.0039957, rin_ohm=926.84..956.47 | ohmic, met on the schematic: 956.466 ohm (at least 600, at most 1000) at ff_hot_high |
| startup | fs_hot_low | settle_us=1.115..4.1041, vfinal=1.2015..1.803, vout_final_v=1.8014..1.803, vout_late_v=1.8014, vout_final_1v2_v=1.2015, vout_peak_v=1.803..1.8286, final12=1.2015, overshoot_1v2_pct=0.99907, peakdrop=2.0996, dropout_peak_v=2.0997, vin_peak_v=2.8441..3.0335 | startup_settle, met on the schematic: 4.10406 us (at most 50) at fs_hot_low<br>startup_vin, met on the schematic: 3.03353 V (at most 4.5) at fs_hot_low<br>startup_final, met on the schematic: 1.80298 V (at least 1.746, at most 1.854) at fs_hot_low<br>startup_final_1v2, met on the schematic: 1.20152 V (at least 1.164, at most 1.236) at fs_hot_low<br>startup_peak, met on the schematic: 1.82856 V (at most 1.854) at fs_hot_low<br>startup_overshoot_1v2, met on the schematic: 0.999073 % (at most 3) at fs_hot_low<br>startup_dropout_peak, missed on the schematic: 2.09965 V (at most 1.854) at fs_hot_low<br>startup_late_reference, met on the schematic: 1.80141 V (at least 1.746, at most 1.854) at fs_hot_low |
| startup | sf_cold_high | settle_us=1.445..9.5457, vfinal=1.2..1.801, vout_final_v=1.7997..1.801, vout_late_v=1.7998, vout_final_1v2_v=1.2, vout_peak_v=1.801..1.817, final12=1.2, overshoot_1v2_pct=1.4435, peakdrop=1.8107, dropout_peak_v=1.8107, vin_peak_v=3.4115..3.464 | startup_settle, met on the schematic: 9.54572 us (at most 50) at sf_cold_high<br>startup_vin, met on the schematic: 3.46395 V (at most 4.5) at sf_cold_high<br>startup_final, met on the schematic: 1.801 V (at least 1.746, at most 1.854) at sf_cold_high<br>startup_final_1v2, met on the schematic: 1.19995 V (at least 1.164, at most 1.236) at sf_cold_high<br>startup_peak, met on the schematic: 1.817 V (at most 1.854) at sf_cold_high<br>startup_overshoot_1v2, met on the schematic: 1.44349 % (at most 3) at sf_cold_high<br>startup_dropout_peak, met on the schematic: 1.81068 V (at most 1.854) at sf_cold_high<br>startup_late_reference, met on the schematic: 1.79985 V (at least 1.746, at most 1.854) at sf_cold_high |
| startup | ss_cold_low | settle_us=1.135..5.1615, vfinal=1.2002..1.8017, vout_final_v=1.8001..1.8017, vout_late_v=1.8001, vout_final_1v2_v=1.2002, vout_peak_v=1.8017..1.8217, final12=1.2002, overshoot_1v2_pct=1.5579, peakdrop=1.8038, dropout_peak_v=1.8038, vin_peak_v=2.8255..2.8789 | startup_settle, met on the schematic: 5.16153 us (at most 50) at ss_cold_low<br>startup_vin, met on the schematic: 2.87892 V (at most 4.5) at ss_cold_low<br>startup_final, met on the schematic: 1.80171 V (at least 1.746, at most 1.854) at ss_cold_low<br>startup_final_1v2, met on the schematic: 1.20016 V (at least 1.164, at most 1.236) at ss_cold_low<br>startup_peak, met on the schematic: 1.82169 V (at most 1.854) at ss_cold_low<br>startup_overshoot_1v2, met on the schematic: 1.55788 % (at most 3) at ss_cold_low<br>startup_dropout_peak, met on the schematic: 1.80382 V (at most 1.854) at ss_cold_low<br>startup_late_reference, met on the schematic: 1.80007 V (at least 1.746, at most 1.854) at ss_cold_low |
| startup | ff_hot_high | settle_us=1.225..7.4902, vfinal=1.2004..1.8021, vout_final_v=1.8003..1.8021, vout_late_v=1.8003, vout_final_1v2_v=1.2004, vout_peak_v=1.8021..1.8246, final12=1.2004, overshoot_1v2_pct=1.7471, peakdrop=2.4865, dropout_peak_v=2.4865, vin_peak_v=3.4998..3.7384 | startup_settle, met on the schematic: 7.49017 us (at most 50) at ff_hot_high<br>startup_vin, met on the schematic: 3.73841 V (at most 4.5) at ff_hot_high<br>startup_final, met on the schematic: 1.80208 V (at least 1.746, at most 1.854) at ff_hot_high<br>startup_final_1v2, met on the schematic: 1.20037 V (at least 1.164, at most 1.236) at ff_hot_high<br>startup_peak, met on the schematic: 1.8246 V (at most 1.854) at ff_hot_high<br>startup_overshoot_1v2, met on the schematic: 1.74714 % (at most 3) at ff_hot_high<br>startup_dropout_peak, missed on the schematic: 2.48651 V (at most 1.854) at ff_hot_high<br>startup_late_reference, met on the schematic: 1.80031 V (at least 1.746, at most 1.854) at ff_hot_high |
| loadstep | fs_hot_low | vbefore=1.801..1.8027, vlow=1.7855..1.7945, undershoot_mv=6.471..17.26 | loadstep, met on the schematic: 17.26 mV (at most 150) at fs_hot_low |
| loadstep | sf_cold_high | vbefore=1.7998..1.8007, vlow=1.7647..1.7889, undershoot_mv=10.889..36.056 | loadstep, met on the schematic: 36.056 mV (at most 150) at sf_cold_high |
| loadstep | ss_cold_low | vbefore=1.7999..1.8015, vlow=1.7821..1.795, undershoot_mv=4.814..19.408 | loadstep, met on the schematic: 19.408 mV (at most 150) at ss_cold_low |
| loadstep | ff_hot_high | vbefore=1.8..1.8018, vlow=1.7678..1.7869, undershoot_mv=13.171..33.948 | loadstep, met on the schematic: 33.948 mV (at most 150) at ff_hot_high |
| belowrange | fs_hot_low | vhigh=1.9048..2.1417, vlow=1.0149..2.1417, vmean=1.4374..2.1417, ripple_light_mv=889.91, vin_mean_v=1.4374..2.1417, ripple_mv=0..0.001 | belowrange_ripple, met on the schematic: 0.001 mV (at most 20) at fs_hot_low<br>belowrange_ripple_light, missed on the schematic: 889.914 mV (at most 20) at fs_hot_low |
| belowrange | sf_cold_high | vhigh=2.0673..2.5103, vlow=2.0673..2.5103, vmean=2.0673..2.5103, ripple_light_mv=0, vin_mean_v=2.0673..2.5103, ripple_mv=0 | belowrange_ripple, met on the schematic: 0 mV (at most 20) at sf_cold_high<br>belowrange_ripple_light, met on the schematic: 0 mV (at most 20) at sf_cold_high |
| belowrange | ss_cold_low | vhigh=2.1379..2.3503, vlow=1.8187..2.3503, vmean=1.9973..2.3503, ripple_light_mv=319.21, vin_mean_v=1.9973..2.3503, ripple_mv=0 | belowrange_ripple, met on the schematic: 0 mV (at most 20) at ss_cold_low<br>belowrange_ripple_light, missed on the schematic: 319.206 mV (at most 20) at ss_cold_low |
| belowrange | ff_hot_high | vhigh=1.926..2.4538, vlow=1.926..2.4538, vmean=1.926..2.4538, ripple_light_mv=0.001, vin_mean_v=1.9261..2.4538, ripple_mv=0 | belowrange_ripple, met on the schematic: 0 mV (at most 20) at ff_hot_high<br>belowrange_ripple_light, met on the schematic: 0.001 mV (at most 20) at ff_hot_high |
