# Constraints of mesa_clk_block (block/mesa_clk_block.v) for make block.
current_design mesa_clk_block

# Two unrelated input clocks, 100 MHz and 73 MHz.
create_clock -name clk0 -period 10.0 [get_ports clk0]
create_clock -name clk1 -period 13.7 [get_ports clk1]

# The mux's output is the clock that the divider, the delay cell and both counters see. The block is
# timed with the faster input clock selected: clk_sel follows clk0 through the mux, and neither input
# clock goes on past the mux. OpenROAD's clock tree synthesis takes one clock to a net (CTS-0114
# refused a second clock added on the mux's output for clk1), so clk1 is timed only up to the mux.
create_generated_clock -name clk_sel -source [get_ports clk0] -master_clock clk0 -divide_by 1 \
  [get_pins u_mux/X]
set_sense -type clock -stop_propagation -clocks {clk0 clk1} [get_pins {u_div/CLK u_dly/A}]

# The divider's output.
create_generated_clock -name clk_div -source [get_pins u_mux/X] -master_clock clk_sel -divide_by 2 \
  [get_pins u_div/Q]

# The delayed clock is clk_sel through the delay cell, so its latency holds the cell's delay. A
# generated clock on the delay cell's output would share the counter's flip-flops with clk_sel, and
# stopping clk_sel there dropped the cell's delay from the latency in OpenSTA 3.1.

set_clock_groups -asynchronous -group {clk0 clk_sel clk_div} -group clk1

# S and RESET_B are asynchronous to both clocks: the mux synchronises S on each clock's own falling
# edges, and the block has no reset synchroniser, so neither input is timed against a clock.
set_false_path -from [get_ports {sel rst_n}]

# Each counter's bits leave the block with 2 ns of output delay.
set_output_delay 2.0 -clock clk_div [get_ports {count_div[*]}]
set_output_delay 2.0 -clock clk_sel [get_ports {count_dly[*]}]
