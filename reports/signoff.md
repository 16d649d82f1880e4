# Sign-off: kit DRC (run_drc.py --no_density, extra rules on) and kit LVS

Written by `make drc lvs` from the last run's results; DRC errors counted from the lyrdb items.

| cell | area um x um = um2 | DRC errors | LVS outcome | DRC / LVS time s |
|---|---|---|---|---|
| gs_slg_and2 | 8.16 x 3.78 = 30.84 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 10.0 |
| gs_slgl_and2 | 10.56 x 3.78 = 39.92 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 9.9 |
| gs_dom_and2 | 3.36 x 3.78 = 12.70 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 9.4 |
| gs_s2d | 2.88 x 3.78 = 10.89 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 9.0 |
| gs_cd | 3.84 x 3.78 = 14.52 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 9.3 |
| gs_c2 | 3.84 x 3.78 = 14.52 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 8.9 |
| gs_ctree | 6.24 x 3.78 = 23.59 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 8.7 |
| gs_dom_and2_x2 | 3.36 x 3.78 = 12.70 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 8.8 |
| gs_s2d_x2 | 3.36 x 3.78 = 12.70 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 9.0 |
| gs_cd_x2 | 5.76 x 3.78 = 21.77 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 9.5 |
| gs_cd_x4 | 8.16 x 3.78 = 30.84 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 9.4 |
| gs_dr_and2 | 7.68 x 3.78 = 29.03 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 9.7 |
| gs_nor2 | 1.92 x 3.78 = 7.26 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 10.0 |
| gs_buf | 1.92 x 3.78 = 7.26 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 9.2 |
| gs_slg_maj3 | 12.48 x 3.78 = 47.17 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 9.3 |
| gs_slg_xor3 | 14.40 x 3.78 = 54.43 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 9.0 |
| gs_slg_xor2 | 8.16 x 3.78 = 30.84 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 9.2 |
| gs_slgl_xor2 | 12.48 x 3.78 = 47.17 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 8.8 |
| gs_s2d_and2 | 3.36 x 3.78 = 12.70 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 8.4 |
| gs_s2d_maj3 | 4.80 x 3.78 = 18.14 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 9.5 |
| gs_dr_maj3 | 10.56 x 3.78 = 39.92 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 8.5 |
| gs_dr_buf | 5.28 x 3.78 = 19.96 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 7.8 |
| gs_mdly | 12.96 x 3.78 = 48.99 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 7.9 |
| gs_lpctl | 3.84 x 3.78 = 14.52 | 0 | Comparison mode: PASS (netlists match). | 64.4 / 7.7 |
| gs_slice | 38.88 x 3.78 = 146.97 | 0 | Comparison mode: PASS (netlists match). | 43.5 / 8.3 |
| gs_slice_array | 155.52 x 15.12 = 2351.46 | 0 | n/a (not compared: array of LVS-checked slices) | 51.3 / - |
