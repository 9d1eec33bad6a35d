# ------------------------------------------------------------------------------
# taps.tcl    TAP columns and tap checks of a block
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

# ---------------------------------------------------------------- masters ---

# Row cells of the library other than the TAP and the fillers, widest first,
# as a list of {name width} in database units.
proc logic_masters {tap_cell fill_cells} {
  set site [[tap_master $tap_cell] getSite]
  if {$site eq "NULL"} {
    error "taps.tcl: $tap_cell has no site"
  }
  set masters {}
  foreach lib [[ord::get_db] getLibs] {
    foreach master [$lib getMasters] {
      set name [$master getName]
      if {$name eq $tap_cell || $name in $fill_cells || [$master getType] ne "CORE"} {
        continue
      }
      if {[$master getSite] eq "NULL" || [[$master getSite] getName] ne [$site getName]} {
        continue
      }
      lappend masters [list $name [$master getWidth]]
    }
  }
  if {[llength $masters] == 0} {
    error "taps.tcl: no logic cell on site [$site getName]"
  }
  return [lsort -integer -decreasing -index 1 $masters]
}

# ---------------------------------------------------------------- columns ---

# Left edge to left edge of two TAP columns, in um: a TAP and the widest
# logic cell, so that every gap holds any one cell.
proc tap_column_pitch {tap_cell fill_cells pitch_max} {
  set dbu    [[tap_block] getDbUnitsPerMicron]
  set widest [lindex [logic_masters $tap_cell $fill_cells] 0]
  set pitch  [expr {[[tap_master $tap_cell] getWidth] + [lindex $widest 1]}]

  if {$pitch > round($pitch_max * $dbu)} {
    error [format "taps.tcl: %s is %.2f um wide, so a TAP column pitch of %.2f um is over %g um" \
             [lindex $widest 0] [expr {[lindex $widest 1] / double($dbu)}] \
             [expr {$pitch / double($dbu)}] $pitch_max]
  }
  return [expr {$pitch / double($dbu)}]
}

# TAPs at the same x on every row, from the left edge at the column pitch,
# and one at the right edge of each row, all in the row's orientation.
proc place_taps {tap_cell pitch} {
  set block  [tap_block]
  set master [tap_master $tap_cell]
  set dbu    [$block getDbUnitsPerMicron]
  set step   [expr {round($pitch * $dbu)}]
  set width  [$master getWidth]
  if {$step < $width} {
    error "taps.tcl: TAP column pitch $pitch um is narrower than $tap_cell"
  }

  set rows [$block getRows]
  if {[llength $rows] == 0} {
    error "taps.tcl: block [$block getName] has no rows"
  }
  set placed 0
  foreach row $rows {
    set box    [$row getBBox]
    set right  [$box xMax]
    set places {}
    for {set x [$box xMin]} {$x + $width <= $right} {incr x $step} {
      lappend places $x
    }
    if {[llength $places] == 0} {
      error "taps.tcl: row [$row getName] is narrower than $tap_cell"
    }
    if {[lindex $places end] + $width != $right} {
      lappend places [expr {$right - $width}]
    }

    foreach x $places {
      set inst [odb::dbInst_create $block $master "TAP_[$row getName]_$placed"]
      $inst setOrient [$row getOrient]
      $inst setLocation $x [$box yMin]
      $inst setPlacementStatus FIRM
      incr placed
    }
  }
  return $placed
}

# 1 where a first fit, widest cell first, packs cells of the given widths
# into gaps of equal width, all in sites; a detailed placer can do no better
# than a packing exists.
proc cells_fit_gaps {widths gaps gap_sites} {
  set free [lrepeat $gaps $gap_sites]
  foreach width [lsort -integer -decreasing $widths] {
    set placed 0
    for {set gap 0} {$gap < $gaps} {incr gap} {
      if {[lindex $free $gap] >= $width} {
        lset free $gap [expr {[lindex $free $gap] - $width}]
        set placed 1
        break
      }
    }
    if {!$placed} {
      return 0
    }
  }
  return 1
}

# ------------------------------------------------------------------ check ---

# Placed TAPs of every row as sorted {xMin xMax} pairs, keyed by row name
proc taps_in_rows {block tap_cell} {
  set by_bottom [dict create]
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne $tap_cell || ![$inst isPlaced]} {
      continue
    }
    set box [$inst getBBox]
    dict lappend by_bottom [$box yMin] [list [$box xMin] [$box xMax]]
  }

  set taps [dict create]
  foreach row [$block getRows] {
    set row_box [$row getBBox]
    set in_row {}
    if {[dict exists $by_bottom [$row_box yMin]]} {
      foreach tap [dict get $by_bottom [$row_box yMin]] {
        if {[lindex $tap 0] >= [$row_box xMin] && [lindex $tap 1] <= [$row_box xMax]} {
          lappend in_row $tap
        }
      }
    }
    dict set taps [$row getName] [lsort -integer -index 0 $in_row]
  }
  return $taps
}

proc block_rows {block} {
  set rows [$block getRows]
  if {[llength $rows] == 0} {
    error "taps.tcl: block [$block getName] has no rows"
  }
  return $rows
}

# Every row must start and end on a TAP and hold one at least every
# pitch_max um, left edge to left edge, for ThickGateOx closure and
# latch-up. Returns a dict of the faults found and the widest pitch in um.
proc check_taps {tap_cell pitch_max} {
  set block [tap_block]
  tap_master $tap_cell
  set dbu   [$block getDbUnitsPerMicron]
  set limit [expr {round($pitch_max * $dbu)}]
  set rows  [block_rows $block]
  set taps  [taps_in_rows $block $tap_cell]

  set faults {}
  set widest ""
  foreach row $rows {
    set name     [$row getName]
    set row_box  [$row getBBox]
    set left     [$row_box xMin]
    set right    [$row_box xMax]
    set in_row   [dict get $taps $name]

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

# Every gap between two TAPs of a row, and between a row edge and its
# outer TAP, must hold the widest logic cell. Returns a dict of the faults,
# each naming the gap, and the narrowest gap in sites.
proc check_tap_gaps {tap_cell fill_cells} {
  set block  [tap_block]
  set dbu    [$block getDbUnitsPerMicron]
  set site   [[tap_master $tap_cell] getSite]
  set pitch  [$site getWidth]
  set widest [lindex [logic_masters $tap_cell $fill_cells] 0]
  lassign $widest widest_name widest_width
  set rows   [block_rows $block]
  set taps   [taps_in_rows $block $tap_cell]

  set faults {}
  set narrowest ""
  foreach row $rows {
    set name    [$row getName]
    set row_box [$row getBBox]

    # gaps as {left right}, row edges included where no TAP stands there
    set edges [list [$row_box xMin]]
    foreach tap [dict get $taps $name] {
      lappend edges {*}$tap
    }
    lappend edges [$row_box xMax]

    foreach {left right} $edges {
      set gap [expr {$right - $left}]
      if {$gap == 0} {
        continue
      }
      set sites [expr {$gap / $pitch}]
      if {$narrowest eq "" || $sites < $narrowest} {
        set narrowest $sites
      }
      if {$gap < $widest_width} {
        lappend faults [format "%s: gap of %d sites from x = %.2f to %.2f um holds no %s (%d sites)" \
                          $name $sites [expr {$left / double($dbu)}] [expr {$right / double($dbu)}] \
                          $widest_name [expr {$widest_width / $pitch}]]
      }
    }
  }
  if {$narrowest eq ""} {
    lappend faults "[$block getName]: no gap between TAPs"
  }
  return [dict create faults $faults narrowest $narrowest]
}
