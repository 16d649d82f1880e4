* gs_slice: one APCDP bit slice, written from the circuit.
* A domino AND makes the partial product PP; the converter turns it dual-rail (PP_T/PP_F)
* for the SLGL. The SLG's output C_T/C_F is the constructed critical path: it enables the
* SLGL (the linkage of Fig. 10) and the NOR detector watches it, driving DONE, the
* previous stage's precharge. The C-elements (C2 into the 3-input tree node) stand for
* the PS0 reference's completion tree.
.SUBCKT gs_slice A B PCB CA_T CA_F CB_T CB_F SA_T SA_F Y_T Y_F DONE CA CB TB TC TQ VDD VSS
XDOM A B PCB PP VDD VSS gs_dom_and2
XS2D PP PCB PP_T PP_F VDD VSS gs_s2d
XSLG CA_T CA_F CB_T CB_F PCB C_T C_F VDD VSS gs_slg_and2
XSLGL SA_T SA_F PP_T PP_F C_T C_F PCB Y_T Y_F VDD VSS gs_slgl_and2
XCD C_T C_F DONE VDD VSS gs_cd
XC2 CA CB CQ VDD VSS gs_c2
XTREE CQ TB TC TQ VDD VSS gs_ctree
.ENDS
