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

Run of 2026-12-22 on commit dc08f31, at tt on two cores. Every figure is from the schematic.
This is a short run. The full one takes 100 samples of sharing and 30 of function and ohmic.

| Bench | Samples | Seconds | Figures over the samples (schematic) | Rows (schematic) |
|---|---|---|---|---|
| sharing | 10 | 867 | ia=0.0028534..0.003237(sigma 8.44e-05), ib=0.00276..0.0031437(sigma 8.44e-05), share_max_pct=50.072..53.977(sigma 0.869), peaka=0.0031566..0.0036047(sigma 0.000129), peakb=0.0030968..0.0036054(sigma 0.000126), ramp_peak_ma=3.0968..3.6054(sigma 0.127) | sharing_split, met on the schematic: 53.9768 % (at most 55) at tt sample 2<br>sharing_ramp, met on the schematic: 3.60545 mA (at most 4) at tt sample 10 |
| function | 10 | 97 | vout_shunt=1.772..1.8291(sigma 0.0172), vout_ldo=1.7777..1.8152(sigma 0.0104), vout_v=1.772..1.8291(sigma 0.0139) | function_typ, met on the schematic: 1.80113 V (at least 1.746, at most 1.854) at tt<br>function, met on the schematic: 1.80113 V (at least 1.746, at most 1.854) at tt<br>function_mismatch, met on the schematic: 1.82905 V (at least 1.746, at most 1.854) at tt sample 7 |
| ohmic | 10 | 295 | vlevel=2.5543..4.0019(sigma 0.397), ilevel=0.0024972..0.0039963(sigma 0.000501), rin_ohm=760.07..815.33(sigma 9.34) | ohmic, met on the schematic: 775.83 ohm (at least 600, at most 1000) at tt<br>ohmic_mismatch, met on the schematic: 760.066 ohm (at least 600, at most 1000) at tt sample 3 |
