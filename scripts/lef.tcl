# Magic: write a cell's LEF abstract from its GDS
# Reads ::env(CELL), ::env(GDS), ::env(LEF) and ::env(PINS), a list of name, class and use triples.

gds read $::env(GDS)
load $::env(CELL)
select top cell

# make the well labels ports, as the metal ones already are
foreach name {VPB VNB} {
  select clear
  if {[findlabel $name] == 0} {
    select area label
    port make
  }
}

# number the ports in the schematic's order
set index 1
foreach {name class use} $::env(PINS) {
  if {[catch {port $name index $index}]} {
    puts stderr "lef.tcl: $::env(CELL) has no port $name"
    exit 1
  }
  port $name class $class
  port $name use $use
  incr index
}

property LEFclass CORE
property LEFsite mesa_clk_site
property LEFsymmetry "X Y"
lef write $::env(LEF)
quit -noprompt
