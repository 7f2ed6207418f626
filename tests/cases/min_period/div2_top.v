// Divide-by-2 for the min_period check

module div2_top (clk, reset_b, q);
  input clk;
  input reset_b;
  output q;

  mesa_clk__div2_1 divider (.CLK(clk), .RESET_B(reset_b), .Q(q));
endmodule
