# Cells beside their nearest sg13g2_stdcell counterparts

Written by `make sim`. Same stimulus as the model check, 5 fF per output, 50 ps edges, typ corner. Ours: Magic extraction (R, C, pre_layout=0). Kit: its SPICE netlists with the model's default pre_layout=1 estimated parasitics. Delay: slowest output change in the sequence; energy: supply energy over the sequence per input event; leakage: mean static supply power over the sequence's input states, each a DC operating point. The kit equivalents are static: they neither precharge nor hold, so they do less work; the domino cells pay for the precharge clock on every operation.

| cell | kit equivalent | area um2 ours / kit | delay ps ours / kit | energy fJ/op ours / kit | leakage nW ours / kit | FETs ours / kit | total FET width um ours / kit | area per FET um2 ours / kit |
|---|---|---|---|---|---|---|---|---|
| gs_slg_and2 | sg13g2_and2_1 + sg13g2_or2_1 + sg13g2_a22oi_1 + sg13g2_inv_1 | 30.84 / 34.47 | 181.9 / 152.6 | 5.45 / 10.64 | 1.267 / 2.041 | 17 / 22 | 8.05 / 18.76 | 1.81 / 1.57 |
| gs_slgl_and2 | sg13g2_or2_1 + sg13g2_and3_1 + sg13g2_or2_1 + sg13g2_a22oi_1 + sg13g2_inv_1 + sg13g2_and2_1 | 39.92 / 56.25 | 248.9 / 189.4 | 5.67 / 15.17 | 5.001 / 3.581 | 18 / 36 | 9.47 / 29.7 | 2.22 / 1.56 |
| gs_dom_and2 | sg13g2_and2_1 | 12.7 / 9.07 | 165.9 / 91.8 | 1.44 / 1.54 | 0.283 / 0.618 | 7 / 6 | 2.825 / 4.82 | 1.81 / 1.51 |
| gs_s2d | sg13g2_nand2_1 + sg13g2_inv_1 | 10.89 / 12.7 | 221.2 / 112.3 | 4.87 / 3.68 | 0.251 / 0.483 | 6 / 6 | 2.935 / 5.58 | 1.81 / 2.12 |
| gs_cd | sg13g2_nor2_1 + sg13g2_buf_1 | 14.52 / 14.52 | 126.2 / 129.1 | 10.54 / 14.1 | 0.251 / 0.425 | 8 / 8 | 4.8 / 6.97 | 1.81 / 1.81 |
| gs_c2 | sg13g2_or2_1 + sg13g2_and2_1 + sg13g2_a21o_1 | 14.52 / 30.84 | 129.3 / 232.5 | 5.69 / 15.64 | 0.462 / 2.406 | 12 / 20 | 5.9 / 16.24 | 1.21 / 1.54 |
| gs_ctree | sg13g2_or3_1 + sg13g2_and3_1 + sg13g2_a21o_1 | 23.59 / 38.1 | 187.8 / 280.0 | 4.76 / 13.48 | 0.303 / 2.791 | 16 / 24 | 7.9 / 19.59 | 1.47 / 1.59 |
| gs_dom_and2_x2 | sg13g2_and2_2 | 12.7 / 10.89 | 118.9 / 98.2 | 1.8 / 1.96 | 0.465 / 0.696 | 7 / 6 | 4.945 / 6.68 | 1.81 / 1.81 |
| gs_s2d_x2 | sg13g2_nand2_1 + sg13g2_inv_2 | 12.7 / 14.52 | 198.8 / 112.3 | 5.19 / 4.51 | 0.274 / 0.56 | 6 / 6 | 4.02 / 7.44 | 2.12 / 2.42 |
| gs_cd_x2 | sg13g2_nor2_1 + sg13g2_buf_2 | 21.77 / 16.33 | 128.1 / 131.2 | 23.36 / 17.6 | 0.466 / 0.49 | 8 / 8 | 11.89 / 9.08 | 2.72 / 2.04 |
| gs_cd_x4 | sg13g2_nor2_1 + sg13g2_buf_4 | 30.84 / 21.77 | 159.0 / 150.5 | 36.9 / 25.18 | 0.692 / 0.633 | 8 / 8 | 18.39 / 13.58 | 3.86 / 2.72 |
| gs_dr_and2 | sg13g2_and2_1 + sg13g2_or2_1 | 29.03 / 18.14 | 126.3 / 116.2 | 4.15 / 4.15 | 0.676 / 0.839 | 14 / 12 | 7.09 / 9.46 | 2.07 / 1.51 |
| gs_nor2 | sg13g2_nor2_1 | 7.26 / 7.26 | 95.6 / 70.0 | 5.38 / 6.5 | 0.098 / 0.319 | 4 / 4 | 1.8 / 3.72 | 1.81 / 1.81 |
| gs_buf | sg13g2_buf_2 | 7.26 / 9.07 | 68.0 / 66.3 | 7.9 / 12.37 | 0.074 / 0.169 | 4 / 4 | 2.5 / 5.36 | 1.81 / 2.27 |
| gs_slg_maj3 | sg13g2_or2_1 + sg13g2_and2_1 + sg13g2_a21o_1 + sg13g2_inv_1 | 47.17 / 36.29 | 209.7 / 205.0 | 4.88 / 6.1 | 4.129 / 1.265 | 21 / 22 | 11.49 / 18.1 | 2.25 / 1.65 |
| gs_slg_xor3 | sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_xnor2_1 | 54.43 / 43.55 | 202.2 / 279.0 | 4.9 / 9.38 | 3.208 / 2.565 | 19 / 30 | 10.39 / 25.9 | 2.86 / 1.45 |
| gs_slg_xor2 | sg13g2_xor2_1 + sg13g2_xnor2_1 | 30.84 / 29.03 | 157.3 / 104.4 | 4.6 / 6.58 | 1.581 / 1.864 | 15 / 20 | 7.19 / 17.22 | 2.06 / 1.45 |
| gs_slgl_xor2 | sg13g2_xor2_1 + sg13g2_xnor2_1 | 47.17 / 29.03 | 254.7 / 104.1 | 4.82 / 4.26 | 4.578 / 1.688 | 17 / 20 | 8.49 / 17.22 | 2.77 / 1.45 |
| gs_s2d_and2 | sg13g2_nand2_1 + sg13g2_inv_1 | 12.7 / 12.7 | 250.8 / 122.8 | 2.44 / 2.16 | 0.356 / 0.709 | 7 / 6 | 3.445 / 5.58 | 1.81 / 2.12 |
| gs_s2d_maj3 | sg13g2_or2_1 + sg13g2_and2_1 + sg13g2_a21oi_1 + sg13g2_inv_1 | 18.14 / 32.66 | 260.9 / 191.2 | 4.74 / 8.97 | 0.741 / 1.449 | 10 / 20 | 5.045 / 16.9 | 1.81 / 1.63 |
| gs_dr_maj3 | sg13g2_or2_1 + sg13g2_and2_1 + sg13g2_a21o_1 + sg13g2_inv_1 | 39.92 / 36.29 | 155.9 / 205.0 | 4.62 / 7.31 | 1.344 / 1.359 | 19 / 22 | 9.29 / 18.1 | 2.1 / 1.65 |
| gs_dr_buf | sg13g2_buf_1 + sg13g2_buf_1 | 19.96 / 14.52 | 103.8 / 66.2 | 4.77 / 4.65 | 0.374 / 0.212 | 11 / 8 | 5.29 / 6.5 | 1.81 / 1.81 |
| gs_mdly | sg13g2_dlygate4sd3_1 | 48.99 / 16.33 | 475.5 / 369.0 | 11.27 / 8.02 | 0.74 / 0.395 | 26 / 8 | 12.48 / 5.54 | 1.88 / 2.04 |
| gs_lpctl | sg13g2_nand2_1 + sg13g2_buf_2 | 14.52 / 16.33 | 116.4 / 110.7 | 6.47 / 9.16 | 0.398 / 0.761 | 8 / 8 | 5.4 / 9.08 | 1.81 / 2.04 |

