# PRE_PDN_TCL: the power grid's global connections skip do-not-touch instances (ODB-0383), so the
# mark comes off for this step, and the double-height rows are kept out of it.
source [file join [file dirname [info script]] hooks.tcl]
mesa_block::keep 0
mesa_block::remove_rows mesa_clk_site
