# PRE_FLOORPLAN_TCL: the mesa_clk instances are kept from the floorplan's timing repair.
source [file join [file dirname [info script]] hooks.tcl]
mesa_block::keep 1
