// mesa_clk_block: the clock block of the plan, which places and routes every mesa_clk row cell
// beside the kit's own cells on sky130hd (make block).
//
// Two unrelated input clocks feed the glitch-free mux. The selected clock drives the divider and
// the delay cell, and each derived clock drives a four-bit counter of kit flip-flops whose bits
// leave the block. The mesa_clk cells are instantiated by name; the library's tap cell is placed by
// block/tap.tcl and is not in this netlist.
module mesa_clk_block (
    input  wire       clk0,
    input  wire       clk1,
    input  wire       sel,
    input  wire       rst_n,
    output wire [3:0] count_div,
    output wire [3:0] count_dly
);
  wire clk_sel, clk_div, clk_dly;

  mesa_clk__mux2_1 u_mux (.A0(clk0), .A1(clk1), .S(sel), .RESET_B(rst_n), .X(clk_sel));
  mesa_clk__div2_1 u_div (.CLK(clk_sel), .RESET_B(rst_n), .Q(clk_div));
  mesa_clk__delay_1 u_dly (.A(clk_sel), .X(clk_dly));

  counter u_count_div (.clk(clk_div), .rst_n(rst_n), .count(count_div));
  counter u_count_dly (.clk(clk_dly), .rst_n(rst_n), .count(count_dly));
endmodule

// A four-bit up-counter with an asynchronous active-low reset, mapped by Yosys to kit flip-flops.
module counter (
    input  wire       clk,
    input  wire       rst_n,
    output reg  [3:0] count
);
  always @(posedge clk or negedge rst_n)
    if (!rst_n) count <= 4'd0;
    else count <= count + 4'd1;
endmodule