## Area per transistor

The kit's median over its 79 sg13g2_stdcell cells with transistors (LEF SIZE over the device lines of its SPICE netlist): 1.633 um2. Ours, over 24 cells (schematic device lines; a device folded into fingers counts once, as a kit cell's ng fingers do): median 1.810 um2, above the kit's.

| cell | FETs | area um2 | area per FET um2 | against the kit's median |
|---|---|---|---|---|
| gs_c2 | 12 | 14.52 | 1.21 | at or below |
| gs_ctree | 16 | 23.59 | 1.47 | at or below |
| gs_slg_and2 | 17 | 30.84 | 1.81 | above |
| gs_dom_and2 | 7 | 12.7 | 1.81 | above |
| gs_s2d | 6 | 10.89 | 1.81 | above |
| gs_cd | 8 | 14.52 | 1.81 | above |
| gs_dom_and2_x2 | 7 | 12.7 | 1.81 | above |
| gs_nor2 | 4 | 7.26 | 1.81 | above |
| gs_buf | 4 | 7.26 | 1.81 | above |
| gs_s2d_and2 | 7 | 12.7 | 1.81 | above |
| gs_s2d_maj3 | 10 | 18.14 | 1.81 | above |
| gs_dr_buf | 11 | 19.96 | 1.81 | above |
| gs_lpctl | 8 | 14.52 | 1.81 | above |
| gs_mdly | 26 | 48.99 | 1.88 | above |
| gs_slg_xor2 | 15 | 30.84 | 2.06 | above |
| gs_dr_and2 | 14 | 29.03 | 2.07 | above |
| gs_dr_maj3 | 19 | 39.92 | 2.1 | above |
| gs_s2d_x2 | 6 | 12.7 | 2.12 | above |
| gs_slgl_and2 | 18 | 39.92 | 2.22 | above |
| gs_slg_maj3 | 21 | 47.17 | 2.25 | above |
| gs_cd_x2 | 8 | 21.77 | 2.72 | above |
| gs_slgl_xor2 | 17 | 47.17 | 2.77 | above |
| gs_slg_xor3 | 19 | 54.43 | 2.86 | above |
| gs_cd_x4 | 8 | 30.84 | 3.86 | above |

