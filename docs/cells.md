# gigaslice cells

Written by `make sim` (gigaslice/datasheet.py): sizes from the generated layout, transistors from the schematic (written from the circuit) with the cell's parameters, delay, energy and leakage measured on the extracted cell at typ (1.20 V, 25 C) on the bench of reports/kit_comparison.md. Timing tables per corner: views/*.lib.

## gs_slg_and2

Dual-rail synchronizing AND (SLG): one pull-down path per valid input pattern, each three devices deep (data, data, footer), so evaluation delay barely depends on data. Each rail has its own footer, which keeps the two halves' layouts apart. Y_T = A_T.B_T ; Y_F = A_T.B_F + A_F.(B_T + B_F). XT/XF are the dynamic nodes.

![gs_slg_and2](../build/png/gs_slg_and2.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `Y_T = (A_T.B_T.PCB); Y_F = (((A_T.B_F) + (A_F.(B_T + B_F))).PCB)` |
| inputs / outputs | A_T, A_F, B_T, B_F, PCB / Y_T, Y_F |
| size | 8.16 x 3.78 um = 30.84 um2 (17 sites) |
| transistors, total width | 17, 8.050 um |
| area per transistor | 1.81 um2 |
| slowest output change at typ, 5 fF | 181.9 ps |
| energy per input event at typ | 5.45 fJ |
| leakage at typ (mean over held states) | 1.267 nW |
| nearest kit cells | sg13g2_and2_1 + sg13g2_or2_1 + sg13g2_a22oi_1 + sg13g2_inv_1 |

## gs_slgl_and2

SLG with latch enable (SLGL): the footer path passes through EN_T || EN_F, so the gate cannot evaluate until EN carries valid data. Every path is four devices deep; the two rails share the enable pair and the footer through node f.

![gs_slgl_and2](../build/png/gs_slgl_and2.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `Y_T = (A_T.B_T.(EN_T + EN_F).PCB); Y_F = (((A_T.B_F) + (A_F.(B_T + B_F))).(EN_T + EN_F).PCB)` |
| inputs / outputs | A_T, A_F, B_T, B_F, EN_T, EN_F, PCB / Y_T, Y_F |
| size | 10.56 x 3.78 um = 39.92 um2 (22 sites) |
| transistors, total width | 18, 9.470 um |
| area per transistor | 2.22 um2 |
| slowest output change at typ, 5 fF | 248.9 ps |
| energy per input event at typ | 5.67 fJ |
| leakage at typ (mean over held states) | 5.001 nW |
| nearest kit cells | sg13g2_or2_1 + sg13g2_and3_1 + sg13g2_or2_1 + sg13g2_a22oi_1 + sg13g2_inv_1 + sg13g2_and2_1 |

## gs_dom_and2

Single-rail footed domino AND2 with keeper. X is the dynamic node, Y = A.B in evaluate.

![gs_dom_and2](../build/png/gs_dom_and2.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `Y = (A.B.PCB)` |
| inputs / outputs | A, B, PCB / Y |
| size | 3.36 x 3.78 um = 12.70 um2 (7 sites) |
| transistors, total width | 7, 2.825 um |
| area per transistor | 1.81 um2 |
| slowest output change at typ, 5 fF | 165.9 ps |
| energy per input event at typ | 1.44 fJ |
| leakage at typ (mean over held states) | 0.283 nW |
| nearest kit cells | sg13g2_and2_1 |

## gs_s2d

Single-rail to dual-rail encoding converter (APCDP Fig. 11b): precharge gives (Y_T, Y_F) = (0, 1); in evaluate A=1 pulls the dynamic node Y_F down directly and Y_T = not Y_F follows, giving (1, 0).

![gs_s2d](../build/png/gs_s2d.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `Y_T = (A.PCB); Y_F = !(A.PCB)` |
| inputs / outputs | A, PCB / Y_T, Y_F |
| size | 2.88 x 3.78 um = 10.89 um2 (6 sites) |
| transistors, total width | 6, 2.935 um |
| area per transistor | 1.81 um2 |
| slowest output change at typ, 5 fF | 221.2 ps |
| energy per input event at typ | 4.87 fJ |
| leakage at typ (mean over held states) | 0.251 nW |
| nearest kit cells | sg13g2_nand2_1 + sg13g2_inv_1 |

## gs_cd

Completion detector: static NOR of the critical dual-rail pair, then an even chain of inverters that drives the previous stage's PCB. Y = NOR(D_T, D_F). The chain length and each stage's widths are parameters (buf_wn, buf_wp: one entry per stage; an empty chain lets the NOR drive Y itself).

![gs_cd](../build/png/gs_cd.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `Y = !(D_T + D_F)` |
| inputs / outputs | D_T, D_F / Y |
| size | 3.84 x 3.78 um = 14.52 um2 (8 sites) |
| transistors, total width | 8, 4.800 um |
| area per transistor | 1.81 um2 |
| slowest output change at typ, 5 fF | 126.2 ps |
| energy per input event at typ | 10.54 fJ |
| leakage at typ (mean over held states) | 0.251 nW |
| nearest kit cells | sg13g2_nor2_1 + sg13g2_buf_1 |

## gs_c2

Two-input C-element, symmetric static form: Qn is set by A.B, reset by A'.B', and held through the Q-gated branch while the inputs disagree. Q = not Qn.

![gs_c2](../build/png/gs_c2.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `C-element: Q rises when A, B are all 1, falls when all are 0, holds otherwise` |
| inputs / outputs | A, B / Q |
| size | 3.84 x 3.78 um = 14.52 um2 (8 sites) |
| transistors, total width | 12, 5.900 um |
| area per transistor | 1.21 um2 |
| slowest output change at typ, 5 fF | 129.3 ps |
| energy per input event at typ | 5.69 fJ |
| leakage at typ (mean over held states) | 0.462 nW |
| nearest kit cells | sg13g2_or2_1 + sg13g2_and2_1 + sg13g2_a21o_1 |

## gs_ctree

C-element tree stage: a three-input C-element (Q rises when A, B, C are all 1, falls when all are 0, holds otherwise). Joining bit-done signals three at a time, it is the node of the PS0 reference's completion tree; two levels of it cover nine bits.

![gs_ctree](../build/png/gs_ctree.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `C-element: Q rises when A, B, C are all 1, falls when all are 0, holds otherwise` |
| inputs / outputs | A, B, C / Q |
| size | 6.24 x 3.78 um = 23.59 um2 (13 sites) |
| transistors, total width | 16, 7.900 um |
| area per transistor | 1.47 um2 |
| slowest output change at typ, 5 fF | 187.8 ps |
| energy per input event at typ | 4.76 fJ |
| leakage at typ (mean over held states) | 0.303 nW |
| nearest kit cells | sg13g2_or3_1 + sg13g2_and3_1 + sg13g2_a21o_1 |

## gs_dom_and2_x2

Single-rail footed domino AND2 with keeper, drive 2: gs_dom_and2's circuit with an output inverter of twice the width (folded into fingers). Y = A.B in evaluate.

![gs_dom_and2_x2](../build/png/gs_dom_and2_x2.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `-` |
| inputs / outputs | A, B, PCB / Y |
| size | 3.36 x 3.78 um = 12.70 um2 (7 sites) |
| transistors, total width | 7, 4.945 um |
| area per transistor | 1.81 um2 |
| slowest output change at typ, 5 fF | 118.9 ps |
| energy per input event at typ | 1.8 fJ |
| leakage at typ (mean over held states) | 0.465 nW |
| nearest kit cells | sg13g2_and2_2 |

## gs_s2d_x2

Single-rail to dual-rail converter, drive 2: gs_s2d's circuit with an output inverter (Y_T) of twice the width (folded into fingers).

![gs_s2d_x2](../build/png/gs_s2d_x2.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `-` |
| inputs / outputs | A, PCB / Y_T, Y_F |
| size | 3.36 x 3.78 um = 12.70 um2 (7 sites) |
| transistors, total width | 6, 4.020 um |
| area per transistor | 2.12 um2 |
| slowest output change at typ, 5 fF | 198.8 ps |
| energy per input event at typ | 5.19 fJ |
| leakage at typ (mean over held states) | 0.274 nW |
| nearest kit cells | sg13g2_nand2_1 + sg13g2_inv_2 |

## gs_cd_x2

Completion detector, drive 2: the circuit of gs_cd (schematics/gs_cd_x2.cdl shares its template) with a drive chain sized by logical effort for a multiplier stage's PCB line (docs/drives.md). Y = NOR(D_T, D_F).

![gs_cd_x2](../build/png/gs_cd_x2.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `-` |
| inputs / outputs | D_T, D_F / Y |
| size | 5.76 x 3.78 um = 21.77 um2 (12 sites) |
| transistors, total width | 8, 11.890 um |
| area per transistor | 2.72 um2 |
| slowest output change at typ, 5 fF | 128.1 ps |
| energy per input event at typ | 23.36 fJ |
| leakage at typ (mean over held states) | 0.466 nW |
| nearest kit cells | sg13g2_nor2_1 + sg13g2_buf_2 |

## gs_cd_x4

Completion detector, drive 4: the circuit of gs_cd (schematics/gs_cd_x4.cdl shares its template) with a drive chain sized by logical effort for a multiplier stage's PCB line (docs/drives.md). Y = NOR(D_T, D_F).

![gs_cd_x4](../build/png/gs_cd_x4.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `-` |
| inputs / outputs | D_T, D_F / Y |
| size | 8.16 x 3.78 um = 30.84 um2 (17 sites) |
| transistors, total width | 8, 18.390 um |
| area per transistor | 3.86 um2 |
| slowest output change at typ, 5 fF | 159.0 ps |
| energy per input event at typ | 36.9 fJ |
| leakage at typ (mean over held states) | 0.692 nW |
| nearest kit cells | sg13g2_nor2_1 + sg13g2_buf_4 |

## gs_dr_and2

Traditional dual-rail domino AND (APCDP Fig. 2a): Y_T = A_T.B_T through a stack, Y_F = A_F + B_F through parallel devices. The PS0-style reference's gate.

![gs_dr_and2](../build/png/gs_dr_and2.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `Y_T = (A_T.B_T.PCB); Y_F = ((A_F + B_F).PCB)` |
| inputs / outputs | A_T, A_F, B_T, B_F, PCB / Y_T, Y_F |
| size | 7.68 x 3.78 um = 29.03 um2 (16 sites) |
| transistors, total width | 14, 7.090 um |
| area per transistor | 2.07 um2 |
| slowest output change at typ, 5 fF | 126.3 ps |
| energy per input event at typ | 4.15 fJ |
| leakage at typ (mean over held states) | 0.676 nW |
| nearest kit cells | sg13g2_and2_1 + sg13g2_or2_1 |

## gs_nor2

Per-bit completion detector: static NOR of a dual-rail pair, Y = NOR(D_T, D_F), with no buffer chain (it drives one C-element input).

![gs_nor2](../build/png/gs_nor2.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `Y = !(D_T + D_F)` |
| inputs / outputs | D_T, D_F / Y |
| size | 1.92 x 3.78 um = 7.26 um2 (4 sites) |
| transistors, total width | 4, 1.800 um |
| area per transistor | 1.81 um2 |
| slowest output change at typ, 5 fF | 95.6 ps |
| energy per input event at typ | 5.38 fJ |
| leakage at typ (mean over held states) | 0.098 nW |
| nearest kit cells | sg13g2_nor2_1 |

## gs_buf

Even inverter chain A -> Y for a precharge line (the PS0-style completion tree drives the previous stage's PCB through it). Stage widths are parameters (buf_wn, buf_wp).

![gs_buf](../build/png/gs_buf.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `Y = A` |
| inputs / outputs | A / Y |
| size | 1.92 x 3.78 um = 7.26 um2 (4 sites) |
| transistors, total width | 4, 2.500 um |
| area per transistor | 1.81 um2 |
| slowest output change at typ, 5 fF | 68.0 ps |
| energy per input event at typ | 7.9 fJ |
| leakage at typ (mean over held states) | 0.074 nW |
| nearest kit cells | sg13g2_buf_2 |

## gs_slg_maj3

Synchronizing dual-rail majority (SLG, depth 4): the carry of the APCDP critical full adders.

![gs_slg_maj3](../build/png/gs_slg_maj3.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `Y_T = (((A_T.B_T.(C_T + C_F)) + (((A_T.B_F) + (A_F.B_T)).C_T)).PCB); Y_F = (((A_F.B_F.(C_T + C_F)) + (((A_T.B_F) + (A_F.B_T)).C_F)).PCB)` |
| inputs / outputs | A_T, A_F, B_T, B_F, C_T, C_F, PCB / Y_T, Y_F |
| size | 12.48 x 3.78 um = 47.17 um2 (26 sites) |
| transistors, total width | 21, 11.490 um |
| area per transistor | 2.25 um2 |
| slowest output change at typ, 5 fF | 209.7 ps |
| energy per input event at typ | 4.88 fJ |
| leakage at typ (mean over held states) | 4.129 nW |
| nearest kit cells | sg13g2_or2_1 + sg13g2_and2_1 + sg13g2_a21o_1 + sg13g2_inv_1 |

## gs_slg_xor3

Synchronizing XOR3 (SLG), a full adder's sum.

![gs_slg_xor3](../build/png/gs_slg_xor3.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `S_T = (((A_T.B_T.C_T) + (A_T.B_F.C_F) + (A_F.B_T.C_F) + (A_F.B_F.C_T)).PCB); S_F = (((A_T.B_T.C_F) + (A_T.B_F.C_T) + (A_F.B_T.C_T) + (A_F.B_F.C_F)).PCB)` |
| inputs / outputs | A_T, A_F, B_T, B_F, C_T, C_F, PCB / S_T, S_F |
| size | 14.40 x 3.78 um = 54.43 um2 (30 sites) |
| transistors, total width | 19, 10.390 um |
| area per transistor | 2.86 um2 |
| slowest output change at typ, 5 fF | 202.2 ps |
| energy per input event at typ | 4.9 fJ |
| leakage at typ (mean over held states) | 3.208 nW |
| nearest kit cells | sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_xnor2_1 |

## gs_slg_xor2

Dual-rail XOR2 (one path per pattern, depth 3): the half adders' sum in the traditional multipliers.

![gs_slg_xor2](../build/png/gs_slg_xor2.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `S_T = (((A_T.B_F) + (A_F.B_T)).PCB); S_F = (((A_T.B_T) + (A_F.B_F)).PCB)` |
| inputs / outputs | A_T, A_F, B_T, B_F, PCB / S_T, S_F |
| size | 8.16 x 3.78 um = 30.84 um2 (17 sites) |
| transistors, total width | 15, 7.190 um |
| area per transistor | 2.06 um2 |
| slowest output change at typ, 5 fF | 157.3 ps |
| energy per input event at typ | 4.6 fJ |
| leakage at typ (mean over held states) | 1.581 nW |
| nearest kit cells | sg13g2_xor2_1 + sg13g2_xnor2_1 |

## gs_slgl_xor2

Synchronizing XOR2 with latch enable (SLGL), a half adder's sum.

![gs_slgl_xor2](../build/png/gs_slgl_xor2.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `S_T = (((A_T.B_F) + (A_F.B_T)).(EN_T + EN_F).PCB); S_F = (((A_T.B_T) + (A_F.B_F)).(EN_T + EN_F).PCB)` |
| inputs / outputs | A_T, A_F, B_T, B_F, EN_T, EN_F, PCB / S_T, S_F |
| size | 12.48 x 3.78 um = 47.17 um2 (26 sites) |
| transistors, total width | 17, 8.490 um |
| area per transistor | 2.77 um2 |
| slowest output change at typ, 5 fF | 254.7 ps |
| energy per input event at typ | 4.82 fJ |
| leakage at typ (mean over held states) | 4.578 nW |
| nearest kit cells | sg13g2_xor2_1 + sg13g2_xnor2_1 |

## gs_s2d_and2

Single-rail domino AND2 whose dynamic node is the false rail (converter form).

![gs_s2d_and2](../build/png/gs_s2d_and2.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `Y_T = (A.B.PCB); Y_F = !(A.B.PCB)` |
| inputs / outputs | A, B, PCB / Y_T, Y_F |
| size | 3.36 x 3.78 um = 12.70 um2 (7 sites) |
| transistors, total width | 7, 3.445 um |
| area per transistor | 1.81 um2 |
| slowest output change at typ, 5 fF | 250.8 ps |
| energy per input event at typ | 2.44 fJ |
| leakage at typ (mean over held states) | 0.356 nW |
| nearest kit cells | sg13g2_nand2_1 + sg13g2_inv_1 |

## gs_s2d_maj3

Single-rail domino majority whose dynamic node is the false rail (converter form).

![gs_s2d_maj3](../build/png/gs_s2d_maj3.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `Y_T = (((A.B) + (C.(A + B))).PCB); Y_F = !(((A.B) + (C.(A + B))).PCB)` |
| inputs / outputs | A, B, C, PCB / Y_T, Y_F |
| size | 4.80 x 3.78 um = 18.14 um2 (10 sites) |
| transistors, total width | 10, 5.045 um |
| area per transistor | 1.81 um2 |
| slowest output change at typ, 5 fF | 260.9 ps |
| energy per input event at typ | 4.74 fJ |
| leakage at typ (mean over held states) | 0.741 nW |
| nearest kit cells | sg13g2_or2_1 + sg13g2_and2_1 + sg13g2_a21oi_1 + sg13g2_inv_1 |

## gs_dr_maj3

Traditional dual-rail domino majority AB + C(A + B): the full adders' carry in the PS0-style and lookahead-style multipliers.

![gs_dr_maj3](../build/png/gs_dr_maj3.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `Y_T = (((A_T.B_T) + (C_T.(A_T + B_T))).PCB); Y_F = (((A_F.B_F) + (C_F.(A_F + B_F))).PCB)` |
| inputs / outputs | A_T, A_F, B_T, B_F, C_T, C_F, PCB / Y_T, Y_F |
| size | 10.56 x 3.78 um = 39.92 um2 (22 sites) |
| transistors, total width | 19, 9.290 um |
| area per transistor | 2.10 um2 |
| slowest output change at typ, 5 fF | 155.9 ps |
| energy per input event at typ | 4.62 fJ |
| leakage at typ (mean over held states) | 1.344 nW |
| nearest kit cells | sg13g2_or2_1 + sg13g2_and2_1 + sg13g2_a21o_1 + sg13g2_inv_1 |

## gs_dr_buf

Dual-rail domino buffer.

![gs_dr_buf](../build/png/gs_dr_buf.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `Y_T = (A_T.PCB); Y_F = (A_F.PCB)` |
| inputs / outputs | A_T, A_F, PCB / Y_T, Y_F |
| size | 5.28 x 3.78 um = 19.96 um2 (11 sites) |
| transistors, total width | 11, 5.290 um |
| area per transistor | 1.81 um2 |
| slowest output change at typ, 5 fF | 103.8 ps |
| energy per input event at typ | 4.77 fJ |
| leakage at typ (mean over held states) | 0.374 nW |
| nearest kit cells | sg13g2_buf_1 + sg13g2_buf_1 |

## gs_mdly

Matched delay, a domino chain precharged together (lookahead style).

![gs_mdly](../build/png/gs_mdly.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `Y = (A.PCB)` |
| inputs / outputs | A, PCB / Y |
| size | 12.96 x 3.78 um = 48.99 um2 (27 sites) |
| transistors, total width | 26, 12.480 um |
| area per transistor | 1.88 um2 |
| slowest output change at typ, 5 fF | 475.5 ps |
| energy per input event at typ | 11.27 fJ |
| leakage at typ (mean over held states) | 0.74 nW |
| nearest kit cells | sg13g2_dlygate4sd3_1 |

## gs_lpctl

Lookahead stage control, NAND(R, PCB) and drive chain.

![gs_lpctl](../build/png/gs_lpctl.png) (`make pictures`)

| item | value |
|---|---|
| function (evaluate phase; PCB low precharges) | `Y = !(R.PCB)` |
| inputs / outputs | R, PCB / Y |
| size | 3.84 x 3.78 um = 14.52 um2 (8 sites) |
| transistors, total width | 8, 5.400 um |
| area per transistor | 1.81 um2 |
| slowest output change at typ, 5 fF | 116.4 ps |
| energy per input event at typ | 6.47 fJ |
| leakage at typ (mean over held states) | 0.398 nW |
| nearest kit cells | sg13g2_nand2_1 + sg13g2_buf_2 |
