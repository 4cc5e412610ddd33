# VSUB and VNW straps on Metal4 over the taps' pads, drawn after pdngen

proc master_pads {master net} {
  set mterm [$master findMTerm $net]
  if {$mterm == "NULL"} {
    error "[$master getName] has no pin $net"
  }
  set pads {}
  foreach mpin [$mterm getMPins] {
    foreach box [$mpin getGeometry] {
      if {[[$box getTechLayer] getName] == "Metal4"} {
        lappend pads [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
      }
    }
  }
  if {![llength $pads]} {
    error "[$master getName] has no Metal4 pad on $net"
  }
  return $pads
}

proc tap_pads {inst net} {
  set master [$inst getMaster]
  set origin [$inst getLocation]
  set height [$master getHeight]
  set pads {}
  foreach pad [master_pads $master $net] {
    lassign $pad px0 py0 px1 py1
    set x0 [expr {[lindex $origin 0] + $px0}]
    set x1 [expr {[lindex $origin 0] + $px1}]
    switch [$inst getOrient] {
      R0 {
        set y0 [expr {[lindex $origin 1] + $py0}]
        set y1 [expr {[lindex $origin 1] + $py1}]
      }
      MX {
        set y0 [expr {[lindex $origin 1] + $height - $py1}]
        set y1 [expr {[lindex $origin 1] + $height - $py0}]
      }
      default {
        error "[$inst getName] stands in [$inst getOrient]; a tap may stand in R0 or MX only"
      }
    }
    lappend pads [list $x0 $y0 $x1 $y1]
  }
  return $pads
}

proc taps {} {
  set found {}
  foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] == "odlet_tap"} {
      lappend found $inst
    }
  }
  return $found
}

proc well_net {name type} {
  set block [ord::get_db_block]
  set net [$block findNet $name]
  if {$net == "NULL"} {
    set net [odb::dbNet_create $block $name]
  }
  $net setSpecial
  $net setSigType $type
  return $net
}

# one strap on each tap column's pad for each net, from the bottom row to the top row
proc draw_well_straps {columns} {
  set block [ord::get_db_block]
  set layer [[ord::get_db_tech] findLayer Metal4]
  set rows [$block getRows]
  set left [[[lindex $rows 0] getBBox] xMin]
  set bottom [[[lindex $rows 0] getBBox] yMin]
  set top $bottom
  foreach row $rows {
    set bottom [expr {min($bottom, [[$row getBBox] yMin])}]
    set top [expr {max($top, [[$row getBBox] yMax])}]
  }

  foreach name {VSUB VNW} type {GROUND POWER} {
    set net [well_net $name $type]
    set wire [odb::dbSWire_create $net ROUTED]
    set bterm [odb::dbBTerm_create $net $name]
    $bterm setSigType $type
    $bterm setIoType INOUT
    set pin [odb::dbBPin_create $bterm]
    $pin setPlacementStatus FIRM
    foreach column $columns {
      foreach pad [master_pads [tap_master] $name] {
        lassign $pad x0 y0 x1 y1
        set x0 [expr {$left + $column + $x0}]
        set x1 [expr {$left + $column + $x1}]
        odb::dbSBox_create $wire $layer $x0 $bottom $x1 $top STRIPE
      }
    }

    # the block pin is the top end of the last strap
    odb::dbBox_create $pin $layer $x0 [expr {$top - ($x1 - $x0)}] $x1 $top
  }
}

# Metal4 shapes of every supply net, as net x0 y0 x1 y1
proc metal4_straps {} {
  set straps {}
  foreach net [[ord::get_db_block] getNets] {
    if {![$net isSpecial]} {
      continue
    }
    foreach wire [$net getSWires] {
      foreach box [$wire getWires] {
        if {![$box isVia] && [[$box getTechLayer] getName] == "Metal4"} {
          lappend straps [list [$net getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
        }
      }
    }
  }
  return $straps
}

proc strap_name {strap} {
  lassign $strap net x0 y0 x1 y1
  return "the $net strap at x [ord::dbu_to_microns $x0] to [ord::dbu_to_microns $x1] um"
}

# every tap's VSUB and VNW pads lie under a strap of their own net, and no strap
# of another net overlaps a pad or comes closer than the Metal4 space
proc check_tap_straps {} {
  set space [[[ord::get_db_tech] findLayer Metal4] getSpacing]
  set straps [metal4_straps]
  set faults {}
  foreach inst [taps] {
    foreach name {VSUB VNW} {
      foreach pad [tap_pads $inst $name] {
        lassign $pad x0 y0 x1 y1
        set under 0
        foreach strap $straps {
          lassign $strap net sx0 sy0 sx1 sy1
          set inside [expr {$sx0 <= $x0 && $x1 <= $sx1 && $sy0 <= $y0 && $y1 <= $sy1}]
          set near [expr {$sx0 < $x1 + $space && $x0 - $space < $sx1 && $sy0 < $y1 + $space && $y0 - $space < $sy1}]
          if {$net == $name && $inside} {
            set under 1
          } elseif {$net != $name && $near} {
            lappend faults "[$inst getName]: its $name pad at x [ord::dbu_to_microns $x0] um lies under or beside [strap_name $strap]"
          }
        }
        if {!$under} {
          lappend faults "[$inst getName]: its $name pad at x [ord::dbu_to_microns $x0] um has no $name strap"
        }
      }
    }
  }
  if {[llength $faults]} {
    error "tap straps: [join $faults {; }]"
  }
}
