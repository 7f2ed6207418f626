# Tap placement for mesa_clk_block: the procedures of the block's tap script (block/tap.tcl).
# tests/test_block_taps.py sources this file in OpenROAD on row pairs of its own and measures
# every site against the kit's rules LU.2 and LU.3.
#
# The library's tap cell is two rows high and taps the n-well and both p-well bands, so one tap
# serves a pair of rows, hd cells included. Taps go in every row of the tap cell's own site
# (each such row is a pair of hd rows), on whole sites, in each free segment of the row:
#  - a segment that ends at the row's end or at a placement blockage has its first tap within
#    half a pitch of that end;
#  - a segment that ends at an instance placed before tapping has a tap against that instance,
#    because the instance has diffusion of its own;
#  - taps in a segment are at most one pitch apart.

namespace eval mesa_tap {}

# The tap file: `cell = "NAME"` and `pitch_um = NUMBER`, with comments. Anything else is an error.
proc mesa_tap::read_file {path} {
  if {![file isfile $path] || ![file readable $path]} {
    error "tap file $path: no such readable file"
  }
  set handle [open $path]
  set text [read $handle]
  close $handle
  set values [dict create]
  set number 0
  foreach line [split $text "\n"] {
    incr number
    if {[regexp {^\s*(#.*)?$} $line]} {
      continue
    }
    if {[regexp {^\s*cell\s*=\s*"([A-Za-z0-9_]+)"\s*(#.*)?$} $line -> value]} {
      set key cell
    } elseif {[regexp {^\s*pitch_um\s*=\s*([0-9]+(\.[0-9]+)?)\s*(#.*)?$} $line -> value]} {
      set key pitch_um
    } else {
      error "tap file $path line $number: cannot read '[string trim $line]'"
    }
    if {[dict exists $values $key]} {
      error "tap file $path line $number: $key is given twice"
    }
    dict set values $key $value
  }
  foreach key {cell pitch_um} {
    if {![dict exists $values $key]} {
      error "tap file $path: $key is not given"
    }
  }
  if {[dict get $values pitch_um] <= 0} {
    error "tap file $path: pitch_um must be greater than 0"
  }
  return $values
}

# Tap origins, in sites, for the free segment [a, b) of one row. left and right are "end" (the
# row's end or a blockage) or "cell" (an instance placed before tapping). width and pitch are in
# sites.
proc mesa_tap::columns {a b left right width pitch} {
  if {$b - $a < $width} {
    if {$left eq "cell" || $right eq "cell"} {
      error "a gap of [expr {$b - $a}] sites beside a placed instance is too narrow for a tap"
    }
    return {}
  }
  set half [expr {$pitch / 2}]
  set first_max [expr {min($a + ($left eq "end" ? $half : 0), $b - $width)}]
  set last_min [expr {max($b - $width - ($right eq "end" ? $half : 0), $a)}]
  if {$last_min <= $first_max} {
    # One tap reaches both ends: put it as near the middle as both ends allow.
    set middle [expr {($a + $b - $width) / 2}]
    return [list [expr {max($last_min, min($first_max, $middle))}]]
  }
  set span [expr {$last_min - $first_max}]
  set gaps [expr {($span + $pitch - 1) / $pitch}]
  set taps {}
  for {set i 0} {$i <= $gaps} {incr i} {
    lappend taps [expr {$first_max + ($i * $span + $gaps - 1) / $gaps}]
  }
  return $taps
}

# The intervals of a row, in sites, that no tap may take: hard placement blockages ("end") and
# instances placed before tapping ("cell"), merged where they touch or overlap.
proc mesa_tap::taken {block row sites} {
  set box [$row getBBox]
  set x0 [$box xMin]
  set y0 [$box yMin]
  set y1 [$box yMax]
  set width [[$row getSite] getWidth]
  set found {}
  foreach blockage [$block getBlockages] {
    if {[$blockage isSoft]} {
      continue
    }
    lappend found [list [$blockage getBBox] end]
  }
  foreach inst [$block getInsts] {
    if {[$inst isPlaced]} {
      lappend found [list [$inst getBBox] cell]
    }
  }
  set spans {}
  foreach item $found {
    lassign $item rect kind
    if {[$rect yMax] <= $y0 || [$rect yMin] >= $y1} {
      continue
    }
    set lo [expr {max(0, ([$rect xMin] - $x0) / $width)}]
    set hi [expr {min($sites, ([$rect xMax] - $x0 + $width - 1) / $width)}]
    if {$hi > $lo} {
      lappend spans [list $lo $hi $kind]
    }
  }
  set merged {}
  foreach span [lsort -integer -index 0 $spans] {
    lassign $span lo hi kind
    if {[llength $merged] && $lo <= [lindex $merged end 1]} {
      lassign [lindex $merged end] last_lo last_hi last_kind
      set kind [expr {$kind eq "cell" || $last_kind eq "cell" ? "cell" : "end"}]
      lset merged end [list $last_lo [expr {max($hi, $last_hi)}] $kind]
    } else {
      lappend merged $span
    }
  }
  return $merged
}

# Places the tap cell of the tap file in every row of its site. Returns the number of taps.
proc mesa_tap::place {block tapfile} {
  set values [mesa_tap::read_file $tapfile]
  set name [dict get $values cell]
  set master [[$block getDb] findMaster $name]
  if {$master eq "NULL"} {
    error "tap cell $name is in no library that the design has read"
  }
  set site [$master getSite]
  set site_width [$site getWidth]
  set units [$block getDbUnitsPerMicron]
  set pitch [expr {int(round([dict get $values pitch_um] * $units)) / $site_width}]
  set width [expr {[$master getWidth] / $site_width}]
  if {$pitch <= $width} {
    error "tap file $tapfile: a pitch of [dict get $values pitch_um] um holds no site beside a tap"
  }
  set count 0
  set rows 0
  foreach row [$block getRows] {
    if {[[$row getSite] getName] ne [$site getName]} {
      continue
    }
    incr rows
    set sites [$row getSiteCount]
    set x0 [[$row getBBox] xMin]
    set y0 [[$row getBBox] yMin]
    set position 0
    set left end
    set segments {}
    foreach span [mesa_tap::taken $block $row $sites] {
      lassign $span lo hi kind
      lappend segments [list $position $lo $left $kind]
      set position $hi
      set left $kind
    }
    lappend segments [list $position $sites $left end]
    foreach segment $segments {
      lassign $segment a b left right
      if {$b <= $a && $left eq "end" && $right eq "end"} {
        continue
      }
      foreach column [mesa_tap::columns $a $b $left $right $width $pitch] {
        set inst [odb::dbInst_create $block $master "mesa_tap_[$row getName]_$column"]
        $inst setOrient [$row getOrient]
        $inst setLocation [expr {$x0 + $column * $site_width}] $y0
        $inst setPlacementStatus FIRM
        incr count
      }
    }
  }
  if {$rows == 0} {
    error "the design has no row of site [$site getName], which $name needs"
  }
  puts "mesa_tap: $count $name in $rows rows of [$site getName], at most $pitch sites apart"
  return $count
}
