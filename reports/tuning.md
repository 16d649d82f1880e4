# Tuning: least energy per data set at 1.2 V

Written by `make tune` (the main job). Pipeline bench: 3 self-timed stages of extracted cells, 1 dual-rail + 3 single-rail bits each, LFSR source (seed 0xb5) and zero-delay sink. Search benches run 40 ns, reported figures 80 ns; the first 3 cycles are start-up and not averaged.

Conditions on every candidate: robustness margin > 0 in every stage; the PS0 relation 3 tEval + 2 tCD + tPrech within 10% of the simulated cycle (it ignores the data dependence of each cycle, the source and sink, and the SLGL stage's asymmetry, which together move it a few per cent; a larger gap means the cycle is set by something the relation does not know, such as a stage waiting on a late non-critical bit); cycle no slower than 1777 ps; correct data at every stage; keeper and charge-sharing checks at fast and slow; widths on the rule grid within the row's bands.

## Sizes

| variable | start | chosen |
|---|---|---|
| wpre (gs_dom_and2, gs_s2d, gs_slg_and2, gs_slgl_and2) | 0.345 | 0.345 |
| wf (gs_dom_and2, gs_slg_and2, gs_slgl_and2) | 0.7 | 0.7 |
| wk (gs_dom_and2, gs_slg_and2, gs_slgl_and2) | 0.3 | 0.3 |
| lk (gs_dom_and2, gs_slg_and2, gs_slgl_and2) | 0.34 | 0.34 |
| wf_s2d (gs_s2d) | 0.4 | 0.4 |
| wk_s2d (gs_s2d) | 0.375 | 0.375 |
| lk_s2d (gs_s2d) | 0.33 | 0.33 |
| bn0 (gs_cd) | 0.685 | 0.685 |
| bp0 (gs_cd) | 0.525 | 0.525 |
| bn1 (gs_cd) | 0.305 | 0.305 |
| bp1 (gs_cd) | 0.45 | 0.45 |

## Energy per cycle (fJ) and cycle (ps)

| corner | pattern | tuned | hand-sized start | PS0-style reference (same cells) |
|---|---|---|---|---|
| typ | all-zero | 251.5 fJ, 1620 ps | 300.7 fJ, 1701 ps | 1031.9 fJ, 2629 ps |
| typ | all-one | 724.0 fJ, 1819 ps | 848.2 fJ, 1866 ps | 1121.9 fJ, 2780 ps |
| typ | random | 385.4 fJ, 1747 ps | 455.2 fJ, 1788 ps | 1145.8 fJ, 2683 ps |
| slow | all-zero | 202.3 fJ, 2687 ps | 248.9 fJ, 3034 ps | 830.5 fJ, 4316 ps |
| slow | all-one | 588.3 fJ, 3037 ps | 702.6 fJ, 3337 ps | 904.4 fJ, 4567 ps |
| slow | random | 262.8 fJ, 2839 ps | 413.5 fJ, 3216 ps | 837.0 fJ, 4347 ps |

## Constraint slack of the tuned slice

| corner | pattern | worst margin ps | PS0 predicted ps | simulated cycle ps | ratio |
|---|---|---|---|---|---|
| typ | all-zero | 252.5 | 1569 | 1620 | 0.969 |
| typ | all-one | 75.6 | 1754 | 1819 | 0.965 |
| typ | random | 29.9 | 1688 | 1747 | 0.967 |
| slow | all-zero | 419.0 | 2606 | 2687 | 0.970 |
| slow | all-one | 115.1 | 2936 | 3037 | 0.967 |
| slow | random | 46.4 | 2750 | 2839 | 0.969 |

Sign-off of the chosen cells: gs_slg_and2 DRC 0 / LVS match, gs_slgl_and2 DRC 0 / LVS match, gs_dom_and2 DRC 0 / LVS match, gs_s2d DRC 0 / LVS match, gs_cd DRC 0 / LVS match

Candidates evaluated: 66 (23 met every condition), 1 of them from the cache of an earlier run. Search wall time 280 s on 8 workers (14.1 candidates per minute); the candidates' benches took 1248 s of worker time when they were computed (18.9 s each). Whole run 416 s. Convergence plot: build/png/tuning_convergence.png.
