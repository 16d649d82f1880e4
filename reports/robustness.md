# Robustness of the tuned APCDP pipeline

Written by `make robust`: the pipeline bench (3 stages, random data, 30 ns benches) on the tuned sizes (params/). A bench passes when every condition of the pipeline verdict holds: the source steps once per data set inside its precharge, every stage's data correct, no illegal code, robustness margin above zero in every stage and cycle, the PS0 relation within 10%.

## Corners

| corner | model, supply, temperature | verdict | worst margin ps | cycle ps | energy fJ |
|---|---|---|---|---|---|
| typ | mos_tt, 1.20 V, 25 C | pass | 140.6 | 1099 | 222.3 |
| slow | mos_ss, 1.08 V, 125 C | pass | 223.3 | 1785 | 194.3 |
| fast | mos_ff, 1.32 V, -40 C | pass | 93.9 | 719 | 276.5 |
| sf | mos_sf, 1.20 V, 25 C | pass | 139.9 | 1089 | 212.8 |
| fs | mos_fs, 1.20 V, 25 C | pass | 140.2 | 1118 | 212.5 |
| slow_cold | mos_ss, 1.08 V, -40 C | pass | 204.9 | 1903 | 193.2 |
| typ_1v08 | mos_tt, 1.08 V, 25 C | pass | 176.7 | 1415 | 185.3 |
| typ_1v32 | mos_tt, 1.32 V, 25 C | pass | 118.7 | 899 | 277.0 |

The PS0-style reference (params/ps0/) at the same corners:

| corner | model, supply, temperature | verdict | worst margin ps | cycle ps | energy fJ |
|---|---|---|---|---|---|
| typ | mos_tt, 1.20 V, 25 C | pass | n/a (full detection) | 1469 | 575.7 |
| slow | mos_ss, 1.08 V, 125 C | pass | n/a (full detection) | 2404 | 461.9 |
| fast | mos_ff, 1.32 V, -40 C | pass | n/a (full detection) | 957 | 714.9 |
| sf | mos_sf, 1.20 V, 25 C | pass | n/a (full detection) | 1458 | 578.5 |
| fs | mos_fs, 1.20 V, 25 C | pass | n/a (full detection) | 1486 | 574.1 |
| slow_cold | mos_ss, 1.08 V, -40 C | pass | n/a (full detection) | 2524 | 468.6 |
| typ_1v08 | mos_tt, 1.08 V, 25 C | pass | n/a (full detection) | 1900 | 464.9 |
| typ_1v32 | mos_tt, 1.32 V, 25 C | pass | n/a (full detection) | 1211 | 699.2 |

## Mismatch at typ (mos_tt_mismatch, one seed per sample)

200 samples, 0 failing. Worst margin: mean 137.2 ps, sigma 5.8 ps, lowest 120.6 ps, 3-sigma low end 119.8 ps. Cycle mean 1101 ps; energy per data set 217.8 fJ (sigma 4.9). Histogram: build/png/mismatch_margin.png.

## Mismatch at slow (mos_ss_mismatch, one seed per sample)

200 samples, 0 failing. Worst margin: mean 216.2 ps, sigma 13.7 ps, lowest 172.5 ps, 3-sigma low end 175.0 ps. Cycle mean 1793 ps; energy per data set 188.7 fJ (sigma 6.6). Histogram: build/png/mismatch_margin.png.

## Supply at typ process, 25 C

Lowest supply from which every condition holds up to 1.32 V: 0.80 V.

