* gs_slgl_and2: SLG with latch enable. Both rails' paths end on node f, which reaches
* the footer only through EN_T || EN_F: no evaluation until EN is valid.
.SUBCKT gs_slgl_and2 A_T A_F B_T B_F EN_T EN_F PCB Y_T Y_F VDD VSS
MNT1 XT A_T m1 VSS sg13_lv_nmos W={wn}u L=0.13u
MNT2 m1 B_T f VSS sg13_lv_nmos W={wn}u L=0.13u
MNF1 XF A_T m2 VSS sg13_lv_nmos W={wn}u L=0.13u
MNF2 m2 B_F f VSS sg13_lv_nmos W={wn}u L=0.13u
MNF3 XF A_F m3 VSS sg13_lv_nmos W={wn}u L=0.13u
MNF4 m3 B_F f VSS sg13_lv_nmos W={wn}u L=0.13u
MNF5 m3 B_T f VSS sg13_lv_nmos W={wn}u L=0.13u
* enable: either rail of EN closes the path
MNET f EN_T g VSS sg13_lv_nmos W={wn}u L=0.13u
MNEF f EN_F g VSS sg13_lv_nmos W={wn}u L=0.13u
MNFT g PCB VSS VSS sg13_lv_nmos W={wf}u L=0.13u
MPPT XT PCB VDD VDD sg13_lv_pmos W={wpre}u L=0.13u
MPPF XF PCB VDD VDD sg13_lv_pmos W={wpre}u L=0.13u
MPKT XT Y_T VDD VDD sg13_lv_pmos W={wk}u L={lk}u
MPKF XF Y_F VDD VDD sg13_lv_pmos W={wk}u L={lk}u
MNIT Y_T XT VSS VSS sg13_lv_nmos W={wni}u L=0.13u
MPIT Y_T XT VDD VDD sg13_lv_pmos W={wpi}u L=0.13u
MNIF Y_F XF VSS VSS sg13_lv_nmos W={wni}u L=0.13u
MPIF Y_F XF VDD VDD sg13_lv_pmos W={wpi}u L=0.13u
.ENDS
