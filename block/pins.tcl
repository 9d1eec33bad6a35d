# ------------------------------------------------------------------------------
# pins.tcl    Detailed router pin access of a placed block
# ------------------------------------------------------------------------------

proc pins_fail {message} {
  error "pins.tcl: $message"
}

if {![info exists ::env(PINS_ODB)] || $::env(PINS_ODB) eq ""} {
  pins_fail "environment variable PINS_ODB is not set"
}
set odb $::env(PINS_ODB)
if {![file isfile $odb]} {
  pins_fail "missing file $odb"
}

read_db $odb
set block [ord::get_db_block]
if {$block eq "NULL"} {
  pins_fail "$odb holds no block"
}
set tech [[ord::get_db] getTech]

# ------------------------------------------------------------ layers ---

# The flow's signal layers are kept in the database by set_routing_layers.
set levels [list [$block getMinRoutingLayer] [$block getMaxRoutingLayer]]
set layers {}
foreach level $levels {
  set layer [$tech findRoutingLayer $level]
  if {$level <= 0 || $layer eq "NULL"} {
    pins_fail "$odb has no signal routing layers (levels $levels)"
  }
  lappend layers [$layer getName]
}
set_routing_layers -signal [join $layers -]

# ---------------------------------------------------- clear old points ---

# The routed database keeps the access points of its own routing run, so
# they are cleared first, else a stale database would pass unchecked.
set patterns {}
foreach inst [$block getInsts] {
  set index [$inst getPinAccessIdx]
  if {[lsearch -exact $patterns $index] < 0} {
    lappend patterns $index
  }
}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    foreach mterm [$master getMTerms] {
      foreach mpin [$mterm getMPins] {
        foreach index $patterns {
          $mpin clearPinAccess $index
        }
      }
    }
  }
}

# Only connected pins are given access points by pin_access.
set signal_pins {}
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    if {[$iterm getSigType] in {POWER GROUND} || [$iterm getNet] eq "NULL"} {
      continue
    }
    $iterm clearPrefAccessPoints
    lappend signal_pins $iterm
  }
}
if {[llength $signal_pins] == 0} {
  pins_fail "[$block getName] has no connected signal instance pins"
}

# -------------------------------------------------------------- access ---

utl::teeStringBegin
set failed [catch {pin_access -verbose 1} message]
set log [utl::teeStringEnd]

# pin_access stops with DRT-0073 at the first pin it cannot reach, so the
# pins it names are listed and the rest of the block is left unchecked.
if {$failed} {
  set stopped [regexp -all -inline -line {No access point for (\S+)/(\S+) \((\S+)\)} $log]
  foreach {line inst pin master} $stopped {
    puts "$master/$inst $pin no access point"
  }
  set count [expr {[llength $stopped] / 4}]
  if {$count > 0} {
    puts [format "pins: %d instance pins, %d without access, pin_access stopped at the first" \
            [llength $signal_pins] $count]
  }
  pins_fail "pin_access: $message"
}

# The step's own count of standard cell pins without access is held to the
# terminal walk below, so that a pin it gave up on is not missed.
set counted [regexp -all -line {^#stdCellPinNoAp\s*=\s*(\d+)$} $log]
if {$counted != 1 || ![regexp -line {^#stdCellPinNoAp\s*=\s*(\d+)$} $log -> no_access]} {
  pins_fail "pin_access logged $counted counts of pins without access"
}
foreach line [split $log "\n"] {
  if {[regexp {^\[ERROR} $line]} {
    pins_fail "pin_access: $line"
  }
}

# ---------------------------------------------------------------- walk ---

set misses {}
foreach iterm $signal_pins {
  if {[llength [$iterm getPrefAccessPoints]] == 0} {
    set inst [$iterm getInst]
    lappend misses [format "%s/%s %s no access point" \
                      [[$inst getMaster] getName] [$inst getName] [[$iterm getMTerm] getName]]
  }
}

foreach miss $misses {
  puts $miss
}
puts [format "pins: %d instance pins, %d without access" [llength $signal_pins] [llength $misses]]

if {[llength $misses] > 0 || $no_access > 0} {
  pins_fail "[llength $misses] instance pins without access, pin_access counted $no_access cell pins without"
}
