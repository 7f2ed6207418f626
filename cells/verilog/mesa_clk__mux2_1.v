// mesa_clk__mux2_1: glitch-free 2:1 clock mux with a held select
`timescale 1ns / 1ps
`celldefine
module mesa_clk__mux2_1 (X, A0, A1, S, RESET_B, VPWR, VGND, VPB, VNB);
  output X;
  input A0, A1, S, RESET_B;
  inout VPWR, VGND, VPB, VNB;

  reg q01, en0b, q11, en1b;
  reg hs;

  wire en0 = ~en0b;
  wire en1 = ~en1b;

  // requests, inverted as the synchronisers carry them
  wire d0b = ~(~hs & en1b);
  wire d1b = ~(hs & en0b);

  // side 0 synchroniser
  always @(negedge A0 or negedge RESET_B)
    if (!RESET_B) begin
      q01 <= 1'b1;
      en0b <= 1'b1;
    end else begin
      q01 <= d0b;
      en0b <= q01;
    end

  // side 1 synchroniser
  always @(negedge A1 or negedge RESET_B)
    if (!RESET_B) begin
      q11 <= 1'b1;
      en1b <= 1'b1;
    end else begin
      q11 <= d1b;
      en1b <= q11;
    end

  // hold the select until the side it names is enabled
  wire fin = hs ? en1 : en0;
  wire g = ~RESET_B | fin;

  always @*
    if (g)
      hs = S;

  assign X = A0 & en0 | A1 & en1;
endmodule
`endcelldefine
