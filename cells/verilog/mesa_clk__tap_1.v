// mesa_clk__tap_1: double-height well tap
`timescale 1ns / 1ps
`celldefine
module mesa_clk__tap_1 (VPWR, VGND);
  inout VPWR, VGND;
endmodule
`endcelldefine
