# Pin access on the tracks

Written by `python -m gigaslice pincheck` from the committed LEF view, the project's tracks file
and the Via1 forms of the kit's tech LEF. An access point is a Via1 of one of the kit's forms with its
origin on a Metal2 track (x = 0.48 k) of the placed cell and y on the manufacturing grid: its Metal1
inside the pin's, its Metal2 at Mn.b from the cell's other Metal2, its cut at V1.b from every Via1,
and a minimum-width Metal2 wire along the track reaching the top or the bottom of the cell at Mn.b.
Counted in each orientation a placer uses (N, FN, S, FS): the Metal2 tracks with an access point,
and the Metal1 tracks (y on a Metal1 track) with one; the count of tracks is the larger. A pin passes
with one track in every orientation, a pin of a multiplier's cell (APCDP and lookahead styles) with two.

**Failing pins: 1 of 125 signal pins** (no on-track Via1 access point in every orientation: 0; of the multipliers' cells, fewer than two tracks: 1).

| cell | multiplier's cell | signal pins | on a track in every orientation | least count of tracks | failing pins |
|---|---|---|---|---|---|
| gs_slg_and2 | yes | 7 | 7 | 2 | - |
| gs_slgl_and2 | yes | 9 | 9 | 2 | - |
| gs_dom_and2 | no | 4 | 4 | 2 | - |
| gs_s2d | yes | 4 | 4 | 2 | - |
| gs_cd | yes | 3 | 3 | 2 | - |
| gs_c2 | no | 3 | 3 | 2 | - |
| gs_ctree | no | 4 | 4 | 1 | - |
| gs_dom_and2_x2 | no | 4 | 4 | 2 | - |
| gs_s2d_x2 | no | 4 | 4 | 2 | - |
| gs_cd_x2 | yes | 3 | 3 | 2 | - |
| gs_cd_x4 | yes | 3 | 3 | 1 | D_T |
| gs_dr_and2 | yes | 7 | 7 | 2 | - |
| gs_nor2 | no | 3 | 3 | 2 | - |
| gs_buf | no | 2 | 2 | 2 | - |
| gs_slg_maj3 | yes | 9 | 9 | 2 | - |
| gs_slg_xor3 | yes | 9 | 9 | 2 | - |
| gs_slg_xor2 | yes | 7 | 7 | 2 | - |
| gs_slgl_xor2 | yes | 9 | 9 | 2 | - |
| gs_s2d_and2 | yes | 5 | 5 | 2 | - |
| gs_s2d_maj3 | yes | 6 | 6 | 2 | - |
| gs_dr_maj3 | yes | 9 | 9 | 2 | - |
| gs_dr_buf | yes | 5 | 5 | 2 | - |
| gs_mdly | yes | 3 | 3 | 2 | - |
| gs_lpctl | yes | 3 | 3 | 2 | - |

## Failing pins

- gs_cd_x4 pin D_T: fewer than 2 tracks with a Via1 access point (a multiplier's cell) (N FN S FS: 1 Metal2, 0 Metal1 tracks)

## The kit's cells (measured, not a gate)

The kit's cells: 267 of 283 signal pins of the kit's 84 cells have an on-track Via1 access point in every orientation, least count of tracks 0; without one: sg13g2_a221oi_1 A2, sg13g2_and4_1 D, sg13g2_antennanp A, sg13g2_dlhrq_1 GATE, sg13g2_dlhrq_1 RESET_B, sg13g2_dllr_1 Q_N, sg13g2_nand4_1 B, sg13g2_nand4_1 A, sg13g2_sdfbbp_1 Q_N, sg13g2_sdfbbp_1 SET_B, sg13g2_sdfbbp_1 D, sg13g2_sdfbbp_1 SCE, sg13g2_sdfbbp_1 SCD, sg13g2_sdfbbp_1 CLK, sg13g2_slgcp_1 GATE, sg13g2_xor2_1 X.
