// gs_ctree: three-input C-element, a node of a C-element completion tree.
`timescale 1ns/1ps
module gs_ctree (input A, input B, input C, output reg Q);
  always @* begin
    if (A === 1'b1 && B === 1'b1 && C === 1'b1) Q = 1'b1;
    else if (A === 1'b0 && B === 1'b0 && C === 1'b0) Q = 1'b0;
  end
endmodule
