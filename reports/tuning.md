# Tuning: least energy per data set at 1.2 V

Written by `make tune` (the main job). Pipeline bench: 3 self-timed stages of extracted cells between a source and a zero-delay sink. APCDP: 1 dual-rail critical bit (SLG, SLGL) + 3 single-rail domino bits per stage, converters, one NOR detector with its drive chain. PS0-style reference: the same functions on 1 + 3 dual-rail bits per stage, every bit a traditional dual-rail domino AND (gs_dr_and2, the paper's Fig. 2a, as in the paper's PS0: with full completion detection the gate's data-dependent delay costs nothing, and it is smaller than an SLG), a NOR per bit (gs_nor2) into a C-element tree (gs_ctree, gs_c2) and a drive chain (gs_buf) onto the previous stage's PCB; each part sized for its own load.

Source: a seeded sequence of 128 data sets (seed 2024) in a ring of XSPICE flip-flops with 1 ps delays, stepped when PCB_0 falls: once per data set, inside the source's precharge (checked on every bench). Search benches run 40 ns, reported figures 80 ns; the first 3 cycles are start-up and not averaged.

Conditions on every candidate and every reported figure: the source steps once per data set inside its precharge; every stage's data correct and no illegal (1, 1) code while a consumer evaluates; robustness margin > 0 in every stage (APCDP; the PS0 style detects every bit); the PS0 relation 3 tEval + 2 tCD + tPrech within 10% of the simulated cycle; keeper and charge-sharing checks at fast and slow (search); cycle no slower than the style's own first-choice sizes (the same rule for both styles); widths on the rule grid within the row's bands. Each style is tuned for its own least energy under these conditions: tuned against tuned.

## Sizes: apcdp (cycle bound 1253 ps)

| variable | start | chosen |
|---|---|---|
| wpre (gs_dom_and2, gs_s2d, gs_slg_and2, gs_slgl_and2) | 0.325 | 0.31 |
| wn (gs_slg_and2, gs_slgl_and2) | 0.5 | 0.68 |
| wn_dom (gs_dom_and2) | 0.6 | 0.45 |
| wni (gs_dom_and2, gs_s2d, gs_slg_and2, gs_slgl_and2) | 0.4 | 0.355 |
| wpi (gs_dom_and2, gs_s2d, gs_slg_and2, gs_slgl_and2) | 0.8 | 0.46 |
| wf (gs_dom_and2, gs_slg_and2, gs_slgl_and2) | 0.76 | 0.5 |
| wk (gs_dom_and2, gs_slg_and2, gs_slgl_and2) | 0.325 | 0.3 |
| lk (gs_dom_and2, gs_slg_and2, gs_slgl_and2) | 0.34 | 0.37 |
| wf_s2d (gs_s2d) | 0.79 | 0.845 |
| wk_s2d (gs_s2d) | 0.345 | 0.465 |
| lk_s2d (gs_s2d) | 0.39 | 0.23 |
| cd_wn (gs_cd) | 0.4 | 0.345 |
| cd_wp (gs_cd) | 1.0 | 0.935 |
| bn0 (gs_cd) | 0.38 | 0.37 |
| bp0 (gs_cd) | 0.8 | 0.665 |
| bn1 (gs_cd) | 0.465 | 0.545 |
| bp1 (gs_cd) | 0.48 | 0.66 |

Robustness in the search: every candidate is also benched at the corners that bound the start (fast) and must keep a margin above 8.3 ps at typ, three times the margin's mismatch sigma (2.8 ps over 16 samples of the start); the chosen one passed every corner of `make robust` and 16 mismatch samples at typ and slow before it was taken.

Sign-off of the chosen cells: gs_slg_and2 DRC 0 / LVS match, gs_slgl_and2 DRC 0 / LVS match, gs_dom_and2 DRC 0 / LVS match, gs_s2d DRC 0 / LVS match, gs_cd DRC 0 / LVS match

Candidates evaluated: 102 (57 met every condition), 1 from the cache of an earlier run. Search wall time 2760 s on 6 workers (2.2 candidates per minute); the candidates' benches took 10244 s of worker time when they were computed (100.4 s each). Whole run 2916 s.

## Sizes: ps0 (cycle bound 1493 ps)

| variable | start | chosen |
|---|---|---|
| wpre (gs_dr_and2) | 0.535 | 0.535 |
| wn (gs_dr_and2) | 0.5 | 0.5 |
| wni (gs_dr_and2) | 0.4 | 0.4 |
| wpi (gs_dr_and2) | 0.8 | 0.8 |
| wf (gs_dr_and2) | 0.67 | 0.67 |
| wk (gs_dr_and2) | 0.315 | 0.315 |
| lk (gs_dr_and2) | 0.21 | 0.21 |
| nor_wn (gs_nor2) | 0.325 | 0.325 |
| nor_wp (gs_nor2) | 0.49 | 0.49 |
| bn0 (gs_buf) | 0.725 | 0.725 |
| bp0 (gs_buf) | 0.885 | 0.885 |
| bn1 (gs_buf) | 0.66 | 0.66 |
| bp1 (gs_buf) | 0.895 | 0.895 |

Robustness in the search: every candidate is also benched at the corners that bound the start (none); the chosen one passed every corner of `make robust` and 16 mismatch samples at typ and slow before it was taken.

Sign-off of the chosen cells: gs_dr_and2 DRC 0 / LVS match, gs_nor2 DRC 0 / LVS match, gs_ctree DRC 0 / LVS match, gs_c2 DRC 0 / LVS match, gs_buf DRC 0 / LVS match

Candidates evaluated: 78 (24 met every condition), 1 from the cache of an earlier run. Search wall time 1727 s on 6 workers (2.7 candidates per minute); the candidates' benches took 6567 s of worker time when they were computed (84.2 s each). Whole run 1930 s.

The figures below were measured again (`tune --figures-only`) on the sizes this search chose, after the cells' drawing changed; the search's own figures were taken on the earlier drawing.

## Energy per data set (fJ) and cycle (ps)

| corner | pattern | tuned | hand | ps0-tuned | APCDP tuned saves vs hand | vs PS0 tuned |
|---|---|---|---|---|---|---|
| typ | all-zero | 168.5 fJ, 1186 ps | 218.3 fJ, 1415 ps | 585.0 fJ, 1446 ps | 22.8% | 71.2% |
| typ | all-one | 447.6 fJ, 1116 ps | 519.0 fJ, 1178 ps | 591.2 fJ, 1610 ps | 13.8% | 24.3% |
| typ | random | 229.9 fJ, 1167 ps | 275.2 fJ, 1346 ps | 586.7 fJ, 1493 ps | 16.4% | 60.8% |
| slow | all-zero | 135.1 fJ, 1951 ps | 183.8 fJ, 2613 ps | 467.5 fJ, 2338 ps | 26.5% | 71.1% |
| slow | all-one | 362.7 fJ, 1835 ps | 428.2 fJ, 2114 ps | 477.0 fJ, 2642 ps | 15.3% | 24.0% |
| slow | random | 188.2 fJ, 1919 ps | 241.8 fJ, 2424 ps | 470.1 fJ, 2426 ps | 22.2% | 60.0% |

## Constraint slack of the tuned APCDP

| corner | pattern | worst margin ps | PS0 predicted ps | simulated cycle ps | ratio | data sets checked |
|---|---|---|---|---|---|---|
| typ | all-zero | 146.0 | 1141 | 1186 | 0.962 | 67 |
| typ | all-one | 150.9 | 1110 | 1116 | 0.994 | 71 |
| typ | random | 143.5 | 1130 | 1167 | 0.968 | 68 |
| slow | all-zero | 237.9 | 1882 | 1951 | 0.965 | 41 |
| slow | all-one | 245.9 | 1824 | 1835 | 0.994 | 43 |
| slow | random | 228.6 | 1863 | 1919 | 0.971 | 41 |

Every figure above comes from a bench whose verdict passed; the results, verdicts included, are in tests/cases/pipeline_benches.json. Convergence plot: build/png/tuning_convergence.png.
