// case_dfn: D flip-flop on the falling clock edge
`timescale 1ns / 1ps
`celldefine
module case_dfn (Q, D, CLK_N, VPWR, VGND, VPB, VNB);
  output reg Q;
  input D, CLK_N;
  inout VPWR, VGND, VPB, VNB;

  always @(negedge CLK_N)
    Q <= D;
endmodule
`endcelldefine
