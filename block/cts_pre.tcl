# PRE_CTS_TCL: clock tree synthesis buffers the clock pins of the divider and the delay cell, which
# a do-not-touch mark forbids (ODB-0370), so the mark comes off for this step. config.mk skips the
# step's timing repair, which could remove the delay cell while it is unmarked.
source [file join [file dirname [info script]] hooks.tcl]
mesa_block::keep 0
