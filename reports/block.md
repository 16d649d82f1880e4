# Routed block: apcdp_block

Written by `make block` (gigaslice/block.py) from the last run: block/apcdp_block.v (three APCDP
stages, one dual-rail critical bit and four single-rail bits, PS0-style output completion) through
OpenROAD-flow-scripts on ihp-sg13g2 with views/, the cells' GDS and the kit's tracks (block/library.mk);
sign-off on the merged GDS with the kit's decks.

| item | value |
|---|---|
| die / core | 100.0 x 100.0 um / 3375 um2 |
| standard-cell area, utilisation | 492 um2, 15 % |
| worst slack (typ, routed parasitics) | setup 1.440 ns, hold 2.316 ns |
| our cells on reported paths | gs_buf, gs_c2, gs_cd, gs_cd_x2, gs_cd_x4, gs_ctree, gs_dom_and2, gs_dom_and2_x2, gs_dr_and2, gs_nor2, gs_s2d, gs_s2d_x2, gs_slg_and2, gs_slgl_and2 |
| DRC (run_drc.py --no_density) | 0 errors  |
| LVS (run_lvs.py --run_mode=deep, fill cells included) | Comparison mode: PASS (netlists match). |
| detailed router's violations after each iteration | 31 12 6 0 |
| flow time (synthesis to final GDS, 2 cores) | 122 s |
| sign-off time | DRC 66 s, LVS 11 s |

## Cells by master

| master | count |
|---|---|
| gs_buf | 1 |
| gs_c2 | 1 |
| gs_cd | 1 |
| gs_cd_x2 | 1 |
| gs_cd_x4 | 1 |
| gs_ctree | 1 |
| gs_dom_and2 | 11 |
| gs_dom_and2_x2 | 1 |
| gs_dr_and2 | 1 |
| gs_nor2 | 4 |
| gs_s2d | 5 |
| gs_s2d_x2 | 1 |
| gs_slg_and2 | 2 |
| gs_slgl_and2 | 1 |
| sg13g2_fill_1 (kit) | 15 |
| sg13g2_fill_2 (kit) | 787 |

OpenSTA output (worst paths, then one through each of our cells they miss; checks): reports/block_timing.txt.
