# Routing fixture of every cell

Written by `python -m gigaslice fixture --per-cell 3` (`make fixture`; gigaslice/fixture.py) from the run started 2026-12-17 17:50:39.

A generated design with 3 instance(s) of each of the 24 cells (seed 2024), abutted in rows in every orientation and placed by script, routed by OpenROAD-flow-scripts with the project's tracks (fixture/config.mk) and signed off on the merged GDS with the kit's decks.

| item | value |
|---|---|
| instances | 72 (3 per cell) |
| kit cells in the routed netlist besides fill | 0 |
| die | 94.08 x 102.06 um |
| placement kept by the flow | every instance |
| router violations per iteration | 190, 70, 47, 0 |
| router violations, final | 0 |
| DRC (run_drc.py --no_density, extra rules on) | 0 errors  |
| LVS (run_lvs.py --run_mode=deep, fill cells included) | match: Comparison mode: PASS (netlists match). |
| wall time (2 cores) | flow 578 s, DRC 87 s, LVS 11 s, total 677 s |

## Instances by cell

| cell | routed instances | orientations (final database) | distinct neighbours |
|---|---|---|---|
| gs_slg_and2 | 3 | FN 1 FS 1 N 1 | 5 |
| gs_slgl_and2 | 3 | FS 1 N 1 S 1 | 5 |
| gs_dom_and2 | 3 | FN 1 N 1 S 1 | 3 |
| gs_s2d | 3 | FN 1 FS 1 S 1 | 4 |
| gs_cd | 3 | FN 1 FS 1 N 1 | 5 |
| gs_c2 | 3 | FS 1 N 1 S 1 | 5 |
| gs_ctree | 3 | FN 1 N 1 S 1 | 5 |
| gs_dom_and2_x2 | 3 | FN 1 FS 1 S 1 | 4 |
| gs_s2d_x2 | 3 | FN 1 FS 1 N 1 | 4 |
| gs_cd_x2 | 3 | FS 1 N 1 S 1 | 3 |
| gs_cd_x4 | 3 | FN 1 N 1 S 1 | 4 |
| gs_dr_and2 | 3 | FN 1 FS 1 S 1 | 6 |
| gs_nor2 | 3 | FN 1 FS 1 N 1 | 4 |
| gs_buf | 3 | FS 1 N 1 S 1 | 5 |
| gs_slg_maj3 | 3 | FN 1 N 1 S 1 | 4 |
| gs_slg_xor3 | 3 | FN 1 FS 1 S 1 | 6 |
| gs_slg_xor2 | 3 | FN 1 FS 1 N 1 | 4 |
| gs_slgl_xor2 | 3 | FS 1 N 1 S 1 | 6 |
| gs_s2d_and2 | 3 | FN 1 N 1 S 1 | 6 |
| gs_s2d_maj3 | 3 | FN 1 FS 1 S 1 | 5 |
| gs_dr_maj3 | 3 | FN 1 FS 1 N 1 | 3 |
| gs_dr_buf | 3 | FS 1 N 1 S 1 | 5 |
| gs_mdly | 3 | FN 1 N 1 S 1 | 5 |
| gs_lpctl | 3 | FN 1 FS 1 S 1 | 5 |
