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
MISMATCH_SAMPLES=10`, and the table then says how many samples it holds. Each bench's full output is kept in
build/mismatch/BENCH.txt.

## Results
