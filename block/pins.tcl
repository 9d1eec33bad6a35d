# ------------------------------------------------------------------------------
# pins.tcl    Detailed router pin access of a placed block
# ------------------------------------------------------------------------------

proc pins_fail {message} {
  error "pins.tcl: $message"
}

# The routed database keeps the access points of its own routing run, so
# they are cleared before every pass, else a stale database would pass
# unchecked.
proc clear_access {block} {
  set patterns {}
  foreach inst [$block getInsts] {
    set index [$inst getPinAccessIdx]
    if {$index >= 0 && [lsearch -exact $patterns $index] < 0} {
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
  foreach inst [$block getInsts] {
    foreach iterm [$inst getITerms] {
      $iterm clearPrefAccessPoints
    }
  }
}

proc run_access {} {
  utl::teeStringBegin
  set failed [catch {pin_access -verbose 1} message]
  return [list $failed $message [utl::teeStringEnd]]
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

# ---------------------------------------------------------- signal pins ---

# Only connected pins are given access points by pin_access.
set signal_pins {}
set nets        [dict create]
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    if {[$iterm getSigType] in {POWER GROUND} || [$iterm getNet] eq "NULL"} {
      continue
    }
    lappend signal_pins $iterm
    dict set nets $iterm [$iterm getNet]
  }
}
if {[llength $signal_pins] == 0} {
  pins_fail "[$block getName] has no connected signal instance pins"
}

# ------------------------------------------------------------- classes ---

# pin_access works on one instance of each class of like instances (same
# master, orientation and track offsets) and names only that one when it
# stops. A pass with every signal pin disconnected numbers the classes, so
# a stop can be put down to every instance of its class. The pins are
# disconnected in memory only and the database is never written.
foreach iterm $signal_pins {
  $iterm disconnect
}
clear_access $block
lassign [run_access] failed message log
if {$failed} {
  pins_fail "pin_access without signal pins: $message"
}

set classes [dict create]
foreach inst [$block getInsts] {
  set name  [$inst getName]
  set index [$inst getPinAccessIdx]
  if {$index >= 0} {
    set class($name) [list [[$inst getMaster] getName] $index]
    dict lappend classes $class($name) $inst
  }
}
foreach iterm $signal_pins {
  set name [[$iterm getInst] getName]
  if {![info exists class($name)]} {
    pins_fail "pin_access gave $name no pattern"
  }
}

foreach iterm $signal_pins {
  set net [dict get $nets $iterm]
  $iterm connect $net
  if {[$iterm getNet] ne $net} {
    pins_fail "[[$iterm getInst] getName]/[[$iterm getMTerm] getName] was not connected again"
  }
}

# -------------------------------------------------------------- passes ---

# Every stop takes its pin out of the class and pin_access is run again.
# Each stop removes at least one pin, so the passes are bounded by the count.
set misses {}
set limit  [expr {[llength $signal_pins] + 1}]
set passes 0
while 1 {
  if {$passes == $limit} {
    pins_fail "pin_access still stopped after $limit passes"
  }
  incr passes
  clear_access $block
  lassign [run_access] failed message log
  if {!$failed} {
    break
  }
  if {$message ne "DRT-0073"} {
    pins_fail "pin_access: $message"
  }

  set stops [dict create]
  foreach line [split $log "\n"] {
    if {![regexp {^\[ERROR} $line]} {
      continue
    }
    if {![regexp {^\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)\.$} $line -> name pin master]} {
      pins_fail "pin_access: $line"
    }
    if {![info exists class($name)] || [lindex $class($name) 0] ne $master} {
      pins_fail "pin_access named $name/$pin ($master), not an instance of its classes"
    }
    dict set stops [list $class($name) $pin] $name
  }
  if {[dict size $stops] == 0} {
    pins_fail "pin_access stopped without naming a pin: $message"
  }

  dict for {stop name} $stops {
    lassign $stop key pin
    set removed 0
    foreach member [dict get $classes $key] {
      set iterm [$member findITerm $pin]
      if {$iterm eq "NULL"} {
        pins_fail "pin_access named pin $pin, which [$member getName] does not have"
      }
      if {[$iterm getNet] eq "NULL"} {
        continue
      }
      if {![dict exists $nets $iterm]} {
        pins_fail "pin_access named $name/$pin, which is not a signal pin"
      }
      $iterm disconnect
      lappend misses [list [lindex $key 0] $pin [$member getName]]
      incr removed
    }
    if {$removed == 0} {
      pins_fail "pin_access stopped at $name/$pin, and its class has no connected pin $pin"
    }
  }
}

# ----------------------------------------------------------- last pass ---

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

# The classes of the last pass must be those of the numbering pass.
set pairs  [dict create]
set before [dict create]
set after  [dict create]
foreach name [array names class] {
  set inst  [$block findInst $name]
  set again [list [[$inst getMaster] getName] [$inst getPinAccessIdx]]
  dict set pairs [list $class($name) $again] 1
  dict set before $class($name) 1
  dict set after  $again 1
}
if {[dict size $pairs] != [dict size $before] || [dict size $pairs] != [dict size $after]} {
  pins_fail "pin_access grouped the instances of its last pass unlike those of the numbering pass"
}

# ---------------------------------------------------------------- walk ---

foreach iterm $signal_pins {
  if {[$iterm getNet] ne "NULL" && [llength [$iterm getPrefAccessPoints]] == 0} {
    set inst [$iterm getInst]
    lappend misses [list [[$inst getMaster] getName] [[$iterm getMTerm] getName] [$inst getName]]
  }
}

foreach miss [lsort -dictionary $misses] {
  lassign $miss master pin name
  puts "$master $pin no access point at $name"
}
puts [format "pins: %d instance pins, %d without access" [llength $signal_pins] [llength $misses]]

if {[llength $misses] > 0 || $no_access > 0} {
  pins_fail [format "%d instance pins without access in %d passes, pin_access counted %d cell pins without" \
               [llength $misses] $passes $no_access]
}
