// gs_slice: the bit slice as wired in schematics/gs_slice.cdl.
`timescale 1ns/1ps
module gs_slice (input A, input B, input PCB, input CA_T, input CA_F, input CB_T, input CB_F,
                 input SA_T, input SA_F, output Y_T, output Y_F, output DONE,
                 input CA, input CB, input TB, input TC, output TQ);
  wire PP, PP_T, PP_F, C_T, C_F, CQ;
  gs_dom_and2  XDOM  (.A(A), .B(B), .PCB(PCB), .Y(PP));
  gs_s2d       XS2D  (.A(PP), .PCB(PCB), .Y_T(PP_T), .Y_F(PP_F));
  gs_slg_and2  XSLG  (.A_T(CA_T), .A_F(CA_F), .B_T(CB_T), .B_F(CB_F), .PCB(PCB), .Y_T(C_T), .Y_F(C_F));
  gs_slgl_and2 XSLGL (.A_T(SA_T), .A_F(SA_F), .B_T(PP_T), .B_F(PP_F), .EN_T(C_T), .EN_F(C_F),
                      .PCB(PCB), .Y_T(Y_T), .Y_F(Y_F));
  gs_cd        XCD   (.D_T(C_T), .D_F(C_F), .Y(DONE));
  gs_c2        XC2   (.A(CA), .B(CB), .Q(CQ));
  gs_ctree     XTREE (.A(CQ), .B(TB), .C(TC), .Q(TQ));
endmodule
