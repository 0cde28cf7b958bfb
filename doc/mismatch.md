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

Where the split comes from. signoff samples every device at once, so the contributors were estimated instead
by widening one device at a time by 1 % (about 1 % more current) and reading the shift of Vin, one instance at 3 mA
with no load, tt, all cells as schematics (scratch runs on the cells of commit 8c55ba5). An instance's share moves by
about 1 % for every 95 mV that its line moves against its neighbour's at 6 mA (Rin near 790 ohm).

| Device widened by 1 % | Vin shift (mV) |
|---|---|
| A3's folded source on the S side (MsrcS) | -42.7 |
| M7 (S side of the reference mirror) | -21.4 |
| M6 (its diode) | +20.8 |
| A3's tail source on the S side (MtailS) | +19.3 |
| M5 (the sense device, so k) | +18.4 |
| R3b (1 % longer) | +17.3 |
| A3's bottom mirror on the S side (MbotS) | +17.0 |
| A3's native input device on S (MinS) | +6.7 |
| the equaliser's input and fold devices | under 0.2 |

A3's folded sources carry the most weight, because their mismatch enters as a current against a 30 uS input
stage. They, A3's tail sources and M5 (12 um2 of gate) are where a smaller spread would have to come from; the
mirror and R3 are large already. No change was made from this, and the weights were not combined with the kit's
mismatch coefficients.

## Results

Run of 2026-12-23 on commit 8c55ba5 with uncommitted changes, on 5 cores. Every figure is from the schematic cells round the extracted core.

| Bench | Corner | Samples | Seconds | Figures over the samples (schematic) | Rows (schematic) |
|---|---|---|---|---|---|
| sharing | tt | 100 | 1024 | ia=0.0027079..0.0033025(sigma 8.3e-05), ib=0.0026944..0.003289(sigma 8.3e-05), share_max_pct=50.009..55.07(sigma 0.877), va=1.7779..1.8204(sigma 0.00726), vb=1.1734..1.2244(sigma 0.00783), vout_1v8_v=1.7779..1.8204(sigma 0.00726), vout_1v2_v=1.1734..1.2244(sigma 0.00783), peaka=0.0028975..0.0037339(sigma 0.00013), peakb=0.0029349..0.0037028(sigma 0.000147), ramp_peak_ma=2.8975..3.7339(sigma 0.139), peak_1v8_v=1.7779..1.8204(sigma 0.00726), peak_1v2_v=1.183..1.2276(sigma 0.00801) | sharing_split, missed on the schematic: 55.0701 % (at most 55) at tt sample 44<br>sharing_ramp, met on the schematic: 3.73389 mA (at most 4) at tt sample 57<br>sharing_vout_1v8, met on the schematic: 1.80013 V (at least 1.746, at most 1.854) at tt<br>sharing_vout_1v2, met on the schematic: 1.20018 V (at least 1.164, at most 1.236) at tt<br>sharing_peak_1v8, met on the schematic: 1.80013 V (at least 1.746, at most 1.854) at tt<br>sharing_peak_1v2, met on the schematic: 1.20363 V (at least 1.164, at most 1.236) at tt |
| sharing | ff_cold | 30 | 353 | ia=0.0027505..0.0032335(sigma 9.77e-05), ib=0.0027636..0.0032467(sigma 9.77e-05), share_max_pct=50.011..54.136(sigma 1.01), va=1.7871..1.8214(sigma 0.00723), vb=1.1722..1.2264(sigma 0.00859), vout_1v8_v=1.7871..1.8214(sigma 0.00723), vout_1v2_v=1.1722..1.2264(sigma 0.00859), peaka=0.0032075..0.0039541(sigma 0.000142), peakb=0.0031506..0.0040645(sigma 0.000157), ramp_peak_ma=3.1506..4.0645(sigma 0.15), peak_1v8_v=1.7871..1.8214(sigma 0.00723), peak_1v2_v=1.1825..1.2268(sigma 0.00831) | sharing_split, met on the schematic: 54.1365 % (at most 55) at ff_cold sample 25<br>sharing_ramp, missed on the schematic: 4.06453 mA (at most 4) at ff_cold sample 27<br>sharing_vout_1v8, met on the schematic: 1.80003 V (at least 1.746, at most 1.854) at ff_cold<br>sharing_vout_1v2, met on the schematic: 1.20009 V (at least 1.164, at most 1.236) at ff_cold<br>sharing_peak_1v8, met on the schematic: 1.80004 V (at least 1.746, at most 1.854) at ff_cold<br>sharing_peak_1v2, met on the schematic: 1.20627 V (at least 1.164, at most 1.236) at ff_cold |
| function | tt | 30 | 43 | vout_shunt=1.7882..1.8171(sigma 0.00654), vout_ldo=1.7738..1.8203(sigma 0.00892), vout_v=1.7738..1.8203(sigma 0.00777) | function_typ, met on the schematic: 1.80075 V (at least 1.746, at most 1.854) at tt<br>function, met on the schematic: 1.80075 V (at least 1.746, at most 1.854) at tt<br>function_mismatch, met on the schematic: 1.77384 V (at least 1.746, at most 1.854) at tt sample 22 |
| ohmic | tt | 30 | 164 | vlevel=2.5018..4.0599(sigma 0.405), ilevel=0.0024971..0.0039964(sigma 0.0005), rin_ohm=757.47..818.34(sigma 10.9) | ohmic, met on the schematic: 785.38 ohm (at least 600, at most 1000) at tt<br>ohmic_mismatch, met on the schematic: 757.465 ohm (at least 600, at most 1000) at tt sample 25 |
