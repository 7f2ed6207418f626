// mesa_clk__delay_1: non-inverting clock delay
`timescale 1ns / 1ps
`celldefine
module mesa_clk__delay_1 (X, A, VPWR, VGND, VPB, VNB);
  output X;
  input A;
  inout VPWR, VGND, VPB, VNB;

  buf (X, A);
endmodule
`endcelldefine
