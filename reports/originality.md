# Originality: XOR against every sg13g2_stdcell cell

Written by `make originality`. Activ, GatPoly and Metal1, each of our cells as drawn and mirrored (x, y, both) against each of the kit's 84 cells aligned at the origin; the difference is the XOR area summed over the three layers. An area of 0 would mean a copied cell.

| cell | closest kit cell | orientation | XOR area um2 |
|---|---|---|---|
| gs_slg_and2 | sg13g2_dlhrq_1 | mirror y | 26.9886 |
| gs_slgl_and2 | sg13g2_einvn_2 | mirror x | 35.0073 |
| gs_dom_and2 | sg13g2_or2_2 | as drawn | 10.2316 |
| gs_s2d | sg13g2_or2_1 | as drawn | 7.3643 |
| gs_cd | sg13g2_or2_2 | as drawn | 10.1949 |
| gs_c2 | sg13g2_dlygate4sd1_1 | mirror x | 10.8026 |
| gs_ctree | sg13g2_nand3b_1 | rotate 180 | 20.0789 |
| gs_dom_and2_x2 | sg13g2_or2_2 | as drawn | 9.3277 |
| gs_s2d_x2 | sg13g2_o21ai_1 | as drawn | 9.4748 |
| gs_cd_x2 | sg13g2_or4_2 | mirror x | 15.5837 |
| gs_cd_x4 | sg13g2_slgcp_1 | mirror x | 24.078 |
| gs_dr_and2 | sg13g2_dllrq_1 | rotate 180 | 24.9843 |
| gs_nor2 | sg13g2_antennanp | as drawn | 4.8183 |
| gs_buf | sg13g2_buf_1 | as drawn | 4.6433 |
| gs_slg_maj3 | sg13g2_dlhrq_1 | rotate 180 | 42.6541 |
| gs_slg_xor3 | sg13g2_and4_1 | rotate 180 | 48.2061 |
| gs_slg_xor2 | sg13g2_slgcp_1 | mirror y | 26.6239 |
| gs_slgl_xor2 | sg13g2_or2_1 | mirror x | 40.3757 |
| gs_s2d_and2 | sg13g2_or2_2 | as drawn | 9.2531 |
| gs_s2d_maj3 | sg13g2_fill_8 | as drawn | 14.697 |
| gs_dr_maj3 | sg13g2_or2_1 | as drawn | 34.8333 |
| gs_dr_buf | sg13g2_or2_2 | as drawn | 15.5765 |
| gs_mdly | sg13g2_or2_2 | as drawn | 43.2451 |
| gs_lpctl | sg13g2_and4_1 | as drawn | 9.902 |
