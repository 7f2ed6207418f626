# POST_CTS_TCL: the mesa_clk instances are kept again for global routing's timing repair.
mesa_block::keep 1
