# Tuning: least energy per data set at 1.2 V

Written by `make tune` (the main job). Pipeline bench: 3 self-timed stages of extracted cells, 1 dual-rail + 3 single-rail bits each, LFSR source (seed 0xb5) and zero-delay sink. Search benches run 40 ns, reported figures 80 ns; the first 3 cycles are start-up and not averaged.

Conditions on every candidate: robustness margin > 0 in every stage; the PS0 relation 3 tEval + 2 tCD + tPrech within 10% of the simulated cycle (it ignores the data dependence of each cycle, the source and sink, and the SLGL stage's asymmetry, which together move it a few per cent; a larger gap means the cycle is set by something the relation does not know, such as a stage waiting on a late non-critical bit); cycle no slower than 100 ps; correct data at every stage; keeper and charge-sharing checks at fast and slow; widths on the rule grid within the row's bands.

## Sizes

| variable | start | chosen |
|---|---|---|
| wk_s2d (gs_s2d) | 0.445 | 0.445 |
| lk_s2d (gs_s2d) | 0.22 | 0.22 |

No candidate met every condition: the sizes stayed as they were.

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

Candidates evaluated: 5 (0 met every condition) in 0 s of search on 6 workers (300.0 candidates per minute); whole run 0 s. Convergence plot: build/png/tuning_convergence.png.