| supply V | verdict | worst margin ps | cycle ps | energy fJ |
|---|---|---|---|---|
| 1.32 | pass | 118.7 | 899 | 277.0 |
| 1.28 | pass | 125.3 | 956 | 260.2 |
| 1.24 | pass | 132.1 | 1022 | 245.5 |
| 1.20 | pass | 140.6 | 1099 | 222.3 |
| 1.16 | pass | 153.1 | 1189 | 202.6 |
| 1.12 | pass | 163.8 | 1292 | 192.8 |
| 1.08 | pass | 176.7 | 1415 | 185.3 |
| 1.04 | pass | 191.9 | 1562 | 175.6 |
| 1.00 | pass | 209.7 | 1740 | 169.3 |
| 0.96 | pass | 230.6 | 1974 | 150.4 |
| 0.92 | pass | 255.4 | 2258 | 146.9 |
| 0.88 | pass | 284.5 | 2649 | 119.1 |
| 0.84 | pass | 368.1 | 3177 | 106.8 |
| 0.80 | pass | 424.9 | 3914 | 105.4 |
| 0.76 | wrong data: stage 1: 0 of 2 data sets wrong, first at set 3: got None, expected None | - | - | - |
| 0.72 | failed: pipeline made only 4 cycles: it stalled | - | - | - |
| 0.68 | failed: pipeline made only 3 cycles: it stalled | - | - | - |
| 0.64 | failed: pipeline made only 2 cycles: it stalled | - | - | - |
| 0.60 | failed: pipeline made only 1 cycles: it stalled | - | - | - |

Wall time 1292 s on 8 workers.

## Energy cost of robustness

Written by `python -m gigaslice robust --cost`. Before: the APCDP sizes the tuner chose before it checked corners and mismatch (params/before_robust/: the tuned APCDP sizes of commit 6a87780 (the last full tune before the corner and mismatch conditions entered gigaslice/tune.py in 84afd33), as committed at 244b254 (the same sizes with gs_slg_and2's true-rail width wnt = 0.4 that the current drawing needs, the value params/ also holds); they are the start column of reports/tuning.md, from which the robust tuner run on the dense cells searched). After: the current tuned sizes (params/). Both measured in this run on the same cell drawings and bench: energy per data set at typ (80 ns benches, the tuning report's length; each bench passed every condition), then every condition above on both (30 ns benches): the corners, 200 mismatch samples at typ and at slow, the supply sweep. These are this run's samples (seeds 1 upwards); the mismatch sections above keep the last make robust run's. The energy rows were measured again by `python -m gigaslice robust --cost-energy` (244 s on 3 workers) on today's drawings; the conditions below were not: corners, mismatch and supply are the --cost run of commit 1e7cc75, on the drawings before the cells' pins were put on the routing tracks (pins over two tracks, reports/pin_access.md).

| pattern | before: fJ per data set, cycle ps | after: fJ per data set, cycle ps | energy after / before - 1 |
|---|---|---|---|
| all-zero | 170.5, 1103 | 168.5, 1186 | -1.2% |
| all-one | 439.1, 1054 | 447.6, 1116 | +1.9% |
| random | 228.8, 1085 | 229.9, 1167 | +0.5% |

| corner | before: verdict | worst margin ps | after: verdict | worst margin ps |
|---|---|---|---|---|
| typ | pass | 132.1 | pass | 140.6 |
| slow | pass | 213.2 | pass | 223.3 |
| fast | pass | 87.5 | pass | 93.9 |
| sf | pass | 137.0 | pass | 139.9 |
| fs | pass | 127.4 | pass | 140.2 |
| slow_cold | pass | 213.5 | pass | 204.9 |
| typ_1v08 | pass | 166.4 | pass | 176.7 |
| typ_1v32 | pass | 110.1 | pass | 118.7 |

| mismatch | before: failing; worst margin mean / sigma / lowest / 3-sigma low, ps | after: the same |
|---|---|---|
| typ | 0 of 200, 131.7 / 2.7 / 124.6 / 123.7 | 0 of 200, 137.9 / 6.4 / 116.7 / 118.6 |
| slow | 0 of 200, 212.2 / 5.5 / 197.6 / 195.6 | 0 of 200, 217.3 / 12.5 / 169.1 / 179.9 |

Lowest supply from which every condition holds up to 1.32 V: before 0.80 V, after 0.80 V.

The sizes before hold every condition here too, so on these drawings the robustness conditions forced no change of size: the energy difference is not a price of robustness but what the later tuner run found. The current sizes hold every condition.

Wall time 5284 s on 2 workers.
