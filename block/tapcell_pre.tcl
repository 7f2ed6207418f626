# PRE_TAPCELL_TCL: the mux is fixed before tapping (see mesa_block::place_fixed).
source [file join [file dirname [info script]] hooks.tcl]
mesa_block::place_fixed u_mux
