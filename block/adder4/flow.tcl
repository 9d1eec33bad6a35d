# ------------------------------------------------------------------------------
# flow.tcl    OpenROAD place and route of block adder4
# ------------------------------------------------------------------------------

proc env_value {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "flow.tcl: environment variable $name is not set"
  }
  return $::env($name)
}

proc need_file {path} {
  if {![file isfile $path]} {
    error "flow.tcl: missing file $path"
  }
  return $path
}

set design      [env_value DESIGN]
set output      [env_value OUTPUT_DIR]
set tech_lef    [need_file [env_value TECH_LEF]]
set cell_lefs   [env_value CELL_LEFS]
set netlist     [need_file [env_value VERILOG]]
set template    [need_file [env_value TEMPLATE_TCL]]
set threads     [env_value NUM_CORES]
set utilisation [env_value UTILISATION]   ;# logic cells over the core, taps and fill excluded
if {![string is double -strict $utilisation] || $utilisation <= 0 || $utilisation > 1} {
  error "flow.tcl: UTILISATION $utilisation is not a fraction of the core"
}

source $template

# TAP and antenna procedures shared with the tests
set procs [file join [file dirname [file normalize [info script]]] ..]
source [file join $procs taps.tcl]
source [file join $procs antenna.tcl]

# ----------------------------------------------------------- block choices ---

set min_rows      2
set core_margin   3.0      ;# die edge to core, rounded up to sites and tracks
set density_slack 0.05     ;# global placement density over the real utilisation
set signal_layers Metal2-Metal5
set m5_width      1.0
set m5_spacing    1.0
set m5_rows       4        ;# Metal5 strap pair pitch in rows

set_thread_count $threads

# -------------------------------------------------------------------- read ---

read_lef $tech_lef
foreach lef $cell_lefs {
  read_lef [need_file $lef]
}

if {[info exists ::env(LIBERTY)] && [file isfile $::env(LIBERTY)]} {
  read_liberty $::env(LIBERTY)
} else {
  puts "flow.tcl: no Liberty, placement runs without timing"
}

read_verilog $netlist
link_design $design

set db    [ord::get_db]
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]

proc um {value} {
  return [expr {double($value) / $::dbu}]
}

set tap_master [$db findMaster $tap_cell]
if {$tap_master eq "NULL"} {
  error "flow.tcl: no LEF macro $tap_cell"
}
set tap_width [um [$tap_master getWidth]]

# --------------------------------------------------------------- floorplan ---

set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set cell_area [expr {$cell_area + [um [$master getWidth]] * [um [$master getHeight]]}]
}

set pitch       [tap_column_pitch $tap_cell $fill_cells $tap_pitch_max]
set pitch_sites [expr {int(round($pitch / $site_width))}]
set tap_sites   [expr {int(round($tap_width / $site_width))}]

# logic cell widths in sites
set widths {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getName] ne $tap_cell} {
    lappend widths [expr {int(round([um [$master getWidth]] / $site_width))}]
  }
}

# The core is a whole number of TAP pitches plus a TAP wide, so that every
# gap holds the widest cell. Of the cores whose gaps can take every cell
# at or above the target utilisation, the largest is chosen.
set core_target [expr {$cell_area / $utilisation}]
set gap_sites   [expr {$pitch_sites - $tap_sites}]
set best {}
for {set columns 1} {$columns <= 1000} {incr columns} {
  set width [expr {($columns * $pitch_sites + $tap_sites) * $site_width}]
  set height_rows [expr {int(floor($core_target / ($width * $row_height) + 1e-9))}]
  if {$height_rows < $min_rows} {
    break
  }
  set area [expr {$width * $height_rows * $row_height}]
  if {($best eq "" || $area > [lindex $best 2]) && [cells_fit_gaps $widths [expr {$columns * $height_rows}] $gap_sites]} {
    set best [list $columns $height_rows $area]
  }
}
if {$best eq ""} {
  error [format "flow.tcl: no core of %d rows or more, whole TAP pitches wide, holds the %d cells at %.0f %% or more" \
           $min_rows [llength $widths] [expr {100 * $utilisation}]]
}
lassign $best columns rows
set sites       [expr {$columns * $pitch_sites + $tap_sites}]
set core_width  [expr {$sites * $site_width}]
set core_height [expr {$rows * $row_height}]

set tap_area      [expr {$rows * ($columns + 1) * $tap_width * $row_height}]
set core_area     [expr {$core_width * $core_height}]
set used          [expr {$cell_area / $core_area}]
set used_taps     [expr {($cell_area + $tap_area) / $core_area}]
set place_density [expr {min(1.0, ceil(100 * ($used_taps + $density_slack)) / 100.0)}]

