# Originality: XOR against every sg13g2_stdcell cell

Written by `make originality`. Activ, GatPoly and Metal1, each of our cells as drawn and mirrored (x, y, both) against each of the kit's 84 cells aligned at the origin; the difference is the XOR area summed over the three layers. An area of 0 would mean a copied cell.

| cell | closest kit cell | orientation | XOR area um2 |
|---|---|---|---|
| gs_slg_and2 | sg13g2_ebufn_2 | as drawn | 38.3319 |
| gs_slgl_and2 | sg13g2_fill_8 | as drawn | 45.6782 |
| gs_dom_and2 | sg13g2_and4_1 | as drawn | 15.1536 |
| gs_s2d | sg13g2_and4_1 | as drawn | 14.7495 |
| gs_cd | sg13g2_ebufn_2 | as drawn | 14.1224 |
| gs_c2 | sg13g2_and4_1 | as drawn | 19.2695 |
| gs_ctree | sg13g2_dlhrq_1 | as drawn | 22.1654 |
