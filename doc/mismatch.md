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
MISMATCH_SAMPLES=10`, and the table then says how many samples it holds. A sample of sharing takes about a minute on
one core, so the full run needs about an hour on two cores. Each bench's full output is kept in
build/mismatch/BENCH.txt.

## Results

Run of 2026-12-22 on commit eff0fe5 with uncommitted changes, at tt on 6 cores. Every figure is from the schematic.

| Bench | Samples | Seconds | Figures over the samples (schematic) | Rows (schematic) |
|---|---|---|---|---|
| sharing | 100 | 849 | ia=0.0027117..0.003272(sigma 0.000104), ib=0.0027251..0.0032853(sigma 0.000104), share_max_pct=50.009..54.783(sigma 1.01), va=1.7779..1.8221(sigma 0.00739), vb=1.1808..1.2204(sigma 0.0077), vout_1v8_v=1.7778..1.8221(sigma 0.00739), vout_1v2_v=1.1808..1.2204(sigma 0.0077), peaka=0.0029232..0.0039506(sigma 0.000196), peakb=0.0028286..0.0039194(sigma 0.000226), ramp_peak_ma=2.8286..3.9506(sigma 0.212) | sharing_split, met on the schematic: 54.7827 % (at most 55) at tt sample 26<br>sharing_ramp, met on the schematic: 3.9506 mA (at most 4) at tt sample 49<br>sharing_vout_1v8, met on the schematic: 1.80016 V (at least 1.746, at most 1.854) at tt<br>sharing_vout_1v2, met on the schematic: 1.20021 V (at least 1.164, at most 1.236) at tt |
| function | 30 | 39 | vout_shunt=1.7871..1.8125(sigma 0.00658), vout_ldo=1.7833..1.8164(sigma 0.00806), vout_v=1.7833..1.8164(sigma 0.0073) | function_typ, met on the schematic: 1.80078 V (at least 1.746, at most 1.854) at tt<br>function, met on the schematic: 1.80078 V (at least 1.746, at most 1.854) at tt<br>function_mismatch, met on the schematic: 1.78333 V (at least 1.746, at most 1.854) at tt sample 10 |
| ohmic | 30 | 116 | vlevel=2.3448..4.055(sigma 0.399), ilevel=0.0024971..0.0039965(sigma 0.0005), rin_ohm=739.9..816.96(sigma 9.96) | ohmic, met on the schematic: 770.603 ohm (at least 600, at most 1000) at tt<br>ohmic_mismatch, met on the schematic: 739.902 ohm (at least 600, at most 1000) at tt sample 10 |
