* gigaslice: every cell's schematic, written from the circuit, with its sizes (params/)
* gs_slg_and2: dual-rail synchronizing AND (APCDP SLG).
* One pull-down path per valid input pattern, each data-data-footer:
*   XT: A_T.B_T            XF: A_T.B_F, A_F.B_F, A_F.B_T
* Spacer (all inputs low) or PCB low leaves XT = XF = 1, so Y_T = Y_F = 0.
* The true rail's devices (wnt) are sized apart from the false rail's (wn): XF carries two
* paths' drains and the shared node m3 three devices, XT one, so equal widths do not give
* equal delays (spread over the patterns: reports/simulation.md). The tuner sizes wn; wnt
* stays the designer's.
.SUBCKT gs_slg_and2 A_T A_F B_T B_F PCB Y_T Y_F VDD VSS
* true rail
MNT1 XT A_T m1 VSS sg13_lv_nmos W=0.4u L=0.13u
MNT2 m1 B_T fT VSS sg13_lv_nmos W=0.4u L=0.13u
MNTF fT PCB VSS VSS sg13_lv_nmos W=0.5u L=0.13u
* false rail: A_T.B_F, then A_F.(B_F + B_T) sharing node m3
MNF1 XF A_T m2 VSS sg13_lv_nmos W=0.68u L=0.13u
MNF2 m2 B_F fF VSS sg13_lv_nmos W=0.68u L=0.13u
MNF3 XF A_F m3 VSS sg13_lv_nmos W=0.68u L=0.13u
MNF4 m3 B_F fF VSS sg13_lv_nmos W=0.68u L=0.13u
MNF5 m3 B_T fF VSS sg13_lv_nmos W=0.68u L=0.13u
MNFF fF PCB VSS VSS sg13_lv_nmos W=0.5u L=0.13u
* precharge, keepers, output inverters
MPPT XT PCB VDD VDD sg13_lv_pmos W=0.31u L=0.13u
MPPF XF PCB VDD VDD sg13_lv_pmos W=0.31u L=0.13u
MPKT XT Y_T VDD VDD sg13_lv_pmos W=0.3u L=0.37u
MPKF XF Y_F VDD VDD sg13_lv_pmos W=0.3u L=0.37u
MNIT Y_T XT VSS VSS sg13_lv_nmos W=0.355u L=0.13u
MPIT Y_T XT VDD VDD sg13_lv_pmos W=0.46u L=0.13u
MNIF Y_F XF VSS VSS sg13_lv_nmos W=0.355u L=0.13u
MPIF Y_F XF VDD VDD sg13_lv_pmos W=0.46u L=0.13u
.ENDS
* gs_slgl_and2: SLG with latch enable. Both rails' paths end on node f, which reaches
* the footer only through EN_T || EN_F: no evaluation until EN is valid.
.SUBCKT gs_slgl_and2 A_T A_F B_T B_F EN_T EN_F PCB Y_T Y_F VDD VSS
MNT1 XT A_T m1 VSS sg13_lv_nmos W=0.68u L=0.13u
MNT2 m1 B_T f VSS sg13_lv_nmos W=0.68u L=0.13u
MNF1 XF A_T m2 VSS sg13_lv_nmos W=0.68u L=0.13u
MNF2 m2 B_F f VSS sg13_lv_nmos W=0.68u L=0.13u
MNF3 XF A_F m3 VSS sg13_lv_nmos W=0.68u L=0.13u
MNF4 m3 B_F f VSS sg13_lv_nmos W=0.68u L=0.13u
MNF5 m3 B_T f VSS sg13_lv_nmos W=0.68u L=0.13u
* enable: either rail of EN closes the path
MNET f EN_T g VSS sg13_lv_nmos W=0.68u L=0.13u
MNEF f EN_F g VSS sg13_lv_nmos W=0.68u L=0.13u
MNFT g PCB VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MPPT XT PCB VDD VDD sg13_lv_pmos W=0.31u L=0.13u
MPPF XF PCB VDD VDD sg13_lv_pmos W=0.31u L=0.13u
MPKT XT Y_T VDD VDD sg13_lv_pmos W=0.3u L=0.37u
MPKF XF Y_F VDD VDD sg13_lv_pmos W=0.3u L=0.37u
MNIT Y_T XT VSS VSS sg13_lv_nmos W=0.355u L=0.13u
MPIT Y_T XT VDD VDD sg13_lv_pmos W=0.46u L=0.13u
MNIF Y_F XF VSS VSS sg13_lv_nmos W=0.355u L=0.13u
MPIF Y_F XF VDD VDD sg13_lv_pmos W=0.46u L=0.13u
.ENDS
* gs_dom_and2: footed single-rail domino AND2 with keeper.
* PCB low precharges X high (Y low); PCB high evaluates: X falls when A and B are high.
*@fold MNI MPI (an output inverter wider than its row is drawn as parallel fingers)
.SUBCKT gs_dom_and2 A B PCB Y VDD VSS
* pull-down stack, A on top so the dynamic node sees the smaller diffusion
MNA X A n1 VSS sg13_lv_nmos W=0.45u L=0.13u
MNB n1 B n2 VSS sg13_lv_nmos W=0.45u L=0.13u
MNF n2 PCB VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MPP X PCB VDD VDD sg13_lv_pmos W=0.31u L=0.13u
* keeper, gated by the output
MPK X Y VDD VDD sg13_lv_pmos W=0.3u L=0.37u
* output inverter
MNI Y X VSS VSS sg13_lv_nmos W=0.355u L=0.13u
MPI Y X VDD VDD sg13_lv_pmos W=0.46u L=0.13u
.ENDS
* gs_s2d: single-rail to dual-rail converter, APCDP Fig. 11(b).
* Y_F is the dynamic node: precharged high, pulled down by A as soon as PCB rises.
*@fold MNI MPI (an output inverter wider than its row is drawn as parallel fingers)
.SUBCKT gs_s2d A PCB Y_T Y_F VDD VSS
MNA Y_F A f VSS sg13_lv_nmos W=0.5u L=0.13u
MNF f PCB VSS VSS sg13_lv_nmos W=0.845u L=0.13u
MPP Y_F PCB VDD VDD sg13_lv_pmos W=0.31u L=0.13u
MPK Y_F Y_T VDD VDD sg13_lv_pmos W=0.465u L=0.23u
MNI Y_T Y_F VSS VSS sg13_lv_nmos W=0.355u L=0.13u
MPI Y_T Y_F VDD VDD sg13_lv_pmos W=0.46u L=0.13u
.ENDS
* gs_cd: completion detector. Static NOR of the critical pair, then an even inverter
* chain (one stage line below, repeated for each entry of buf_wn/buf_wp: {k} is the
* stage number, {in}/{out} its nets, ending on Y). {nd} is the NOR output: Y itself
* when the chain is empty.
*@fold MNB MPB (a chain stage wider than its row is drawn as parallel fingers)
*@chain nd even
.SUBCKT gs_cd D_T D_F Y VDD VSS
MN1 nd D_T VSS VSS sg13_lv_nmos W=0.345u L=0.13u
MN2 nd D_F VSS VSS sg13_lv_nmos W=0.345u L=0.13u
MP1 pm D_T VDD VDD sg13_lv_pmos W=0.935u L=0.13u
MP2 nd D_F pm VDD sg13_lv_pmos W=0.935u L=0.13u
MNB1 b1 nd VSS VSS sg13_lv_nmos W=0.37u L=0.13u
MNB2 Y b1 VSS VSS sg13_lv_nmos W=0.545u L=0.13u
MPB1 b1 nd VDD VDD sg13_lv_pmos W=0.665u L=0.13u
MPB2 Y b1 VDD VDD sg13_lv_pmos W=0.66u L=0.13u
.ENDS
* gs_c2: two-input Muller C-element, symmetric static form.
* Qn falls on A.B, rises on A'.B', and the Q-gated branches hold it otherwise.
.SUBCKT gs_c2 A B Q VDD VSS
MN1 xn A VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MN2 Qn B xn VSS sg13_lv_nmos W=0.5u L=0.13u
MN3 yn A VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MN4 yn B VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MN5 Qn Q yn VSS sg13_lv_nmos W=0.3u L=0.13u
MP1 xp A VDD VDD sg13_lv_pmos W=0.8u L=0.13u
MP2 Qn B xp VDD sg13_lv_pmos W=0.8u L=0.13u
MP3 yp A VDD VDD sg13_lv_pmos W=0.4u L=0.13u
MP4 yp B VDD VDD sg13_lv_pmos W=0.4u L=0.13u
MP5 Qn Q yp VDD sg13_lv_pmos W=0.4u L=0.13u
MNI Q Qn VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MPI Q Qn VDD VDD sg13_lv_pmos W=0.8u L=0.13u
.ENDS
* gs_ctree: three-input C-element, the node of a C-element completion tree.
* Qn falls on A.B.C, rises on A'.B'.C', held through the Q-gated branches otherwise.
.SUBCKT gs_ctree A B C Q VDD VSS
MN1 x1 A VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MN2 x2 B x1 VSS sg13_lv_nmos W=0.5u L=0.13u
MN3 Qn C x2 VSS sg13_lv_nmos W=0.5u L=0.13u
MN4 yn A VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MN5 yn B VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MN6 yn C VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MN7 Qn Q yn VSS sg13_lv_nmos W=0.3u L=0.13u
MP1 u1 A VDD VDD sg13_lv_pmos W=0.8u L=0.13u
MP2 u2 B u1 VDD sg13_lv_pmos W=0.8u L=0.13u
MP3 Qn C u2 VDD sg13_lv_pmos W=0.8u L=0.13u
MP4 yp A VDD VDD sg13_lv_pmos W=0.4u L=0.13u
MP5 yp B VDD VDD sg13_lv_pmos W=0.4u L=0.13u
MP6 yp C VDD VDD sg13_lv_pmos W=0.4u L=0.13u
MP7 Qn Q yp VDD sg13_lv_pmos W=0.4u L=0.13u
MNI Q Qn VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MPI Q Qn VDD VDD sg13_lv_pmos W=0.8u L=0.13u
.ENDS
* gs_dom_and2_x2: footed single-rail domino AND2, drive 2. The circuit of gs_dom_and2 with
* an output inverter of twice the width (params/gs_dom_and2_x2.json).
* gs_dom_and2: footed single-rail domino AND2 with keeper.
* PCB low precharges X high (Y low); PCB high evaluates: X falls when A and B are high.
*@fold MNI MPI (an output inverter wider than its row is drawn as parallel fingers)
.SUBCKT gs_dom_and2_x2 A B PCB Y VDD VSS
* pull-down stack, A on top so the dynamic node sees the smaller diffusion
MNA X A n1 VSS sg13_lv_nmos W=0.6u L=0.13u
MNB n1 B n2 VSS sg13_lv_nmos W=0.6u L=0.13u
MNF n2 PCB VSS VSS sg13_lv_nmos W=0.7u L=0.13u
MPP X PCB VDD VDD sg13_lv_pmos W=0.345u L=0.13u
* keeper, gated by the output
MPK X Y VDD VDD sg13_lv_pmos W=0.3u L=0.34u
* output inverter
MNI Y X VSS VSS sg13_lv_nmos W=0.8u L=0.13u
MPI Y X VDD VDD sg13_lv_pmos W=1.6u L=0.13u
.ENDS
* gs_s2d_x2: single-rail to dual-rail converter, drive 2. The circuit of gs_s2d with an
* output inverter (Y_T) of twice the width (params/gs_s2d_x2.json).
* gs_s2d: single-rail to dual-rail converter, APCDP Fig. 11(b).
* Y_F is the dynamic node: precharged high, pulled down by A as soon as PCB rises.
*@fold MNI MPI (an output inverter wider than its row is drawn as parallel fingers)
.SUBCKT gs_s2d_x2 A PCB Y_T Y_F VDD VSS
MNA Y_F A f VSS sg13_lv_nmos W=0.5u L=0.13u
MNF f PCB VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MPP Y_F PCB VDD VDD sg13_lv_pmos W=0.345u L=0.13u
MPK Y_F Y_T VDD VDD sg13_lv_pmos W=0.375u L=0.33u
MNI Y_T Y_F VSS VSS sg13_lv_nmos W=0.8u L=0.13u
MPI Y_T Y_F VDD VDD sg13_lv_pmos W=1.6u L=0.13u
.ENDS
* gs_cd_x2: completion detector, drive 2. The circuit of gs_cd (NOR of the critical pair,
* then an even inverter chain onto Y), with a chain sized by logical effort for about 12
* domino PCB loads (docs/drives.md); its sizes are params/gs_cd_x2.json.
* gs_cd: completion detector. Static NOR of the critical pair, then an even inverter
* chain (one stage line below, repeated for each entry of buf_wn/buf_wp: {k} is the
* stage number, {in}/{out} its nets, ending on Y). {nd} is the NOR output: Y itself
* when the chain is empty.
*@fold MNB MPB (a chain stage wider than its row is drawn as parallel fingers)
*@chain nd even
.SUBCKT gs_cd_x2 D_T D_F Y VDD VSS
MN1 nd D_T VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MN2 nd D_F VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MP1 pm D_T VDD VDD sg13_lv_pmos W=1u L=0.13u
MP2 nd D_F pm VDD sg13_lv_pmos W=1u L=0.13u
MNB1 b1 nd VSS VSS sg13_lv_nmos W=0.95u L=0.13u
MNB2 Y b1 VSS VSS sg13_lv_nmos W=2.685u L=0.13u
MPB1 b1 nd VDD VDD sg13_lv_pmos W=1.425u L=0.13u
MPB2 Y b1 VDD VDD sg13_lv_pmos W=4.03u L=0.13u
.ENDS
* gs_cd_x4: completion detector, drive 4. The circuit of gs_cd with a chain sized by
* logical effort for about 30 domino PCB loads (docs/drives.md); sizes in params/gs_cd_x4.json.
* gs_cd: completion detector. Static NOR of the critical pair, then an even inverter
* chain (one stage line below, repeated for each entry of buf_wn/buf_wp: {k} is the
* stage number, {in}/{out} its nets, ending on Y). {nd} is the NOR output: Y itself
* when the chain is empty.
*@fold MNB MPB (a chain stage wider than its row is drawn as parallel fingers)
*@chain nd even
.SUBCKT gs_cd_x4 D_T D_F Y VDD VSS
MN1 nd D_T VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MN2 nd D_F VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MP1 pm D_T VDD VDD sg13_lv_pmos W=1u L=0.13u
MP2 nd D_F pm VDD sg13_lv_pmos W=1u L=0.13u
MNB1 b1 nd VSS VSS sg13_lv_nmos W=1.29u L=0.13u
MNB2 Y b1 VSS VSS sg13_lv_nmos W=4.945u L=0.13u
MPB1 b1 nd VDD VDD sg13_lv_pmos W=1.935u L=0.13u
MPB2 Y b1 VDD VDD sg13_lv_pmos W=7.42u L=0.13u
.ENDS
* gs_dr_and2: traditional dual-rail domino AND (APCDP Fig. 2a), the gate of the PS0-style
* reference. Y_T = A_T.B_T through a two-high stack; Y_F = A_F + B_F through two parallel
* devices, so its delay depends on the data (one or both of A_F, B_F may pull XF down).
* One footer per rail, as in the SLG, so the two are compared like for like.
.SUBCKT gs_dr_and2 A_T A_F B_T B_F PCB Y_T Y_F VDD VSS
MNT1 XT A_T m1 VSS sg13_lv_nmos W=0.5u L=0.13u
MNT2 m1 B_T fT VSS sg13_lv_nmos W=0.5u L=0.13u
MNTF fT PCB VSS VSS sg13_lv_nmos W=0.7u L=0.13u
MNF1 XF A_F fF VSS sg13_lv_nmos W=0.5u L=0.13u
MNF2 XF B_F fF VSS sg13_lv_nmos W=0.5u L=0.13u
MNFF fF PCB VSS VSS sg13_lv_nmos W=0.7u L=0.13u
MPPT XT PCB VDD VDD sg13_lv_pmos W=0.345u L=0.13u
MPPF XF PCB VDD VDD sg13_lv_pmos W=0.345u L=0.13u
MPKT XT Y_T VDD VDD sg13_lv_pmos W=0.3u L=0.34u
MPKF XF Y_F VDD VDD sg13_lv_pmos W=0.3u L=0.34u
MNIT Y_T XT VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MPIT Y_T XT VDD VDD sg13_lv_pmos W=0.8u L=0.13u
MNIF Y_F XF VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MPIF Y_F XF VDD VDD sg13_lv_pmos W=0.8u L=0.13u
.ENDS
* gs_nor2: static NOR of one dual-rail bit, Y = NOR(D_T, D_F): high on the spacer, low on
* valid data. The per-bit detector of a full (PS0-style) completion: it drives one input of
* a C-element, not a precharge line, so it has no buffer chain.
.SUBCKT gs_nor2 D_T D_F Y VDD VSS
MN1 Y D_T VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MN2 Y D_F VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP1 pm D_T VDD VDD sg13_lv_pmos W=0.6u L=0.13u
MP2 Y D_F pm VDD sg13_lv_pmos W=0.6u L=0.13u
.ENDS
* gs_buf: an even chain of inverters, Y = A, for a precharge line: the PS0-style
* completion tree's last C-element drives the previous stage's PCB through it.
* One stage line below, repeated for each entry of buf_wn/buf_wp ({k} the stage number,
* {in}/{out} its nets, from A to Y).
*@chain A even
.SUBCKT gs_buf A Y VDD VSS
MNB1 b1 A VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MNB2 Y b1 VSS VSS sg13_lv_nmos W=0.6u L=0.13u
MPB1 b1 A VDD VDD sg13_lv_pmos W=0.6u L=0.13u
MPB2 Y b1 VDD VDD sg13_lv_pmos W=0.9u L=0.13u
.ENDS
* gs_slg_maj3: dual-rail synchronizing majority (APCDP SLG), the carry of the critical full
* adders. A decision tree, so a majority of two agreeing inputs still waits for the third:
*   A splits the foot f (cn1/cn0), B gives c11 (both 1), c10 (one 1), c00 (none), C steers:
*   XT (Y = 1): c11.(C_T + C_F), c10.C_T      XF (Y = 0): c10.C_F, c00.(C_T + C_F)
* one path per valid pattern, always A-B-C-footer (depth 4). C is next to the dynamic nodes:
* give it the input that arrives last (the previous stage's critical carry).
.SUBCKT gs_slg_maj3 A_T A_F B_T B_F C_T C_F PCB Y_T Y_F VDD VSS
MNA1 cn1 A_T f VSS sg13_lv_nmos W=0.6u L=0.13u
MNA0 cn0 A_F f VSS sg13_lv_nmos W=0.6u L=0.13u
MNB1 c11 B_T cn1 VSS sg13_lv_nmos W=0.6u L=0.13u
MNB2 c10 B_F cn1 VSS sg13_lv_nmos W=0.6u L=0.13u
MNB3 c10 B_T cn0 VSS sg13_lv_nmos W=0.6u L=0.13u
MNB4 c00 B_F cn0 VSS sg13_lv_nmos W=0.6u L=0.13u
MNC1 XT C_T c11 VSS sg13_lv_nmos W=0.6u L=0.13u
MNC2 XT C_F c11 VSS sg13_lv_nmos W=0.6u L=0.13u
MNC3 XT C_T c10 VSS sg13_lv_nmos W=0.6u L=0.13u
MNC4 XF C_F c10 VSS sg13_lv_nmos W=0.6u L=0.13u
MNC5 XF C_T c00 VSS sg13_lv_nmos W=0.6u L=0.13u
MNC6 XF C_F c00 VSS sg13_lv_nmos W=0.6u L=0.13u
MNF f PCB VSS VSS sg13_lv_nmos W=0.6u L=0.13u
MPPT XT PCB VDD VDD sg13_lv_pmos W=0.345u L=0.13u
MPPF XF PCB VDD VDD sg13_lv_pmos W=0.345u L=0.13u
MPKT XT Y_T VDD VDD sg13_lv_pmos W=0.3u L=0.34u
MPKF XF Y_F VDD VDD sg13_lv_pmos W=0.3u L=0.34u
MNIT Y_T XT VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MPIT Y_T XT VDD VDD sg13_lv_pmos W=0.8u L=0.13u
MNIF Y_F XF VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MPIF Y_F XF VDD VDD sg13_lv_pmos W=0.8u L=0.13u
.ENDS
* gs_slg_xor3: dual-rail synchronizing XOR3, the sum of a full adder (APCDP SLG).
* One decision tree from the footer: A splits the foot into n1/n0, B merges them into the
* parity nodes s_ab (A, B the same) and Z_ab (A, B differ), C steers them onto the rails:
*   XT (S = 1): s_ab.C_T, Z_ab.C_F        XF (S = 0): s_ab.C_F, Z_ab.C_T
* Every valid pattern turns on exactly one path, always A-B-C-footer (depth 4); a spacer
* on any input leaves both rails precharged. C sits next to the dynamic nodes: give it the
* input with a spacer, which arrives last, so no partial input pattern shares XT/XF's charge.
* The two parity nodes are symmetric to the kit LVS's net matcher, which pairs such a pair
* from an ambiguous group and does not go back, so which names match depends on the layout.
* The generator orders nets by a case-sensitive sort, in which Z_ab sits where d_ab would (after
* the upper-case pins, before f): the drawing is the one d_ab gives. On that drawing the kit's
* LVS paired the two wrongly when the odd node was named d_ab ("Matching nets ... from an
* ambiguous group of nets", then a mismatch) and matches with it named Z_ab. The circuit is the
* same either way.
.SUBCKT gs_slg_xor3 A_T A_F B_T B_F C_T C_F PCB S_T S_F VDD VSS
MNA1 n1 A_T f VSS sg13_lv_nmos W=0.6u L=0.13u
MNA0 n0 A_F f VSS sg13_lv_nmos W=0.6u L=0.13u
MNB1 s_ab B_T n1 VSS sg13_lv_nmos W=0.6u L=0.13u
MNB2 Z_ab B_F n1 VSS sg13_lv_nmos W=0.6u L=0.13u
MNB3 Z_ab B_T n0 VSS sg13_lv_nmos W=0.6u L=0.13u
MNB4 s_ab B_F n0 VSS sg13_lv_nmos W=0.6u L=0.13u
MNC1 XT C_T s_ab VSS sg13_lv_nmos W=0.6u L=0.13u
MNC2 XF C_F s_ab VSS sg13_lv_nmos W=0.6u L=0.13u
MNC3 XF C_T Z_ab VSS sg13_lv_nmos W=0.6u L=0.13u
MNC4 XT C_F Z_ab VSS sg13_lv_nmos W=0.6u L=0.13u
MNF f PCB VSS VSS sg13_lv_nmos W=0.7u L=0.13u
MPPT XT PCB VDD VDD sg13_lv_pmos W=0.345u L=0.13u
MPPF XF PCB VDD VDD sg13_lv_pmos W=0.345u L=0.13u
MPKT XT S_T VDD VDD sg13_lv_pmos W=0.3u L=0.34u
MPKF XF S_F VDD VDD sg13_lv_pmos W=0.3u L=0.34u
MNIT S_T XT VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MPIT S_T XT VDD VDD sg13_lv_pmos W=0.8u L=0.13u
MNIF S_F XF VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MPIF S_F XF VDD VDD sg13_lv_pmos W=0.8u L=0.13u
.ENDS
* gs_slg_xor2: dual-rail XOR2, the sum of a half adder in the traditional (PS0-style and
* lookahead-style) multipliers. An XOR depends on every input, so its dual-rail domino form
* has one path per valid pattern, all of one depth: the traditional gate is synchronizing.
* Decision tree: A splits the foot f into n1/n0, B steers them onto the rails:
*   XT (S = 1): n1.B_F, n0.B_T        XF (S = 0): n1.B_T, n0.B_F
* Every path A-B-footer (depth 3).
.SUBCKT gs_slg_xor2 A_T A_F B_T B_F PCB S_T S_F VDD VSS
MNA1 n1 A_T f VSS sg13_lv_nmos W=0.5u L=0.13u
MNA0 n0 A_F f VSS sg13_lv_nmos W=0.5u L=0.13u
MNB1 XF B_T n1 VSS sg13_lv_nmos W=0.5u L=0.13u
MNB2 XT B_F n1 VSS sg13_lv_nmos W=0.5u L=0.13u
MNB3 XT B_T n0 VSS sg13_lv_nmos W=0.5u L=0.13u
MNB4 XF B_F n0 VSS sg13_lv_nmos W=0.5u L=0.13u
MNF f PCB VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MPPT XT PCB VDD VDD sg13_lv_pmos W=0.345u L=0.13u
MPPF XF PCB VDD VDD sg13_lv_pmos W=0.345u L=0.13u
MPKT XT S_T VDD VDD sg13_lv_pmos W=0.3u L=0.34u
MPKF XF S_F VDD VDD sg13_lv_pmos W=0.3u L=0.34u
MNIT S_T XT VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MPIT S_T XT VDD VDD sg13_lv_pmos W=0.8u L=0.13u
MNIF S_F XF VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MPIF S_F XF VDD VDD sg13_lv_pmos W=0.8u L=0.13u
.ENDS
* gs_slgl_xor2: dual-rail synchronizing XOR2 with latch enable (APCDP SLGL), the sum of a
* half adder whose inputs are both converter outputs (no spacer of their own).
* Decision tree: A splits the foot f into n1/n0, B steers them onto the rails:
*   XT (S = 1): n1.B_F, n0.B_T        XF (S = 0): n1.B_T, n0.B_F
* f reaches the footer only through EN_T || EN_F: one path per valid pattern, always
* A-B-EN-footer (depth 4), and no evaluation before the enable is valid.
.SUBCKT gs_slgl_xor2 A_T A_F B_T B_F EN_T EN_F PCB S_T S_F VDD VSS
MNA1 n1 A_T f VSS sg13_lv_nmos W=0.5u L=0.13u
MNA0 n0 A_F f VSS sg13_lv_nmos W=0.5u L=0.13u
MNB1 XF B_T n1 VSS sg13_lv_nmos W=0.5u L=0.13u
MNB2 XT B_F n1 VSS sg13_lv_nmos W=0.5u L=0.13u
MNB3 XT B_T n0 VSS sg13_lv_nmos W=0.5u L=0.13u
MNB4 XF B_F n0 VSS sg13_lv_nmos W=0.5u L=0.13u
MNET f EN_T g VSS sg13_lv_nmos W=0.6u L=0.13u
MNEF f EN_F g VSS sg13_lv_nmos W=0.6u L=0.13u
MNF g PCB VSS VSS sg13_lv_nmos W=0.6u L=0.13u
MPPT XT PCB VDD VDD sg13_lv_pmos W=0.345u L=0.13u
MPPF XF PCB VDD VDD sg13_lv_pmos W=0.345u L=0.13u
MPKT XT S_T VDD VDD sg13_lv_pmos W=0.3u L=0.34u
MPKF XF S_F VDD VDD sg13_lv_pmos W=0.3u L=0.34u
MNIT S_T XT VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MPIT S_T XT VDD VDD sg13_lv_pmos W=0.8u L=0.13u
MNIF S_F XF VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MPIF S_F XF VDD VDD sg13_lv_pmos W=0.8u L=0.13u
.ENDS
* gs_s2d_and2: single-rail domino AND2 that is also a converter (APCDP Fig. 11b with a
* two-input stack). Y_F is the dynamic node: precharged high (data0), pulled down by A.B as
* soon as PCB rises, so the false rail falls before the true rail Y_T rises. Used for the
* partial products and the half adders' single-rail carries that feed dual-rail sum gates.
.SUBCKT gs_s2d_and2 A B PCB Y_T Y_F VDD VSS
MNA Y_F A n1 VSS sg13_lv_nmos W=0.5u L=0.13u
MNB n1 B f VSS sg13_lv_nmos W=0.5u L=0.13u
MNF f PCB VSS VSS sg13_lv_nmos W=0.6u L=0.13u
MPP Y_F PCB VDD VDD sg13_lv_pmos W=0.345u L=0.13u
* keeper, gated by the true rail
MPK Y_F Y_T VDD VDD sg13_lv_pmos W=0.3u L=0.34u
MNI Y_T Y_F VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MPI Y_T Y_F VDD VDD sg13_lv_pmos W=0.8u L=0.13u
.ENDS
* gs_s2d_maj3: single-rail domino majority (a full adder's carry from single-rail inputs),
* also a converter: Y_F is the dynamic node, pulled down by A.B + C.(A + B), Y_T = not Y_F.
* Majority is monotonic, so the true rails alone decide it; every path is two devices and
* the footer (depth 3), one less than the dual-rail sum gates it travels beside.
.SUBCKT gs_s2d_maj3 A B C PCB Y_T Y_F VDD VSS
MNA1 Y_F A n1 VSS sg13_lv_nmos W=0.5u L=0.13u
MNB1 n1 B f VSS sg13_lv_nmos W=0.5u L=0.13u
MNC Y_F C n2 VSS sg13_lv_nmos W=0.5u L=0.13u
MNA2 n2 A f VSS sg13_lv_nmos W=0.5u L=0.13u
MNB2 n2 B f VSS sg13_lv_nmos W=0.5u L=0.13u
MNF f PCB VSS VSS sg13_lv_nmos W=0.7u L=0.13u
MPP Y_F PCB VDD VDD sg13_lv_pmos W=0.345u L=0.13u
MPK Y_F Y_T VDD VDD sg13_lv_pmos W=0.3u L=0.34u
MNI Y_T Y_F VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MPI Y_T Y_F VDD VDD sg13_lv_pmos W=0.8u L=0.13u
.ENDS
* gs_dr_maj3: traditional dual-rail domino majority, the carry of a full adder in the PS0-style
* and lookahead-style multipliers: on each rail the usual AB + C(A + B),
*   XT: A_T.B_T, C_T.(A_T + B_T)        XF: A_F.B_F, C_F.(A_F + B_F)
* so a rail fires as soon as two inputs agree, whatever the third (the gate-delay data
* dependence the synchronizing gs_slg_maj3 removes). One footer; the rails meet only at it,
* through devices of opposite rails of one input, never on together.
.SUBCKT gs_dr_maj3 A_T A_F B_T B_F C_T C_F PCB Y_T Y_F VDD VSS
MNT1 XT A_T t1 VSS sg13_lv_nmos W=0.5u L=0.13u
MNT2 t1 B_T f VSS sg13_lv_nmos W=0.5u L=0.13u
MNT3 XT C_T t2 VSS sg13_lv_nmos W=0.5u L=0.13u
MNT4 t2 A_T f VSS sg13_lv_nmos W=0.5u L=0.13u
MNT5 t2 B_T f VSS sg13_lv_nmos W=0.5u L=0.13u
MNF1 XF A_F u1 VSS sg13_lv_nmos W=0.5u L=0.13u
MNF2 u1 B_F f VSS sg13_lv_nmos W=0.5u L=0.13u
MNF3 XF C_F u2 VSS sg13_lv_nmos W=0.5u L=0.13u
MNF4 u2 A_F f VSS sg13_lv_nmos W=0.5u L=0.13u
MNF5 u2 B_F f VSS sg13_lv_nmos W=0.5u L=0.13u
MNF f PCB VSS VSS sg13_lv_nmos W=0.6u L=0.13u
MPPT XT PCB VDD VDD sg13_lv_pmos W=0.345u L=0.13u
MPPF XF PCB VDD VDD sg13_lv_pmos W=0.345u L=0.13u
MPKT XT Y_T VDD VDD sg13_lv_pmos W=0.3u L=0.34u
MPKF XF Y_F VDD VDD sg13_lv_pmos W=0.3u L=0.34u
MNIT Y_T XT VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MPIT Y_T XT VDD VDD sg13_lv_pmos W=0.8u L=0.13u
MNIF Y_F XF VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MPIF Y_F XF VDD VDD sg13_lv_pmos W=0.8u L=0.13u
.ENDS
* gs_dr_buf: dual-rail domino buffer, one stage deep: a skew buffer of the PS0-style and
* lookahead-style multipliers (a spacer in gives a spacer out). One footer for both rails.
.SUBCKT gs_dr_buf A_T A_F PCB Y_T Y_F VDD VSS
MNT XT A_T f VSS sg13_lv_nmos W=0.5u L=0.13u
MNF1 XF A_F f VSS sg13_lv_nmos W=0.5u L=0.13u
MNF f PCB VSS VSS sg13_lv_nmos W=0.6u L=0.13u
MPPT XT PCB VDD VDD sg13_lv_pmos W=0.345u L=0.13u
MPPF XF PCB VDD VDD sg13_lv_pmos W=0.345u L=0.13u
MPKT XT Y_T VDD VDD sg13_lv_pmos W=0.3u L=0.34u
MPKF XF Y_F VDD VDD sg13_lv_pmos W=0.3u L=0.34u
MNIT Y_T XT VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MPIT Y_T XT VDD VDD sg13_lv_pmos W=0.8u L=0.13u
MNIF Y_F XF VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MPIF Y_F XF VDD VDD sg13_lv_pmos W=0.8u L=0.13u
.ENDS
* gs_mdly: matched delay of a lookahead-style (LP2/2-SR) stage: a chain of footed domino
* buffers all precharged by the stage's PCB. Precharge resets every element at once (fast
* reset); evaluation ripples through them (slow, matched). The first element has the
* three-high data stack of the stage's deepest gate (A on every device) so it tracks the
* sum trees over corners; each further element (one stage line group below per entry of
* buf_wn/buf_wp: data NMOS width, inverter PMOS width; {in}/{out} its nets, ending on Y)
* adds one domino delay. The delay is set by the number of elements and their widths.
.SUBCKT gs_mdly A PCB Y VDD VSS
MN1 x0 A s1 VSS sg13_lv_nmos W=0.5u L=0.13u
MN2 s1 A s2 VSS sg13_lv_nmos W=0.5u L=0.13u
MN3 s2 A f0 VSS sg13_lv_nmos W=0.5u L=0.13u
MNF0 f0 PCB VSS VSS sg13_lv_nmos W=0.6u L=0.13u
MPP0 x0 PCB VDD VDD sg13_lv_pmos W=0.345u L=0.13u
MPK0 x0 nd VDD VDD sg13_lv_pmos W=0.3u L=0.34u
MNI0 nd x0 VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MPI0 nd x0 VDD VDD sg13_lv_pmos W=0.8u L=0.13u
MND1 x1 nd f1 VSS sg13_lv_nmos W=0.4u L=0.13u
MND2 x2 b1 f2 VSS sg13_lv_nmos W=0.4u L=0.13u
MND3 x3 b2 f3 VSS sg13_lv_nmos W=0.4u L=0.13u
MNF1 f1 PCB VSS VSS sg13_lv_nmos W=0.6u L=0.13u
MNF2 f2 PCB VSS VSS sg13_lv_nmos W=0.6u L=0.13u
MNF3 f3 PCB VSS VSS sg13_lv_nmos W=0.6u L=0.13u
MPP1 x1 PCB VDD VDD sg13_lv_pmos W=0.345u L=0.13u
MPP2 x2 PCB VDD VDD sg13_lv_pmos W=0.345u L=0.13u
MPP3 x3 PCB VDD VDD sg13_lv_pmos W=0.345u L=0.13u
MPK1 x1 b1 VDD VDD sg13_lv_pmos W=0.3u L=0.34u
MPK2 x2 b2 VDD VDD sg13_lv_pmos W=0.3u L=0.34u
MPK3 x3 Y VDD VDD sg13_lv_pmos W=0.3u L=0.34u
MNI1 b1 x1 VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MNI2 b2 x2 VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MNI3 Y x3 VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MPI1 b1 x1 VDD VDD sg13_lv_pmos W=0.8u L=0.13u
MPI2 b2 x2 VDD VDD sg13_lv_pmos W=0.8u L=0.13u
MPI3 Y x3 VDD VDD sg13_lv_pmos W=0.8u L=0.13u
.ENDS
* gs_lpctl: stage control of the lookahead-style (LP2/2-SR) multiplier. Y, the previous
* stage's PCB, is NAND(R, PCB) through an even inverter chain (one stage line below,
* repeated for each entry of buf_wn/buf_wp as in gs_cd; {nd} is the NAND output):
*   Y falls (previous stage precharges) when this stage's bundling signal R rises;
*   Y rises (previous stage may evaluate) as soon as this stage's own PCB falls, without
*   waiting for its precharge to finish: the lookahead of LP2/2.
* R is a domino signal of this stage, so it cannot fall while PCB is high: no state needed.
*@chain nd even
.SUBCKT gs_lpctl R PCB Y VDD VSS
MN1 nd R m VSS sg13_lv_nmos W=0.5u L=0.13u
MN2 m PCB VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP1 nd R VDD VDD sg13_lv_pmos W=0.6u L=0.13u
MP2 nd PCB VDD VDD sg13_lv_pmos W=0.6u L=0.13u
MNB1 b1 nd VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MNB2 Y b1 VSS VSS sg13_lv_nmos W=0.8u L=0.13u
MPB1 b1 nd VDD VDD sg13_lv_pmos W=0.8u L=0.13u
MPB2 Y b1 VDD VDD sg13_lv_pmos W=1.2u L=0.13u
.ENDS
