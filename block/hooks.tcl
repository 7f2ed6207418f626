# Step hooks of mesa_clk_block, sourced by the flow through the *_TCL variables of block/config.mk.
# Each hook calls one of these procedures.

namespace eval mesa_block {}

# The instances of mesa_clk cells in the block.
proc mesa_block::own_insts {block} {
  set found {}
  foreach inst [$block getInsts] {
    if {[string match "mesa_clk__*" [[$inst getMaster] getName]]} {
      lappend found $inst
    }
  }
  return $found
}

# Timing repair removes the delay cell as a buffer (RSZ-0026), and DONT_USE_CELLS does not stop it,
# so every mesa_clk instance is kept from resizing and removal.
proc mesa_block::keep {flag} {
  set count 0
  foreach inst [mesa_block::own_insts [ord::get_db_block]] {
    $inst setDoNotTouch $flag
    incr count
  }
  puts "mesa_block: do-not-touch $flag on $count mesa_clk instances"
}

# The mux is 64 columns wide and the gap between taps one pitch apart is 59 sites, so the placer
# could never put it in a tapped row pair. It is placed, fixed, before tapping, in the middle pair
# of rows; the tap script then puts a tap against each of its sides.
proc mesa_block::place_fixed {name} {
  set block [ord::get_db_block]
  set inst [$block findInst $name]
  if {$inst eq "NULL"} {
    error "mesa_block: the block has no instance $name to place"
  }
  set site [[$inst getMaster] getSite]
  set rows {}
  foreach row [$block getRows] {
    if {[[$row getSite] getName] eq [$site getName]} {
      lappend rows $row
    }
  }
  if {![llength $rows]} {
    error "mesa_block: no row of site [$site getName] for $name"
  }
  set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} $rows]
  set row [lindex $rows [expr {[llength $rows] / 2}]]
  set box [$row getBBox]
  set width [$site getWidth]
  set columns [expr {[[$inst getMaster] getWidth] / $width}]
  set column [expr {([$row getSiteCount] - $columns) / 2}]
  $inst setOrient [$row getOrient]
  $inst setLocation [expr {[$box xMin] + $column * $width}] [$box yMin]
  $inst setPlacementStatus FIRM
  puts "mesa_block: $name fixed in row [$row getName] at site $column"
}

# The power grid's met1 follow-pins take each double-height row for a single-height one and lay
# VPWR where the hd rows have VGND. The double-height rows are kept out of the power-grid step:
# removed before it and made again, the same, after it.
set mesa_block::saved_rows {}

proc mesa_block::remove_rows {site_name} {
  set block [ord::get_db_block]
  set mesa_block::saved_rows {}
  foreach row [$block getRows] {
    set site [$row getSite]
    if {[$site getName] ne $site_name} {
      continue
    }
    lappend mesa_block::saved_rows [list [$row getName] $site [$row getOrigin] [$row getOrient] \
      [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
  }
  puts "mesa_block: [llength $mesa_block::saved_rows] rows of $site_name removed before the power grid"
}

proc mesa_block::restore_rows {} {
  set block [ord::get_db_block]
  foreach saved $mesa_block::saved_rows {
    lassign $saved name site origin orient direction count spacing
    lassign $origin x y
    odb::dbRow_create $block $name $site $x $y $orient $direction $count $spacing
  }
  puts "mesa_block: [llength $mesa_block::saved_rows] rows restored after the power grid"
  set mesa_block::saved_rows {}
}
