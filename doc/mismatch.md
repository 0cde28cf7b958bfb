# Mismatch

Humshunt's input resistance and its sharing rest on ratios: M1 to M5 (k = 200) and M6 to M7 set Rin, and A1's
input pair, its mirrors, the line feed-forward and the R1 = R2 divider set Vout. Mismatch in these moves the figures
directly, so the corner runs alone do not show the spread. CI runs fixed-seed samples on these rows, and every
sample must meet the row's limit:

| Row | Corners | Samples | Limit |
|---|---|---|---|
| sharing_split, sharing_ramp (specification) | all five | 8 | 55 %, 4 mA |
| sharing_vout_1v8, sharing_vout_1v2 (own) | all five | 8, the runs of sharing_split | 1.746 to 1.854 V, 1.164 to 1.236 V |
| function_mismatch (own) | tt, ff_hot | 8 | 1.746 to 1.854 V |
| function_sigma_shunt, function_sigma_ldo (own) | tt, ff_hot | 30 | sigma of Vout 8 mV or less |
| ohmic_mismatch (own) | tt | 8 | 600 to 1000 ohm |

Eight samples only catch a spread that is already large. `make mismatch` runs the same benches deeper, with
signoff's fixed seeds, and rewrites the results below, failures included:

| Bench | Corner | Samples | Rows that sample it |
|---|---|---|---|
| sharing | tt | 100 | sharing_split, sharing_ramp, sharing_vout_1v8, sharing_vout_1v2 |
| sharing | ff_cold | 30 | the same |
| function | tt | 30 | function_mismatch, function_sigma_shunt, function_sigma_ldo |
| function | ff_hot | 30 | the same |
| ohmic | tt | 30 | ohmic_mismatch |

Sharing also runs at ff_cold because the ramp peaks highest there, and function at ff_hot because its nominal is
highest there. The design reviews ask for a share of 53 % or less over the 100 samples at tt, a ramp peak of 3.6 mA
or less over the 30 at ff_cold, and a Vout sigma of 8 mV or less at tt and ff_hot (aim 6 mV). The rows hold the
specification's limits, so read the aims from the figures. The counts can be lowered for a quick check, for example
`make mismatch SHARING_SAMPLES=10 SHARING_COLD_SAMPLES=10 MISMATCH_SAMPLES=10`, and the table then says how many
samples it holds. Each run's full output is kept in build/mismatch/BENCH.CORNER.txt.

