# run from the project's root: openroad -exit -threads 1 block/flow.tcl
# the BLOCK_* variables of make block choose the netlist, the rows and the tap pitch

source block/rows.tcl
source block/straps.tcl

proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

proc count_setting {name default} {
  set value [setting $name $default]
  if {![string is digit -strict $value] || $value < 1} {
    error "$name is $value; it must be a whole number of at least 1"
  }
  return [scan $value %d]
}

if {![info exists ::env(ODLET_POWER_STRAP)]} {
  error "ODLET_POWER_STRAP is not set; make block sets it from the rule table"
}
set strap $::env(ODLET_POWER_STRAP)
set netlist [setting BLOCK_NETLIST block/detector.v]
set top [setting BLOCK_TOP detector]
set out [setting BLOCK_OUT build/block]
set rows [count_setting BLOCK_ROWS 6]
set row_sites [count_setting BLOCK_ROW_SITES 80]
set tap_pitch [count_setting BLOCK_TAP_PITCH 32]
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
file mkdir $out

# libraries
read_lef $kit/lef/sg13g2_tech.lef
read_lef lef/odlet_site.lef
foreach lef [lsort [glob cells/*/*.lef]] {
  read_lef $lef
}
foreach lib [lsort [glob cells/*/*_typ.lib]] {
  read_liberty $lib
}
read_verilog $netlist
link_design $top

# floorplan, with a margin of ten sites and two rows for the pins
lassign [site_size] site row_height
set core_x [expr {10 * $site}]
set core_y [expr {2 * $row_height}]
set core_w [expr {$row_sites * $site}]
set core_h [expr {$rows * $row_height}]
initialize_floorplan -site odlet_site \
  -die_area [list 0 0 [expr {$core_w + 2 * $core_x}] [expr {$core_h + 2 * $core_y}]] \
  -core_area [list $core_x $core_y [expr {$core_x + $core_w}] [expr {$core_y + $core_h}]]

# tracks: Metal1 and Metal3 across at 0.42, Metal2 and Metal4 up at 0.48 from 0.24
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}

# taps at both row ends and every tap pitch, the same in every row
set columns [tap_columns $tap_pitch]
puts "odlet: [place_taps $columns] taps in columns at [join [lmap column $columns {ord::dbu_to_microns $column}] {, }] um"
check_tap_orientation

# signal pins on the die edge, outside the rows
place_pins -hor_layers Metal3 -ver_layers Metal4

# placement, then one-site fill in every gap
# gpl refuses a density under the cells' share of the free sites
global_placement -density 0.70 -skip_io
detailed_placement
check_placement -verbose
report_design_area
filler_placement odlet_fill_1
check_placement -verbose
check_rows_filled

# VDD and VSS by pdngen, one strap pair in every gap between tap columns that holds it
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VNW -pin_pattern {^VNW$} -power
add_global_connection -net VSUB -pin_pattern {^VSUB$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width 0.30 -followpins
set pair_spacing 1.12
set pairs [strap_pairs $columns [ord::microns_to_dbu [expr {2 * $strap + $pair_spacing}]] [site_width]]
# pdngen's offset is the centre of the first strap
foreach left $pairs {
  add_pdn_stripe -grid core -layer Metal4 -width $strap -spacing $pair_spacing -pitch [expr {2 * ($strap + $pair_spacing)}] \
    -offset [expr {[ord::dbu_to_microns $left] + $strap / 2}] -number_of_straps 1 -starts_with POWER
}
puts "odlet: VDD and VSS strap pairs at [join [lmap left $pairs {ord::dbu_to_microns $left}] {, }] um from the row start"
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# VSUB and VNW straps over the taps' pads, then every tap pad against every strap
draw_well_straps $columns
check_tap_straps
foreach net {VDD VSS VNW VSUB} {
  check_power_grid -net $net
}

# routing on Metal2 to Metal5
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -droute_end_iter 64 -or_seed 1 -verbose 1 -output_drc $out/route_drc.rpt

write_db $out/$top.odb
write_def $out/$top.def
write_verilog $out/$top.v
