// gs_slgl_and2: the SLG with latch enable: evaluation also waits for EN to be valid.
`timescale 1ns/1ps
module gs_slgl_and2 (input A_T, input A_F, input B_T, input B_F, input EN_T, input EN_F,
                     input PCB, output reg Y_T, output reg Y_F);
  wire en = (EN_T === 1'b1) || (EN_F === 1'b1);
  always @* begin
    if (PCB === 1'b0) begin
      Y_T = 1'b0; Y_F = 1'b0;
    end else if (PCB === 1'b1) begin
      if (en && A_T === 1'b1 && B_T === 1'b1) Y_T = 1'b1;
      if (en && ((A_T === 1'b1 && B_F === 1'b1) || (A_F === 1'b1 && (B_T === 1'b1 || B_F === 1'b1)))) Y_F = 1'b1;
    end else begin
      Y_T = 1'bx; Y_F = 1'bx;
    end
  end
endmodule
