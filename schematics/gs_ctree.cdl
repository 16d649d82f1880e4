* gs_ctree: three-input C-element, the node of a C-element completion tree.
* Qn falls on A.B.C, rises on A'.B'.C', held through the Q-gated branches otherwise.
.SUBCKT gs_ctree A B C Q VDD VSS
MN1 x1 A VSS VSS sg13_lv_nmos W={wn}u L=0.13u
MN2 x2 B x1 VSS sg13_lv_nmos W={wn}u L=0.13u
MN3 Qn C x2 VSS sg13_lv_nmos W={wn}u L=0.13u
MN4 yn A VSS VSS sg13_lv_nmos W={wnh}u L=0.13u
MN5 yn B VSS VSS sg13_lv_nmos W={wnh}u L=0.13u
MN6 yn C VSS VSS sg13_lv_nmos W={wnh}u L=0.13u
MN7 Qn Q yn VSS sg13_lv_nmos W={wnh}u L=0.13u
MP1 u1 A VDD VDD sg13_lv_pmos W={wp}u L=0.13u
MP2 u2 B u1 VDD sg13_lv_pmos W={wp}u L=0.13u
MP3 Qn C u2 VDD sg13_lv_pmos W={wp}u L=0.13u
MP4 yp A VDD VDD sg13_lv_pmos W={wph}u L=0.13u
MP5 yp B VDD VDD sg13_lv_pmos W={wph}u L=0.13u
MP6 yp C VDD VDD sg13_lv_pmos W={wph}u L=0.13u
MP7 Qn Q yp VDD sg13_lv_pmos W={wph}u L=0.13u
MNI Q Qn VSS VSS sg13_lv_nmos W={wni}u L=0.13u
MPI Q Qn VDD VDD sg13_lv_pmos W={wpi}u L=0.13u
.ENDS
