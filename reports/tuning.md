# Tuning: least energy per data set at 1.2 V

Written by `make tune` (the main job). Pipeline bench: 3 self-timed stages of extracted cells, 1 dual-rail + 3 single-rail bits each, LFSR source (seed 0xb5) and zero-delay sink. Search benches run 40 ns, reported figures 80 ns; the first 3 cycles are start-up and not averaged.

Conditions on every candidate: robustness margin > 0 in every stage; the PS0 relation 3 tEval + 2 tCD + tPrech within 10% of the simulated cycle (it ignores the data dependence of each cycle, the source and sink, and the SLGL stage's asymmetry, which together move it a few per cent; a larger gap means the cycle is set by something the relation does not know, such as a stage waiting on a late non-critical bit); cycle no slower than 1780 ps; correct data at every stage; keeper and charge-sharing checks at fast and slow; widths on the rule grid within the row's bands.

## Sizes

| variable | start | chosen |
|---|---|---|
| wk (gs_dom_and2, gs_s2d, gs_slg_and2, gs_slgl_and2) | 0.3 | 0.3 |
| lk (gs_dom_and2, gs_s2d, gs_slg_and2, gs_slgl_and2) | 0.13 | 0.13 |

## Energy per cycle (fJ) and cycle (ps)

| corner | pattern | tuned | hand-sized start | PS0-style reference (same cells) |
|---|---|---|---|---|
| typ | all-zero | - | - | - |
| typ | all-one | - | - | - |
| typ | random | - | - | - |
| slow | all-zero | - | - | - |
| slow | all-one | - | - | - |
| slow | random | - | - | - |

## Constraint slack of the tuned slice

| corner | pattern | worst margin ps | PS0 predicted ps | simulated cycle ps | ratio |
|---|---|---|---|---|---|

Candidates evaluated: 6 (1 met every condition) in 41 s of search on 8 workers (8.8 candidates per minute); whole run 41 s. Convergence plot: build/png/tuning_convergence.png.
