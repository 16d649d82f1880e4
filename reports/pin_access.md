# Pin access on the tracks

Written by `python -m gigaslice pincheck` from the committed LEF view, the project's tracks file
and the Via1 forms of the kit's tech LEF. An access point is a Via1 of one of the kit's forms with its
origin on a Metal2 track (x = 0.48 k) of the placed cell and y on the manufacturing grid: its Metal1
inside the pin's, its Metal2 at Mn.b from the cell's other Metal2, its cut at V1.b from every Via1,
and a minimum-width Metal2 wire along the track reaching the top or the bottom of the cell at Mn.b.
Counted in each orientation a placer uses (N, FN, S, FS): the Metal2 tracks with an access point,
and the Metal1 tracks (y on a Metal1 track) with one; the count of tracks is the larger. A pin passes
with one track in every orientation, a pin of a multiplier's cell (APCDP and lookahead styles) with two.

**Failing pins: 120 of 125 signal pins** (no on-track Via1 access point in every orientation: 97; of the multipliers' cells, fewer than two tracks: 23).

| cell | multiplier's cell | signal pins | on a track in every orientation | least count of tracks | failing pins |
|---|---|---|---|---|---|
| gs_slg_and2 | yes | 7 | 2 | 0 | A_T, A_F, B_T, B_F, PCB, Y_T, Y_F |
| gs_slgl_and2 | yes | 9 | 3 | 0 | A_T, A_F, B_T, B_F, EN_T, EN_F, PCB, Y_T, Y_F |
| gs_dom_and2 | no | 4 | 0 | 0 | A, B, PCB, Y |
| gs_s2d | yes | 4 | 3 | 0 | A, PCB, Y_T, Y_F |
| gs_cd | yes | 3 | 0 | 0 | D_T, D_F, Y |
| gs_c2 | no | 3 | 2 | 0 | Q |
| gs_ctree | no | 4 | 1 | 0 | A, B, Q |
| gs_dom_and2_x2 | no | 4 | 0 | 0 | A, B, PCB, Y |
| gs_s2d_x2 | no | 4 | 1 | 0 | A, PCB, Y_T |
| gs_cd_x2 | yes | 3 | 0 | 0 | D_T, D_F, Y |
| gs_cd_x4 | yes | 3 | 0 | 0 | D_T, D_F, Y |
| gs_dr_and2 | yes | 7 | 2 | 0 | A_T, A_F, B_T, B_F, PCB, Y_T, Y_F |
| gs_nor2 | no | 3 | 1 | 0 | D_F, Y |
| gs_buf | no | 2 | 0 | 0 | A, Y |
| gs_slg_maj3 | yes | 9 | 2 | 0 | A_T, A_F, B_T, B_F, C_T, C_F, PCB, Y_T, Y_F |
| gs_slg_xor3 | yes | 9 | 1 | 0 | A_T, A_F, B_T, B_F, C_T, C_F, PCB, S_T, S_F |
| gs_slg_xor2 | yes | 7 | 3 | 0 | A_T, A_F, B_T, B_F, PCB, S_T, S_F |
| gs_slgl_xor2 | yes | 9 | 1 | 0 | A_T, A_F, B_T, B_F, EN_T, EN_F, PCB, S_T, S_F |
| gs_s2d_and2 | yes | 5 | 0 | 0 | A, B, PCB, Y_T, Y_F |
| gs_s2d_maj3 | yes | 6 | 2 | 0 | A, B, C, PCB, Y_T, Y_F |
| gs_dr_maj3 | yes | 9 | 2 | 0 | A_T, A_F, B_T, B_F, C_T, C_F, PCB, Y_T, Y_F |
| gs_dr_buf | yes | 5 | 1 | 0 | A_T, A_F, PCB, Y_T, Y_F |
| gs_mdly | yes | 3 | 1 | 0 | A, PCB, Y |
| gs_lpctl | yes | 3 | 0 | 0 | R, PCB, Y |

## Failing pins

- gs_slg_and2 pin A_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_and2 pin A_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_and2 pin B_T: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 0 Metal1 tracks)
- gs_slg_and2 pin B_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_and2 pin PCB: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_and2 pin Y_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_and2 pin Y_F: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 1 Metal1 tracks)
- gs_slgl_and2 pin A_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slgl_and2 pin A_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slgl_and2 pin B_T: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 0 Metal1 tracks)
- gs_slgl_and2 pin B_F: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 0 Metal1 tracks)
- gs_slgl_and2 pin EN_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slgl_and2 pin EN_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slgl_and2 pin PCB: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 0 Metal1 tracks)
- gs_slgl_and2 pin Y_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slgl_and2 pin Y_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dom_and2 pin A: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dom_and2 pin B: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dom_and2 pin PCB: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dom_and2 pin Y: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_s2d pin A: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_s2d pin PCB: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 1 Metal1 tracks)
- gs_s2d pin Y_T: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 0 Metal1 tracks)
- gs_s2d pin Y_F: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 0 Metal1 tracks)
- gs_cd pin D_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_cd pin D_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_cd pin Y: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_c2 pin Q: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_ctree pin A: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_ctree pin B: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_ctree pin Q: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dom_and2_x2 pin A: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dom_and2_x2 pin B: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dom_and2_x2 pin PCB: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dom_and2_x2 pin Y: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_s2d_x2 pin A: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_s2d_x2 pin PCB: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_s2d_x2 pin Y_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_cd_x2 pin D_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_cd_x2 pin D_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_cd_x2 pin Y: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_cd_x4 pin D_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_cd_x4 pin D_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_cd_x4 pin Y: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dr_and2 pin A_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dr_and2 pin A_F: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 0 Metal1 tracks)
- gs_dr_and2 pin B_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dr_and2 pin B_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dr_and2 pin PCB: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dr_and2 pin Y_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dr_and2 pin Y_F: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 0 Metal1 tracks)
- gs_nor2 pin D_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_nor2 pin Y: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_buf pin A: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_buf pin Y: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_maj3 pin A_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_maj3 pin A_F: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 1 Metal1 tracks)
- gs_slg_maj3 pin B_T: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 1 Metal1 tracks)
- gs_slg_maj3 pin B_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_maj3 pin C_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_maj3 pin C_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_maj3 pin PCB: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_maj3 pin Y_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_maj3 pin Y_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_xor3 pin A_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_xor3 pin A_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_xor3 pin B_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_xor3 pin B_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_xor3 pin C_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_xor3 pin C_F: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 0 Metal1 tracks)
- gs_slg_xor3 pin PCB: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_xor3 pin S_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_xor3 pin S_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_xor2 pin A_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_xor2 pin A_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_xor2 pin B_T: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 1 Metal1 tracks)
- gs_slg_xor2 pin B_F: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 0 Metal1 tracks)
- gs_slg_xor2 pin PCB: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_xor2 pin S_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slg_xor2 pin S_F: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 0 Metal1 tracks)
- gs_slgl_xor2 pin A_T: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 0 Metal1 tracks)
- gs_slgl_xor2 pin A_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slgl_xor2 pin B_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slgl_xor2 pin B_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slgl_xor2 pin EN_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slgl_xor2 pin EN_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slgl_xor2 pin PCB: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slgl_xor2 pin S_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_slgl_xor2 pin S_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_s2d_and2 pin A: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_s2d_and2 pin B: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_s2d_and2 pin PCB: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_s2d_and2 pin Y_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_s2d_and2 pin Y_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_s2d_maj3 pin A: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 0 Metal1 tracks)
- gs_s2d_maj3 pin B: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 0 Metal1 tracks)
- gs_s2d_maj3 pin C: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_s2d_maj3 pin PCB: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_s2d_maj3 pin Y_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_s2d_maj3 pin Y_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dr_maj3 pin A_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dr_maj3 pin A_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dr_maj3 pin B_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dr_maj3 pin B_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dr_maj3 pin C_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dr_maj3 pin C_F: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 0 Metal1 tracks)
- gs_dr_maj3 pin PCB: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dr_maj3 pin Y_T: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 0 Metal1 tracks)
- gs_dr_maj3 pin Y_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dr_buf pin A_T: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 1 Metal1 tracks)
- gs_dr_buf pin A_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dr_buf pin PCB: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dr_buf pin Y_T: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_dr_buf pin Y_F: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_mdly pin A: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_mdly pin PCB: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_mdly pin Y: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 0 Metal1 tracks)
- gs_lpctl pin R: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_lpctl pin PCB: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)
- gs_lpctl pin Y: no Via1 access point on a Metal2 track (N FN S FS: 0 Metal2, 0 Metal1 tracks)

## The kit's cells (measured, not a gate)

The kit's cells: 267 of 283 signal pins of the kit's 84 cells have an on-track Via1 access point in every orientation, least count of tracks 0; without one: sg13g2_a221oi_1 A2, sg13g2_and4_1 D, sg13g2_antennanp A, sg13g2_dlhrq_1 GATE, sg13g2_dlhrq_1 RESET_B, sg13g2_dllr_1 Q_N, sg13g2_nand4_1 B, sg13g2_nand4_1 A, sg13g2_sdfbbp_1 Q_N, sg13g2_sdfbbp_1 SET_B, sg13g2_sdfbbp_1 D, sg13g2_sdfbbp_1 SCE, sg13g2_sdfbbp_1 SCD, sg13g2_sdfbbp_1 CLK, sg13g2_slgcp_1 GATE, sg13g2_xor2_1 X.
