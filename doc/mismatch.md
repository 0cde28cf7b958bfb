# Mismatch

Humshunt's input resistance and its sharing rest on ratios: M1 to M5 (k = 200) and M6 to M7 set Rin, and A1's
input pair and the R1 = R2 divider set Vout. Mismatch in these moves the figures directly, so the corner runs alone
do not show the spread. CI runs 8 fixed-seed samples at tt on four rows: sharing_split and sharing_ramp from the
specification, and our own function_mismatch (Vout, 1.746 to 1.854 V) and ohmic_mismatch (Rin, 600 to 1000 ohm).
Every sample must meet the row's limit.

Eight samples only catch a spread that is already large. `make mismatch` runs the same benches deeper at tt, with
signoff's fixed seeds, and rewrites the results below, failures included:

| Bench | Samples | Rows that sample it |
|---|---|---|
| sharing | 100 | sharing_split, sharing_ramp |
| function | 30 | function_mismatch |
| ohmic | 30 | ohmic_mismatch |

The design review of the first whole circuit (finding F12) asks for a share of 53 % or less over the 100 samples
and a Vout sigma of 6 mV or less. The rows hold the specification's limits, so read those two targets from the
figures. The counts can be lowered for a quick check, for example `make mismatch SHARING_SAMPLES=10
MISMATCH_SAMPLES=10`, and the table then says how many samples it holds. A sample of sharing takes about 160 s on
one core, so the full run needs more than two hours on two cores. Each bench's full output is kept in
build/mismatch/BENCH.txt.

## Results

Run of 2026-12-22 on commit bea79d8 with uncommitted changes, at tt on 5 cores. Every figure is from the schematic.
This is a short run. The full one takes 100 samples of sharing and 30 of function and ohmic.

| Bench | Samples | Seconds | Figures over the samples (schematic) | Rows (schematic) |
|---|---|---|---|---|
| sharing | 10 | 513 | ia=0.0028317..0.0031801(sigma 7.73e-05), ib=0.0028168..0.0031653(sigma 7.73e-05), share_max_pct=50.022..53.029(sigma 0.807), va=1.78..1.8198(sigma 0.00813), vb=1.1838..1.2134(sigma 0.007), vout_1v8_v=1.78..1.8198(sigma 0.00813), vout_1v2_v=1.1838..1.2134(sigma 0.007), peaka=0.0032366..0.0042571(sigma 0.000249), peakb=0.0033533..0.0041907(sigma 0.000246), ramp_peak_ma=3.2367..4.2571(sigma 0.247) | sharing_split, met on the schematic: 53.0294 % (at most 55) at tt sample 5<br>sharing_ramp, missed on the schematic: 4.25714 mA (at most 4) at tt sample 5<br>sharing_vout_1v8, met on the schematic: 1.80016 V (at least 1.746, at most 1.854) at tt<br>sharing_vout_1v2, met on the schematic: 1.2002 V (at least 1.164, at most 1.236) at tt |
| function | 30 | 118 | vout_shunt=1.7871..1.8125(sigma 0.00657), vout_ldo=1.7847..1.8185(sigma 0.00828), vout_v=1.7847..1.8185(sigma 0.00753) | function_typ, met on the schematic: 1.80079 V (at least 1.746, at most 1.854) at tt<br>function, met on the schematic: 1.80079 V (at least 1.746, at most 1.854) at tt<br>function_mismatch, met on the schematic: 1.81854 V (at least 1.746, at most 1.854) at tt sample 26 |
| ohmic | 30 | 324 | vlevel=2.4267..4.0699(sigma 0.399), ilevel=0.0024971..0.0039964(sigma 0.0005), rin_ohm=750.1..813.02(sigma 11) | ohmic, met on the schematic: 773.368 ohm (at least 600, at most 1000) at tt<br>ohmic_mismatch, met on the schematic: 750.1 ohm (at least 600, at most 1000) at tt sample 4 |
