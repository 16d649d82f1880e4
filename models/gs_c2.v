// gs_c2: two-input Muller C-element: Q follows the inputs when they agree, holds otherwise.
`timescale 1ns/1ps
module gs_c2 (input A, input B, output reg Q);
  always @* begin
    if (A === 1'b1 && B === 1'b1) Q = 1'b1;
    else if (A === 1'b0 && B === 1'b0) Q = 1'b0;
  end
endmodule
