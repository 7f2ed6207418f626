// case_mux2i: inverting 2:1 mux
`timescale 1ns / 1ps
`celldefine
module case_mux2i (Y, A0, A1, S, VPWR, VGND, VPB, VNB);
  output Y;
  input A0, A1, S;
  inout VPWR, VGND, VPB, VNB;

  assign Y = ~(S ? A1 : A0);
endmodule
`endcelldefine
