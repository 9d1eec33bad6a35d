# ------------------------------------------------------------------------------
# taps.tcl    TAP placement and tap pitch check of a block
# ------------------------------------------------------------------------------

proc tap_master {tap_cell} {
  set master [[ord::get_db] findMaster $tap_cell]
  if {$master eq "NULL"} {
    error "taps.tcl: no LEF macro $tap_cell"
  }
  return $master
}

proc tap_block {} {
  set block [ord::get_db_block]
  if {$block eq "NULL"} {
    error "taps.tcl: no block loaded"
  }
  return $block
}

# ------------------------------------------------------------------ place ---

# Tapcell staggers its taps between rows, and in every other row they come
# nearly twice the distance apart. One tap width is taken off to leave room
# for the rounding to sites.
proc place_taps {tap_cell pitch_max} {
  set dbu       [[tap_block] getDbUnitsPerMicron]
  set tap_width [expr {double([[tap_master $tap_cell] getWidth]) / $dbu}]

  tapcell -tapcell_master $tap_cell -endcap_master $tap_cell \
          -distance [expr {$pitch_max / 2.0 - $tap_width}]
}

# ------------------------------------------------------------------ check ---

# Every row must start and end on a TAP and hold one at least every
# pitch_max um, left edge to left edge, for ThickGateOx closure and
# latch-up. Returns a dict of the faults found and the widest pitch in um.
proc check_taps {tap_cell pitch_max} {
  set block [tap_block]
  tap_master $tap_cell
  set dbu   [$block getDbUnitsPerMicron]
  set limit [expr {round($pitch_max * $dbu)}]

  set rows [$block getRows]
  if {[llength $rows] == 0} {
    error "taps.tcl: block [$block getName] has no rows"
  }

  # placed taps by bottom edge
  set taps [dict create]
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne $tap_cell || ![$inst isPlaced]} {
      continue
    }
    set box [$inst getBBox]
    dict lappend taps [$box yMin] [list [$box xMin] [$box xMax]]
  }

  set faults {}
  set widest ""
  foreach row $rows {
    set name     [$row getName]
    set row_box  [$row getBBox]
    set left     [$row_box xMin]
    set right    [$row_box xMax]

    set in_row {}
    if {[dict exists $taps [$row_box yMin]]} {
      foreach tap [dict get $taps [$row_box yMin]] {
        if {[lindex $tap 0] >= $left && [lindex $tap 1] <= $right} {
          lappend in_row $tap
        }
      }
    }
    set in_row [lsort -integer -index 0 $in_row]

    if {[llength $in_row] == 0} {
      lappend faults [format "%s: no TAP in %.2f um" $name [expr {($right - $left) / double($dbu)}]]
      continue
    }
    if {[lindex $in_row 0 0] != $left} {
      lappend faults [format "%s: first TAP %.2f um from the left edge" \
                        $name [expr {([lindex $in_row 0 0] - $left) / double($dbu)}]]
    }
    if {[lindex $in_row end 1] != $right} {
      lappend faults [format "%s: last TAP %.2f um from the right edge" \
                        $name [expr {($right - [lindex $in_row end 1]) / double($dbu)}]]
    }

    foreach previous [lrange $in_row 0 end-1] next [lrange $in_row 1 end] {
      set pitch [expr {[lindex $next 0] - [lindex $previous 0]}]
      if {$widest eq "" || $pitch > $widest} {
        set widest $pitch
      }
      if {$pitch > $limit} {
        lappend faults [format "%s: TAPs at x = %.2f and %.2f um are %.2f um apart, over %g um" \
                          $name [expr {[lindex $previous 0] / double($dbu)}] \
                          [expr {[lindex $next 0] / double($dbu)}] \
                          [expr {$pitch / double($dbu)}] $pitch_max]
      }
    }
  }

  # A block in which no pitch could be measured fails rather than report
  # an empty widest pitch.
  if {$widest eq ""} {
    lappend faults "[$block getName]: no row holds two TAPs, no pitch measured"
  } else {
    set widest [expr {$widest / double($dbu)}]
  }
  return [dict create faults $faults widest $widest]
}
