// case_div2: divide-by-2 with asynchronous active-low reset
`timescale 1ns / 1ps
`celldefine
module case_div2 (Q, CLK, RESET_B, VPWR, VGND, VPB, VNB);
  output reg Q;
  input CLK, RESET_B;
  inout VPWR, VGND, VPB, VNB;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      Q <= 1'b0;
    else
      Q <= ~Q;
endmodule
`endcelldefine
