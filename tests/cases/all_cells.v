// Every gigaslice cell once, with kit cells around them, for OpenSTA to time.
module all_cells (input a, input b, input pcb, input en, output yt, output yf, output done, output q2, output q3);
  wire pp, ppt, ppf, at, af, ct, cf, lt, lf, na;
  sg13g2_inv_1   U0 (.A(a), .Y(na));
  gs_dom_and2    U1 (.A(a), .B(b), .PCB(pcb), .Y(pp));
  gs_s2d         U2 (.A(pp), .PCB(pcb), .Y_T(ppt), .Y_F(ppf));
  gs_s2d         U3 (.A(na), .PCB(pcb), .Y_T(at), .Y_F(af));
  gs_slg_and2    U4 (.A_T(at), .A_F(af), .B_T(ppt), .B_F(ppf), .PCB(pcb), .Y_T(ct), .Y_F(cf));
  gs_slgl_and2   U5 (.A_T(at), .A_F(af), .B_T(ppt), .B_F(ppf), .EN_T(ct), .EN_F(cf), .PCB(en), .Y_T(lt), .Y_F(lf));
  gs_cd          U6 (.D_T(lt), .D_F(lf), .Y(done));
  gs_c2          U7 (.A(ct), .B(lt), .Q(q2));
  gs_ctree       U8 (.A(q2), .B(cf), .C(lf), .Q(q3));
  sg13g2_buf_1   U9 (.A(lt), .X(yt));
  sg13g2_buf_1   U10 (.A(lf), .X(yf));
endmodule
