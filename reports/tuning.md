# Tuning: least energy per data set at 1.2 V

Written by `make tune` (the main job). Pipeline bench: 3 self-timed stages of extracted cells, 1 dual-rail + 3 single-rail bits each, LFSR source (seed 0xb5) and zero-delay sink. Search benches run 40 ns, reported figures 80 ns; the first 3 cycles are start-up and not averaged.

Conditions on every candidate: robustness margin > 0 in every stage; the PS0 relation 3 tEval + 2 tCD + tPrech within 10% of the simulated cycle (it ignores the data dependence of each cycle, the source and sink, and the SLGL stage's asymmetry, which together move it a few per cent; a larger gap means the cycle is set by something the relation does not know, such as a stage waiting on a late non-critical bit); cycle no slower than 1780 ps; correct data at every stage; keeper and charge-sharing checks at fast and slow; widths on the rule grid within the row's bands.

## Sizes

| variable | start | chosen |
|---|---|---|
| wpre (gs_dom_and2, gs_s2d, gs_slg_and2, gs_slgl_and2) | 0.325 | 0.345 |
| wf (gs_dom_and2, gs_slg_and2, gs_slgl_and2) | 0.8 | 0.7 |
| wk (gs_dom_and2, gs_slg_and2, gs_slgl_and2) | 0.355 | 0.3 |
| lk (gs_dom_and2, gs_slg_and2, gs_slgl_and2) | 0.22 | 0.34 |
| wf_s2d (gs_s2d) | 0.775 | 0.4 |
| wk_s2d (gs_s2d) | 0.445 | 0.375 |
| lk_s2d (gs_s2d) | 0.22 | 0.33 |
| bn0 (gs_cd) | 0.75 | 0.685 |
| bp0 (gs_cd) | 1.02 | 0.525 |
| bn1 (gs_cd) | 0.515 | 0.305 |
| bp1 (gs_cd) | 0.68 | 0.45 |

## Energy per cycle (fJ) and cycle (ps)

| corner | pattern | tuned | hand-sized start | PS0-style reference (same cells) |
|---|---|---|---|---|
| typ | all-zero | 253.0 fJ, 1630 ps | 302.9 fJ, 1706 ps | 1037.1 fJ, 2642 ps |
| typ | all-one | 726.3 fJ, 1828 ps | 850.8 fJ, 1871 ps | 1126.9 fJ, 2791 ps |
| typ | random | 388.5 fJ, 1757 ps | 459.0 fJ, 1794 ps | 1075.9 fJ, 2710 ps |
| slow | all-zero | 203.6 fJ, 2704 ps | 250.8 fJ, 3043 ps | 834.8 fJ, 4338 ps |
| slow | all-one | 590.1 fJ, 3053 ps | 704.9 fJ, 3347 ps | 908.7 fJ, 4585 ps |
| slow | random | 264.1 fJ, 2853 ps | 397.4 fJ, 3210 ps | 841.9 fJ, 4370 ps |

## Constraint slack of the tuned slice

| corner | pattern | worst margin ps | PS0 predicted ps | simulated cycle ps | ratio |
|---|---|---|---|---|---|
| typ | all-zero | 253.9 | 1578 | 1630 | 0.968 |
| typ | all-one | 76.6 | 1764 | 1828 | 0.965 |
| typ | random | 34.5 | 1698 | 1757 | 0.967 |
| slow | all-zero | 421.9 | 2622 | 2704 | 0.970 |
| slow | all-one | 116.9 | 2952 | 3053 | 0.967 |
| slow | random | 52.7 | 2766 | 2853 | 0.969 |

Sign-off of the chosen cells: gs_slg_and2 DRC 0 / LVS match, gs_slgl_and2 DRC 0 / LVS match, gs_dom_and2 DRC 0 / LVS match, gs_s2d DRC 0 / LVS match, gs_cd DRC 0 / LVS match

Candidates evaluated: 66 (11 met every condition), 1 of them from the cache of an earlier run. Search wall time 242 s on 8 workers (16.3 candidates per minute); the candidates' benches took 1145 s of worker time when they were computed (17.3 s each). Whole run 424 s. Convergence plot: build/png/tuning_convergence.png.
