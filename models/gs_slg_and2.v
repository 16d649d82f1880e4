// gs_slg_and2: dual-rail synchronizing AND. PCB low gives the spacer (0,0). In evaluate the
// output takes the first valid code its inputs form and holds it (domino monotonicity).
`timescale 1ns/1ps
module gs_slg_and2 (input A_T, input A_F, input B_T, input B_F, input PCB,
                    output reg Y_T, output reg Y_F);
  always @* begin
    if (PCB === 1'b0) begin
      Y_T = 1'b0; Y_F = 1'b0;
    end else if (PCB === 1'b1) begin
      if (A_T === 1'b1 && B_T === 1'b1) Y_T = 1'b1;
      if ((A_T === 1'b1 && B_F === 1'b1) || (A_F === 1'b1 && (B_T === 1'b1 || B_F === 1'b1))) Y_F = 1'b1;
    end else begin
      Y_T = 1'bx; Y_F = 1'bx;
    end
  end
endmodule
