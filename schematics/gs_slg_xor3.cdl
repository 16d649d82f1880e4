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
MNA1 n1 A_T f VSS sg13_lv_nmos W={wn}u L=0.13u
MNA0 n0 A_F f VSS sg13_lv_nmos W={wn}u L=0.13u
MNB1 s_ab B_T n1 VSS sg13_lv_nmos W={wn}u L=0.13u
MNB2 Z_ab B_F n1 VSS sg13_lv_nmos W={wn}u L=0.13u
MNB3 Z_ab B_T n0 VSS sg13_lv_nmos W={wn}u L=0.13u
MNB4 s_ab B_F n0 VSS sg13_lv_nmos W={wn}u L=0.13u
MNC1 XT C_T s_ab VSS sg13_lv_nmos W={wn}u L=0.13u
MNC2 XF C_F s_ab VSS sg13_lv_nmos W={wn}u L=0.13u
MNC3 XF C_T Z_ab VSS sg13_lv_nmos W={wn}u L=0.13u
MNC4 XT C_F Z_ab VSS sg13_lv_nmos W={wn}u L=0.13u
MNF f PCB VSS VSS sg13_lv_nmos W={wf}u L=0.13u
MPPT XT PCB VDD VDD sg13_lv_pmos W={wpre}u L=0.13u
MPPF XF PCB VDD VDD sg13_lv_pmos W={wpre}u L=0.13u
MPKT XT S_T VDD VDD sg13_lv_pmos W={wk}u L={lk}u
MPKF XF S_F VDD VDD sg13_lv_pmos W={wk}u L={lk}u
MNIT S_T XT VSS VSS sg13_lv_nmos W={wni}u L=0.13u
MPIT S_T XT VDD VDD sg13_lv_pmos W={wpi}u L=0.13u
MNIF S_F XF VSS VSS sg13_lv_nmos W={wni}u L=0.13u
MPIF S_F XF VDD VDD sg13_lv_pmos W={wpi}u L=0.13u
.ENDS
