# ------------------------------------------------------------------------------
# antenna.tcl    Antenna check of a routed block
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------ counts ---

# check_antennas returns the net count only, so both counts are read from the
# ANT-0002 and ANT-0001 lines it logs, and the net count is held to the
# returned value.
proc antenna_counts {{report ""}} {
  set options {}
  if {$report ne ""} {
    lappend options -report_file $report
  }

  utl::teeStringBegin
  set failed [catch {check_antennas {*}$options} returned details]
  set log [utl::teeStringEnd]
  if {$failed} {
    return -options $details $returned
  }

  set counts [antenna_parse $log]
  if {![string is integer -strict $returned] || $returned != [dict get $counts nets]} {
    error "flow.tcl: check_antennas returned '$returned' but logged [dict get $counts nets] net violations"
  }
  puts [format "flow.tcl: antenna net violations %d, pin violations %d" \
          [dict get $counts nets] [dict get $counts pins]]
  return $counts
}

proc antenna_parse {log} {
  set counts [dict create]
  foreach line [split $log "\n"] {
    if {[regexp {^\[(WARNING|ERROR) ANT-} $line]} {
      error "flow.tcl: check_antennas: $line"
    }
    if {![regexp {violations} $line]} {
      continue
    }
    if {[regexp {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $line -> count]} {
      set key nets
    } elseif {[regexp {^\[INFO ANT-0001\] Found (\d+) pin violations\.$} $line -> count]} {
      set key pins
    } else {
      error "flow.tcl: unread check_antennas line: $line"
    }
    if {[dict exists $counts $key]} {
      error "flow.tcl: check_antennas logged its $key count twice"
    }
    dict set counts $key $count
  }

  foreach key {nets pins} {
    if {![dict exists $counts $key]} {
      error "flow.tcl: check_antennas logged no $key count"
    }
  }
  return $counts
}

# ----------------------------------------------------------------- verdict ---

proc antenna_verdict {counts} {
  foreach key {nets pins} {
    if {![dict exists $counts $key] || ![string is integer -strict [dict get $counts $key]]} {
      error "flow.tcl: no antenna $key count"
    }
  }
  set nets [dict get $counts nets]
  set pins [dict get $counts pins]
  if {$nets > 0 || $pins > 0} {
    error "flow.tcl: check_antennas found $nets net and $pins pin violations"
  }
}
