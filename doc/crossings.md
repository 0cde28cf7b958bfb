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

Run of 2026-12-22 on commit abbe135. Every figure is from the schematic.

| Bench | Crossing | Figures (schematic) | Rows (schematic) |
|---|---|---|---|
| function | fs_hot_low | vout_shunt=1.8025, vout_ldo=1.8039, vout_v=1.8025..1.8039 | function_typ, met on the schematic: 1.80389 V (at least 1.746, at most 1.854) at fs_hot_low<br>function, met on the schematic: 1.80389 V (at least 1.746, at most 1.854) at fs_hot_low |
| function | sf_cold_high | vout_shunt=1.7994, vout_ldo=1.8001, vout_v=1.7994..1.8001 | function_typ, met on the schematic: 1.79935 V (at least 1.746, at most 1.854) at sf_cold_high<br>function, met on the schematic: 1.79935 V (at least 1.746, at most 1.854) at sf_cold_high |
| function | ss_cold_low | vout_shunt=1.7999, vout_ldo=1.8008, vout_v=1.7999..1.8008 | function_typ, met on the schematic: 1.80077 V (at least 1.746, at most 1.854) at ss_cold_low<br>function, met on the schematic: 1.80077 V (at least 1.746, at most 1.854) at ss_cold_low |
| function | ff_hot_high | vout_shunt=1.7999, vout_ldo=1.8015, vout_v=1.7999..1.8015 | function_typ, met on the schematic: 1.80153 V (at least 1.746, at most 1.854) at ff_hot_high<br>function, met on the schematic: 1.80153 V (at least 1.746, at most 1.854) at ff_hot_high |
| ohmic | fs_hot_low | vlevel=2.3224..3.414, ilevel=0.0024976..0.0039966, rin_ohm=701.23..753.87 | ohmic, met on the schematic: 701.231 ohm (at least 600, at most 1000) at fs_hot_low |
| ohmic | sf_cold_high | vlevel=2.9238..4.2041, ilevel=0.0024971..0.0039958, rin_ohm=848.01..857 | ohmic, met on the schematic: 857.002 ohm (at least 600, at most 1000) at sf_cold_high |
| ohmic | ss_cold_low | vlevel=2.4344..3.3964, ilevel=0.0024976..0.0039966, rin_ohm=634.52..644.04 | ohmic, met on the schematic: 634.52 ohm (at least 600, at most 1000) at ss_cold_low |
| ohmic | ff_hot_high | vlevel=2.9019..4.3292, ilevel=0.0024971..0.0039957, rin_ohm=932.8..963.35 | ohmic, met on the schematic: 963.345 ohm (at least 600, at most 1000) at ff_hot_high |
| startup | fs_hot_low | vfinal=1.8024..1.8064, settle_us=1.105..3.4876, vout_late_v=1.8025, vinpeak=2.8492..3.0589, vin_peak_v=2.8492..3.0589 | startup_settle, met on the schematic: 3.48759 us (at most 50) at fs_hot_low<br>startup_vin, met on the schematic: 3.05893 V (at most 4.5) at fs_hot_low<br>startup_late_reference, met on the schematic: 1.80246 V (at least 1.746, at most 1.854) at fs_hot_low |
| startup | sf_cold_high | vfinal=1.7993..1.8015, settle_us=1.335..7.7566, vout_late_v=1.7995, vinpeak=3.4193..3.4699, vin_peak_v=3.4193..3.4699 | startup_settle, met on the schematic: 7.75656 us (at most 50) at sf_cold_high<br>startup_vin, met on the schematic: 3.46992 V (at most 4.5) at sf_cold_high<br>startup_late_reference, met on the schematic: 1.79952 V (at least 1.746, at most 1.854) at sf_cold_high |
| startup | ss_cold_low | vfinal=1.7999..1.8019, settle_us=1.095..4.7034, vout_late_v=1.7999, vinpeak=2.8465..3.0004, vin_peak_v=2.8465..3.0004 | startup_settle, met on the schematic: 4.7034 us (at most 50) at ss_cold_low<br>startup_vin, met on the schematic: 3.00035 V (at most 4.5) at ss_cold_low<br>startup_late_reference, met on the schematic: 1.79989 V (at least 1.746, at most 1.854) at ss_cold_low |
| startup | ff_hot_high | vfinal=1.7999..1.8041, settle_us=1.195..5.6924, vout_late_v=1.8, vinpeak=3.4752..3.5958, vin_peak_v=3.4752..3.5958 | startup_settle, met on the schematic: 5.69238 us (at most 50) at ff_hot_high<br>startup_vin, met on the schematic: 3.59582 V (at most 4.5) at ff_hot_high<br>startup_late_reference, met on the schematic: 1.79996 V (at least 1.746, at most 1.854) at ff_hot_high |
| loadstep | fs_hot_low | vbefore=1.8014..1.8058, vlow=1.79..1.7953, undershoot_mv=6.076..15.801 | loadstep, met on the schematic: 15.801 mV (at most 150) at fs_hot_low |
| loadstep | sf_cold_high | vbefore=1.7995..1.8011, vlow=1.7703..1.7898, undershoot_mv=9.75..30.716 | loadstep, met on the schematic: 30.716 mV (at most 150) at sf_cold_high |
| loadstep | ss_cold_low | vbefore=1.7996..1.8016, vlow=1.7857..1.7951, undershoot_mv=4.436..15.897 | loadstep, met on the schematic: 15.897 mV (at most 150) at ss_cold_low |
| loadstep | ff_hot_high | vbefore=1.7993..1.8034, vlow=1.7721..1.7867, undershoot_mv=12.575..31.252 | loadstep, met on the schematic: 31.252 mV (at most 150) at ff_hot_high |
| belowrange | fs_hot_low | vhigh=1.8933..2.0203, vlow=0.98816..2.0203, vmean=1.1366..2.0203, ripple_mv=0..940.7, vin_mean_v=1.1366..2.0203 | belowrange_ripple, missed on the schematic: 940.703 mV (at most 20) at fs_hot_low |
| belowrange | sf_cold_high | vhigh=1.2881..2.5022, vlow=1.2881..2.5022, vmean=1.2881..2.5022, ripple_mv=0..0.077, vin_mean_v=1.2881..2.5022 | belowrange_ripple, met on the schematic: 0.077 mV (at most 20) at sf_cold_high |
| belowrange | ss_cold_low | vhigh=1.2458..2.1372, vlow=1.2458..2.1372, vmean=1.2458..2.1372, ripple_mv=0..0.102, vin_mean_v=1.2458..2.1372 | belowrange_ripple, met on the schematic: 0.102 mV (at most 20) at ss_cold_low |
| belowrange | ff_hot_high | vhigh=1.1882..2.4511, vlow=0.79993..2.4511, vmean=1.0108..2.4511, ripple_mv=0..1184.6, vin_mean_v=1.0108..2.4511 | belowrange_ripple, missed on the schematic: 1184.56 mV (at most 20) at ff_hot_high |