## Area of pins on the routing tracks

Every signal pin pad spans two routing tracks (two Metal2 tracks side by side, or two Metal1 tracks on one Metal2 track) so a block router has a Via1 spot on a track in every orientation (reports/pin_access.md). Area before: the width in the library's LEF before that change (tests/cases/cell_widths_before_tracks.csv), times the row height.

| cell | area before um2 | area now um2 | change |
|---|---|---|---|
| gs_slg_and2 | 25.4 | 30.84 | +21.4% |
| gs_slgl_and2 | 32.66 | 39.92 | +22.2% |
| gs_dom_and2 | 9.07 | 12.7 | +40.0% |
| gs_s2d | 10.89 | 10.89 | +0.0% |
| gs_cd | 12.7 | 14.52 | +14.3% |
| gs_c2 | 14.52 | 14.52 | +0.0% |
| gs_ctree | 18.14 | 23.59 | +30.0% |
| gs_dom_and2_x2 | 10.89 | 12.7 | +16.6% |
| gs_s2d_x2 | 10.89 | 12.7 | +16.6% |
| gs_cd_x2 | 19.96 | 21.77 | +9.1% |
| gs_cd_x4 | 21.77 | 30.84 | +41.7% |
| gs_dr_and2 | 25.4 | 29.03 | +14.3% |
| gs_nor2 | 7.26 | 7.26 | +0.0% |
| gs_buf | 7.26 | 7.26 | +0.0% |
| gs_slg_maj3 | 41.73 | 47.17 | +13.0% |
| gs_slg_xor3 | 38.1 | 54.43 | +42.9% |
| gs_slg_xor2 | 25.4 | 30.84 | +21.4% |
| gs_slgl_xor2 | 32.66 | 47.17 | +44.4% |
| gs_s2d_and2 | 9.07 | 12.7 | +40.0% |
| gs_s2d_maj3 | 16.33 | 18.14 | +11.1% |
| gs_dr_maj3 | 36.29 | 39.92 | +10.0% |
| gs_dr_buf | 18.14 | 19.96 | +10.0% |
| gs_mdly | 45.36 | 48.99 | +8.0% |
| gs_lpctl | 12.7 | 14.52 | +14.3% |
| all 24 cells | 502.59 | 602.38 | +19.9% |
