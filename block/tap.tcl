# The block's tap script (TAPCELL_TCL in block/config.mk): places the library's tap cell, read with
# its pitch from the library's tap file, in place of the kit's tap cells. See block/tap_lib.tcl.
source [file join [file dirname [info script]] tap_lib.tcl]
mesa_tap::place [ord::get_db_block] $::env(MESA_TAP_FILE)
