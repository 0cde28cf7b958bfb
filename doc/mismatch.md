# Mismatch

Humshunt's input resistance and its sharing rest on ratios: M1 to M5 (k = 200) and M6 to M7 set Rin, and A1's
input pair and the R1 = R2 divider set Vout. Mismatch in these moves the figures directly, so the corner runs alone
do not show the spread. CI runs 8 fixed-seed samples at tt on four rows: sharing_split and sharing_ramp from the
specification, and our own function_mismatch (Vout, 1.746 to 1.854 V) and ohmic_mismatch (Rin, 600 to 1000 ohm).
Every sample must meet the row's limit.

Eight samples only catch a spread that is already large. `make mismatch` runs the same benches deeper, with
signoff's fixed seeds, and rewrites the results below, failures included:

| Bench | Corner | Samples | Rows that sample it |
|---|---|---|---|
| sharing | tt | 100 | sharing_split, sharing_ramp |
| sharing | ff_cold | 30 | sharing_split, sharing_ramp |
| function | tt | 30 | function_mismatch |
| ohmic | tt | 30 | ohmic_mismatch |

Sharing also runs at ff_cold because the ramp peaks highest there: at 30 samples it reached 4.02 mA in one sample of
the drawn-core review, a depth that the tt run does not show. The design reviews ask for a share of 53 % or less
over the 100 samples at tt, a ramp peak of 3.6 mA or less over the 30 at ff_cold, and a Vout sigma of 6 mV or less.
The rows hold the specification's limits, so read those targets from the figures. The counts can be lowered for a
quick check, for example `make mismatch SHARING_SAMPLES=10 SHARING_COLD_SAMPLES=10 MISMATCH_SAMPLES=10`, and the
table then says how many samples it holds. A sample of sharing takes about a minute on one core, so the full run
needs about 80 minutes on two cores. Each run's full output is kept in build/mismatch/BENCH.CORNER.txt.

## Results

Run of 2026-12-22 on commit a1c32af with uncommitted changes, at tt on 6 cores. Every figure is from the schematic cells round the extracted core.

| Bench | Samples | Seconds | Figures over the samples (schematic) | Rows (schematic) |
|---|---|---|---|---|
| sharing | 100 | 625 | ia=0.0027082..0.003275(sigma 8.86e-05), ib=0.0027219..0.0032887(sigma 8.86e-05), share_max_pct=50.011..54.84(sigma 0.889), va=1.7776..1.8244(sigma 0.00789), vb=1.1819..1.221(sigma 0.0076), vout_1v8_v=1.7775..1.8244(sigma 0.00789), vout_1v2_v=1.1819..1.221(sigma 0.0076), peaka=0.0029118..0.0037742(sigma 0.000159), peakb=0.002843..0.0038197(sigma 0.00018), ramp_peak_ma=2.843..3.8197(sigma 0.17) | sharing_split, met on the schematic: 54.8405 % (at most 55) at tt sample 96<br>sharing_ramp, met on the schematic: 3.81971 mA (at most 4) at tt sample 24<br>sharing_vout_1v8, met on the schematic: 1.80016 V (at least 1.746, at most 1.854) at tt<br>sharing_vout_1v2, met on the schematic: 1.20021 V (at least 1.164, at most 1.236) at tt |
| function | 30 | 34 | vout_shunt=1.7878..1.8188(sigma 0.00712), vout_ldo=1.7839..1.8115(sigma 0.00736), vout_v=1.7839..1.8188(sigma 0.00718) | function_typ, met on the schematic: 1.80078 V (at least 1.746, at most 1.854) at tt<br>function, met on the schematic: 1.80078 V (at least 1.746, at most 1.854) at tt<br>function_mismatch, met on the schematic: 1.81876 V (at least 1.746, at most 1.854) at tt sample 27 |
| ohmic | 30 | 98 | vlevel=2.3508..4.1732(sigma 0.408), ilevel=0.002497..0.0039965(sigma 0.0005), rin_ohm=734.66..823.45(sigma 12) | ohmic, met on the schematic: 785.944 ohm (at least 600, at most 1000) at tt<br>ohmic_mismatch, met on the schematic: 734.657 ohm (at least 600, at most 1000) at tt sample 29 |
