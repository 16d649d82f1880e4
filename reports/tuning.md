# Tuning: least energy per data set at 1.2 V

Written by `make tune` (the main job). Pipeline bench: 3 self-timed stages of extracted cells, 1 dual-rail + 3 single-rail bits each, LFSR source (seed 0xb5) and zero-delay sink. Search benches run 40 ns, reported figures 80 ns; the first 3 cycles are start-up and not averaged.

Conditions on every candidate: robustness margin > 0 in every stage; the PS0 relation 3 tEval + 2 tCD + tPrech within 10% of the simulated cycle (it ignores the data dependence of each cycle, the source and sink, and the SLGL stage's asymmetry, which together move it a few per cent; a larger gap means the cycle is set by something the relation does not know, such as a stage waiting on a late non-critical bit); cycle no slower than 1780 ps; correct data at every stage; keeper and charge-sharing checks at fast and slow; widths on the rule grid within the row's bands.

## Sizes

| variable | start | chosen |
|---|---|---|
| wpre (gs_dom_and2, gs_s2d, gs_slg_and2, gs_slgl_and2) | 0.5 | 0.325 |
| wf (gs_dom_and2, gs_slg_and2, gs_slgl_and2) | 0.8 | 0.8 |
| wk (gs_dom_and2, gs_slg_and2, gs_slgl_and2) | 0.3 | 0.355 |
| lk (gs_dom_and2, gs_slg_and2, gs_slgl_and2) | 0.13 | 0.22 |
| wf_s2d (gs_s2d) | 0.5 | 0.775 |
| wk_s2d (gs_s2d) | 0.3 | 0.445 |
| lk_s2d (gs_s2d) | 0.13 | 0.22 |
| bn0 (gs_cd) | 0.4 | 0.75 |
| bp0 (gs_cd) | 0.8 | 1.02 |
| bn1 (gs_cd) | 0.8 | 0.515 |
| bp1 (gs_cd) | 1.3 | 0.68 |

## Energy per cycle (fJ) and cycle (ps)

| corner | pattern | tuned | hand-sized start | PS0-style reference (same cells) |
|---|---|---|---|---|
| typ | all-zero | 277.7 fJ, 1585 ps | 302.9 fJ, 1706 ps | 1120.2 fJ, 2715 ps |
| typ | all-one | 777.8 fJ, 1670 ps | 850.8 fJ, 1871 ps | 1216.8 fJ, 2887 ps |
| typ | random | 433.1 fJ, 1630 ps | 459.0 fJ, 1794 ps | 1131.1 fJ, 2759 ps |
| slow | all-zero | 225.6 fJ, 2685 ps | 250.8 fJ, 3043 ps | 908.2 fJ, 4499 ps |
| slow | all-one | 639.4 fJ, 2834 ps | 704.9 fJ, 3347 ps | 987.9 fJ, 4784 ps |
| slow | random | 312.5 fJ, 2748 ps | 397.4 fJ, 3210 ps | 937.7 fJ, 4530 ps |

## Constraint slack of the tuned slice

| corner | pattern | worst margin ps | PS0 predicted ps | simulated cycle ps | ratio |
|---|---|---|---|---|---|
| typ | all-zero | 197.7 | 1529 | 1585 | 0.965 |
| typ | all-one | 124.1 | 1623 | 1670 | 0.972 |
| typ | random | 72.7 | 1584 | 1630 | 0.972 |
| slow | all-zero | 324.6 | 2610 | 2685 | 0.972 |
| slow | all-one | 206.4 | 2757 | 2834 | 0.973 |
| slow | random | 148.4 | 2683 | 2748 | 0.976 |

Sign-off of the chosen cells: gs_slg_and2 DRC 0 / LVS match, gs_slgl_and2 DRC 0 / LVS match, gs_dom_and2 DRC 0 / LVS match, gs_s2d DRC 0 / LVS match, gs_cd DRC 0 / LVS match

Candidates evaluated: 66 (17 met every condition) in 0 s of search on 8 workers (3960.0 candidates per minute); whole run 21 s. Convergence plot: build/png/tuning_convergence.png.
