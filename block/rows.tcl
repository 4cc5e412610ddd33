# row procedures of the detector block, on the loaded odb

# width and height of odlet_site in um, from the LEF that was read
proc site_size {} {
  foreach lib [[ord::get_db] getLibs] {
    set site [$lib findSite odlet_site]
    if {$site != "NULL"} {
      return [list [ord::dbu_to_microns [$site getWidth]] [ord::dbu_to_microns [$site getHeight]]]
    }
  }
  error "no odlet_site in the libraries"
}

proc site_width {} {
  set row [lindex [[ord::get_db_block] getRows] 0]
  return [[$row getSite] getWidth]
}

proc tap_master {} {
  set master [[ord::get_db] findMaster odlet_tap]
  if {$master == "NULL"} {
    error "no odlet_tap in the libraries"
  }
  return $master
}

# x of every tap column from the left end of the rows: the left end, every pitch
# sites after it while a whole tap fits before the right end, and the right end
proc tap_columns {pitch} {
  set row [lindex [[ord::get_db_block] getRows] 0]
  set box [$row getBBox]
  set width [[tap_master] getWidth]
  set last [expr {[$box xMax] - [$box xMin] - $width}]
  set step [expr {$pitch * [site_width]}]
  if {$last < $width} {
    error "a row of [ord::dbu_to_microns [expr {$last + $width}]] um cannot hold a tap at each end"
  }
  if {$step < $width} {
    error "a tap pitch of $pitch sites is narrower than odlet_tap"
  }
  set columns 0
  for {set column $step} {$column + $width <= $last} {incr column $step} {
    lappend columns $column
  }
  return [lappend columns $last]
}

# left edge of a VDD and VSS strap pair centred in every gap between two tap
# columns that holds the pair with clearance to both taps, from the row's start
proc strap_pairs {columns pair clearance} {
  set width [[tap_master] getWidth]
  set grid [expr {max(1, [[ord::get_db_tech] getManufacturingGrid])}]
  set pairs {}
  foreach left [lrange $columns 0 end-1] right [lrange $columns 1 end] {
    set room [expr {$right - $left - $width}]
    if {$room >= $pair + 2 * $clearance} {
      set offset [expr {$left + $width + ($room - $pair) / 2}]
      lappend pairs [expr {$offset - $offset % $grid}]
    }
  }
  if {![llength $pairs]} {
    error "no gap between tap columns holds a VDD and VSS strap pair of [ord::dbu_to_microns $pair] um\
      with [ord::dbu_to_microns $clearance] um to each tap; raise the tap pitch"
  }
  return $pairs
}

# odlet_tap at the same x in every row
proc place_taps {columns} {
  set block [ord::get_db_block]
  set master [tap_master]
  set count 0
  foreach row [$block getRows] {
    set box [$row getBBox]
    foreach column $columns {
      set inst [odb::dbInst_create $block $master "tap_$count"]
      $inst setOrient [$row getOrient]
      $inst setLocation [expr {[$box xMin] + $column}] [$box yMin]
      $inst setPlacementStatus FIRM
      incr count
    }
  }
  return $count
}

# every tap stands in R0 or MX, because mirrored in y its VSUB and VNW pads exchange columns
proc check_tap_orientation {} {
  set wrong {}
  foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] != "odlet_tap"} {
      continue
    }
    set orient [$inst getOrient]
    if {$orient != "R0" && $orient != "MX"} {
      lappend wrong "[$inst getName] $orient"
    }
  }
  if {[llength $wrong]} {
    error "taps mirrored in y: [join $wrong {, }]"
  }
}

# every site of every row is covered by exactly one cell
proc check_rows_filled {} {
  set block [ord::get_db_block]
  set faults {}
  foreach row [$block getRows] {
    set box [$row getBBox]
    set spans {}
    foreach inst [$block getInsts] {
      set ibox [$inst getBBox]
      if {[$ibox yMin] == [$box yMin] && [$ibox xMin] < [$box xMax] && [$ibox xMax] > [$box xMin]} {
        lappend spans [list [$ibox xMin] [$ibox xMax] [$inst getName]]
      }
    }
    set x [$box xMin]
    foreach span [lsort -integer -index 0 $spans] {
      lassign $span left right name
      if {$left > $x} {
        lappend faults "[$row getName]: [expr {($left - $x) / [site_width]}] sites open at x [ord::dbu_to_microns $x]"
      } elseif {$left < $x} {
        lappend faults "[$row getName]: $name overlaps its neighbour at x [ord::dbu_to_microns $left]"
      }
      set x [expr {max($x, $right)}]
    }
    if {$x < [$box xMax]} {
      lappend faults "[$row getName]: [expr {([$box xMax] - $x) / [site_width]}] sites open at x [ord::dbu_to_microns $x]"
    }
  }
  if {[llength $faults]} {
    error "rows not filled: [join $faults {; }]"
  }
}