# The core corner is put on whole sites and whole rows from the die origin,
# where initialize_floorplan would snap it anyway, so that cell pins fall
# on the pin tracks and rails on Metal1 tracks.
set margin_x    [expr {ceil($core_margin / $site_width - 1e-9) * $site_width}]
set margin_y    [expr {ceil($core_margin / $row_height - 1e-9) * $row_height}]

set core_box [list $margin_x $margin_y \
                   [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
set die_box  [list 0 0 [expr {2 * $margin_x + $core_width}] [expr {2 * $margin_y + $core_height}]]

proc microns {box} {
  return [lmap value $box {format %.3f $value}]
}

puts [format "flow.tcl: cell area %.2f um2, %d rows of %d sites, die %s" \
        $cell_area $rows $sites [microns $die_box]]
puts [format "flow.tcl: TAP column pitch %.2f um (%d sites), %d TAP columns" \
        $pitch $pitch_sites [expr {$columns + 1}]]
puts [format "flow.tcl: utilisation %.1f %%, with TAPs %.1f %%, placement density %.2f" \
        [expr {100 * $used}] [expr {100 * $used_taps}] $place_density]
initialize_floorplan -site $site_name -die_area [microns $die_box] -core_area [microns $core_box]

# ------------------------------------------------------------------ tracks ---

# Every layer gets the template grid in both directions, as the IHP
# platform's own track file swaps the Metal2 and Metal3 pitches.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $pin_offset -x_pitch $site_width \
                     -y_offset $m3_offset -y_pitch $track_pitch
}

# -------------------------------------------------------------- tap cells ---

place_taps $tap_cell $pitch

set tap_check [check_taps $tap_cell $tap_pitch_max]
set gap_check [check_tap_gaps $tap_cell $fill_cells]
set tap_faults [concat [dict get $tap_check faults] [dict get $gap_check faults]]
foreach fault $tap_faults {
  puts "flow.tcl: $fault"
}
if {[llength $tap_faults] > 0} {
  error "flow.tcl: [llength $tap_faults] tap faults, TAP at most every $tap_pitch_max um and gaps that hold every cell"
}
puts [format "flow.tcl: widest tap pitch %.2f um, narrowest gap %d sites" \
        [dict get $tap_check widest] [dict get $gap_check narrowest]]

# ------------------------------------------------------------ power grid ---

foreach supply $supplies {
  set kind [expr {$supply eq "VSS" ? "-ground" : "-power"}]
  add_global_connection -net $supply -pin_pattern "^${supply}\$" $kind
}
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal5

add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins

# Metal4 straps run over the endcap columns only, VDD on the left and VSS
# on the right, because their via stacks would crowd the Metal2 pins of
# logic cells anywhere else.
set strap_m4 [expr {$tap_width / 2.0}]
set strap_m4_offset [expr {($tap_width - $strap_m4) / 2.0}]
add_pdn_stripe -grid core -layer Metal4 -nets VDD -width $strap_m4 \
               -offset $strap_m4_offset -pitch $core_width -number_of_straps 1
add_pdn_stripe -grid core -layer Metal4 -nets VSS -width $strap_m4 \
               -offset [expr {$core_width - $tap_width + $strap_m4_offset}] \
               -pitch $core_width -number_of_straps 1

add_pdn_stripe -grid core -layer Metal5 -width $m5_width -spacing $m5_spacing \
               -pitch [expr {$m5_rows * $row_height}] -offset [expr {$row_height / 2.0}] \
               -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen

# --------------------------------------------------------------- IO pins ---

place_pins -hor_layers Metal3 -ver_layers Metal2

# ---------------------------------------------------------------- placing ---

global_placement -density $place_density
detailed_placement
check_placement -verbose

filler_placement $fill_cells
check_placement -verbose

# ---------------------------------------------------------------- routing ---

set_routing_layers -signal $signal_layers
global_route

detailed_route -output_drc $output/route_drc.rpt -verbose 1
set violations [detailed_route_num_drvs]
set antenna [antenna_counts $output/antenna.rpt]

# ----------------------------------------------------------------- output ---

write_db      $output/$design.odb
write_def     $output/$design.def
write_verilog $output/${design}_final.v

set counts [dict create]
foreach inst [$block getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
dict for {master count} $counts {
  puts [format "flow.tcl: %-12s %d" $master $count]
}
puts "flow.tcl: router violations $violations"

if {$violations > 0} {
  error "flow.tcl: detailed_route left $violations violations, see $output/route_drc.rpt"
}
antenna_verdict $antenna