Where Vout's spread comes from. The combined models give every MOS device a threshold mismatch of A/sqrt(W·L)
(A = 12 mV·um for the thick-oxide PMOS, 8.2 mV·um for the NMOS, 6 mV·um for the native) and every res_high_po a
sheet mismatch of 2.06 %/sqrt(W·L), and nothing else. So each device's weight was found by a one-device step: a
0 V source in series with its gate set to its own 1-sigma threshold step (or its resistor made 1 sigma longer),
and the shift of Vout read from the function bench (3 mA in with 1 mA of load, and LDO mode at 3.3 V), tt, on
the schematic cells round the extracted core. Every MOS device and resistor of hs_bias, hs_a1, hs_a3 and hs_sense
was stepped (hs_core's were not), and the sum of squares predicts the sampled sigma.

| Device, 1 sigma step | Before (commit 564cfa6), shunt / LDO mode (mV) | Now (commit 8ef12c8), shunt / LDO mode (mV) |
|---|---|---|
| Feed-forward PMOS diode of the falling path (XMfalldiode, w=1 l=1) | +8.0 / +8.1 | removed |
| Feed-forward sense diode (XMffdiode) | +6.9 / +7.0 | +1.5 / +1.5 |
| Feed-forward mirror of the falling path (XMfallmirror) | -4.4 / -4.4 | removed |
| Feed-forward copy of the rising path (XMrisemirror) | -2.3 / -2.3 | -1.5 / -1.5 |
| A1's diode loads (XMloadb, XMloada) | -4.3 and +3.6 | -2.4 and +2.4 |
| A1's input pair (XMinfb, XMinref) | -2.7 and +2.7 | -2.7 and +2.7 |
| A1's NMOS mirrors (XMdown, XMturn) | +2.5 and -2.1 | +1.4 and -1.4 |
| A1's PMOS turn-round (XMup, XMturnp) | +2.3 and -2.2 | +2.4 and -2.4 |
| Divider (XR1, XR2) | +0.8 and -0.8 | +0.8 and -0.8 |
| Every other device (each) | under 0.13 | under 0.05 |
| Sum of squares | 14.3 / 14.4 | 6.8 / 6.8 |

Before, the feed-forward's rest currents entered gp through two unmatched mirrors of unit devices in weak
inversion, one of them a 1 um2 PMOS, and they gave 11.7 mV of the 14.3. Now the follower's drain pulls gp down
itself and one wide NMOS copy of the sense diode draws the same current out of nc, so only that pair has to match
(2.1 mV). A1's loads and NMOS mirrors at l = 3 carry about half their old weight; its PMOS turn-round stays at
l = 2, because longer gates on na, nb and nc slowed A1 on a group's 1 us power-up edge (design failure notes). The
input pair and the turn-round are now the largest terms. 30 fixed-seed samples of the function bench gave 15.0 mV at
tt before, both modes pooled; on commit 8ef12c8 `make mismatch` gives 6.1 mV in shunt-LDO mode and 7.3 mV in LDO
mode at tt, and 5.8 and 7.0 mV at ff_hot (the results below).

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

Run of 2026-12-23 on commit 8ef12c8, on 8 cores. Every figure is from the schematic cells round the extracted core.

| Bench | Corner | Samples | Seconds | Figures over the samples (schematic) | Rows (schematic) |
|---|---|---|---|---|---|
| sharing | tt | 100 | 1035 | ia=0.002779..0.0032006(sigma 6.32e-05), ib=0.0027962..0.003218(sigma 6.32e-05), share_max_pct=50.008..53.66(sigma 0.632), va=1.7815..1.8207(sigma 0.00676), vb=1.183..1.2189(sigma 0.00702), vout_1v8_v=1.7815..1.8207(sigma 0.00676), vout_1v2_v=1.183..1.2188(sigma 0.00702), peaka=0.0030035..0.0037214(sigma 0.000139), peakb=0.0029321..0.0036855(sigma 0.00017), ramp_peak_ma=2.9321..3.7214(sigma 0.156), peak_1v8_v=1.7938..1.831(sigma 0.00654), peak_1v2_v=1.1941..1.2298(sigma 0.00669) | sharing_split, met on the schematic: 53.6602 % (at most 55) at tt sample 35<br>sharing_ramp, met on the schematic: 3.72138 mA (at most 4) at tt sample 16<br>sharing_vout_1v8, met on the schematic: 1.82065 V (at least 1.746, at most 1.854) at tt sample 64<br>sharing_vout_1v2, met on the schematic: 1.21885 V (at least 1.164, at most 1.236) at tt sample 99<br>sharing_peak_1v8, met on the schematic: 1.81122 V (at least 1.746, at most 1.854) at tt<br>sharing_peak_1v2, met on the schematic: 1.21239 V (at least 1.164, at most 1.236) at tt |
| sharing | ff_cold | 30 | 298 | ia=0.0028532..0.0032053(sigma 7e-05), ib=0.0027919..0.0031441(sigma 7e-05), share_max_pct=50.026..53.447(sigma 0.7), va=1.7802..1.817(sigma 0.00722), vb=1.1834..1.2178(sigma 0.00723), vout_1v8_v=1.7802..1.817(sigma 0.00722), vout_1v2_v=1.1834..1.2178(sigma 0.00723), peaka=0.0032114..0.0038116(sigma 0.00011), peakb=0.0031479..0.0038528(sigma 0.00012), ramp_peak_ma=3.1479..3.8528(sigma 0.115), peak_1v8_v=1.794..1.8273(sigma 0.00692), peak_1v2_v=1.1954..1.2287(sigma 0.00687) | sharing_split, met on the schematic: 53.4468 % (at most 55) at ff_cold sample 5<br>sharing_ramp, met on the schematic: 3.85278 mA (at most 4) at ff_cold sample 14<br>sharing_vout_1v8, met on the schematic: 1.7802 V (at least 1.746, at most 1.854) at ff_cold sample 8<br>sharing_vout_1v2, met on the schematic: 1.21778 V (at least 1.164, at most 1.236) at ff_cold sample 21<br>sharing_peak_1v8, met on the schematic: 1.81125 V (at least 1.746, at most 1.854) at ff_cold<br>sharing_peak_1v2, met on the schematic: 1.21274 V (at least 1.164, at most 1.236) at ff_cold |
| function | tt | 30 | 37 | vout_shunt=1.7902..1.8135(sigma 0.00613), vout_ldo=1.7877..1.8137(sigma 0.00732), vout_v=1.7877..1.8137(sigma 0.00674) | function_typ, met on the schematic: 1.80171 V (at least 1.746, at most 1.854) at tt<br>function, met on the schematic: 1.80171 V (at least 1.746, at most 1.854) at tt<br>function_mismatch, met on the schematic: 1.81368 V (at least 1.746, at most 1.854) at tt sample 16<br>function_sigma_shunt, met on the schematic: 0.006128949 V (at most 0.008) at tt, sigma of 30 samples<br>function_sigma_ldo, met on the schematic: 0.007321261 V (at most 0.008) at tt, sigma of 30 samples |
| function | ff_hot | 30 | 37 | vout_shunt=1.7931..1.8142(sigma 0.00576), vout_ldo=1.7924..1.8179(sigma 0.00704), vout_v=1.7924..1.8179(sigma 0.00659) | function_typ, met on the schematic: 1.80531 V (at least 1.746, at most 1.854) at ff_hot<br>function, met on the schematic: 1.80531 V (at least 1.746, at most 1.854) at ff_hot<br>function_mismatch, met on the schematic: 1.81788 V (at least 1.746, at most 1.854) at ff_hot sample 16<br>function_sigma_shunt, met on the schematic: 0.005756516 V (at most 0.008) at ff_hot, sigma of 30 samples<br>function_sigma_ldo, met on the schematic: 0.00704414 V (at most 0.008) at ff_hot, sigma of 30 samples |
| ohmic | tt | 30 | 109 | vlevel=2.5196..4.0257(sigma 0.4), ilevel=0.0024971..0.0039963(sigma 0.0005), rin_ohm=751.39..827.72(sigma 10.9) | ohmic, met on the schematic: 785.708 ohm (at least 600, at most 1000) at tt<br>ohmic_mismatch, met on the schematic: 751.392 ohm (at least 600, at most 1000) at tt sample 1 |
