# POST_PDN_TCL: the double-height rows come back and the mesa_clk instances are kept again.
mesa_block::restore_rows
mesa_block::keep 1
