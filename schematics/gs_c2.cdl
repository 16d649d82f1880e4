* gs_c2: two-input Muller C-element, symmetric static form.
* Qn falls on A.B, rises on A'.B', and the Q-gated branches hold it otherwise.
.SUBCKT gs_c2 A B Q VDD VSS
MN1 xn A VSS VSS sg13_lv_nmos W={wn}u L=0.13u
MN2 Qn B xn VSS sg13_lv_nmos W={wn}u L=0.13u
MN3 yn A VSS VSS sg13_lv_nmos W={wnh}u L=0.13u
MN4 yn B VSS VSS sg13_lv_nmos W={wnh}u L=0.13u
MN5 Qn Q yn VSS sg13_lv_nmos W={wnh}u L=0.13u
MP1 xp A VDD VDD sg13_lv_pmos W={wp}u L=0.13u
MP2 Qn B xp VDD sg13_lv_pmos W={wp}u L=0.13u
MP3 yp A VDD VDD sg13_lv_pmos W={wph}u L=0.13u
MP4 yp B VDD VDD sg13_lv_pmos W={wph}u L=0.13u
MP5 Qn Q yp VDD sg13_lv_pmos W={wph}u L=0.13u
MNI Q Qn VSS VSS sg13_lv_nmos W={wni}u L=0.13u
MPI Q Qn VDD VDD sg13_lv_pmos W={wpi}u L=0.13u
.ENDS
