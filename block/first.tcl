proc env_or {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set lef_dir [env_or LEF_DIR build/lef]
set out [env_or BLOCK_DIR build/block]
set script_dir [file dirname [file normalize [info script]]]
file mkdir $out
set_thread_count [env_or THREADS 1]

# libraries
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_lef $lef_dir/gentle_site.lef
foreach cell {gentle_inv_1 gentle_buf_2 gentle_c2_1 gentle_dice_1 gentle_tap gentle_fill_1} {
  read_lef $lef_dir/$cell.lef
}

# timing of the kit's and the library's cells at tt
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty [env_or LIB_DIR views/lib]/gentle_tt.lib

read_verilog $script_dir/first.v
link_design first
create_clock -name clk -period 5.0 [get_ports clk]

# floorplan
# rows snap to whole row heights above the die origin, and the core x must be on the site grid
set margin_x [expr {21 * 0.48}]
set margin_y [expr {3 * 3.78}]
set core_width [expr {92 * 0.48}]
set core_height [expr {12 * 3.78}]
initialize_floorplan -site gentle_site -additional_sites CoreSite \
  -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

# tracks
# vertical layers sit on the gentle pin column (0.24 + 0.48 k from the core edge)
set y_offset [expr {round(100 * $margin_y) % 42 / 100.0}]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset $y_offset -y_pitch 0.42
}
make_tracks TopMetal1
make_tracks TopMetal2

place_pins -hor_layers Metal3 -ver_layers Metal2

# taps
# the distance is half the 72-site tap pitch, because tapcell staggers alternate rows by it
tapcell -tapcell_master gentle_tap -endcap_master gentle_tap -distance 17.28

# power grid
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid grid -layers {TopMetal1 TopMetal2} -widths 2.0 -spacings 2.0 -core_offsets 2.0
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -pitch 7.56 -offset 0 -followpins \
  -extend_to_core_ring
add_pdn_stripe -grid grid -layer TopMetal1 -width 2.2 -pitch 20.16 -offset 5.04 -extend_to_core_ring
add_pdn_stripe -grid grid -layer TopMetal2 -width 2.2 -pitch 20.16 -offset 5.04 -extend_to_core_ring
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
add_pdn_connect -grid grid -layers {TopMetal1 TopMetal2}
pdngen

# placement
global_placement -density 0.6
detailed_placement
# check_placement stops the script on a violation
check_placement -verbose -report_file_name $out/check_placement.rpt
puts "check_placement: no violation"
report_design_area

# routing
set_routing_layers -signal Metal2-Metal5
set_global_routing_layer_adjustment Metal2-Metal5 0.05
global_route -verbose -congestion_report_file $out/congestion.rpt
detailed_route -or_seed 42 -output_drc $out/drt.rpt
check_antennas -report_file $out/antenna.rpt
if {![design_is_routed -verbose]} {
  error "first: nets are left unrouted"
}
# detailed routing writes its markers only where some are left
if {[file size $out/drt.rpt] > 0} {
  error "first: detailed routing left violations, see $out/drt.rpt"
}

# fill
# the rows of both sites overlap, so gentle_fill_1 closes the gaps beside kit cells as well
filler_placement gentle_fill_1
check_placement -verbose -report_file_name $out/check_placement_filled.rpt
puts "check_placement after fill: no violation"
report_cell_usage -verbose

# reported for the record; the block's timing is not signed off
report_worst_slack -max
report_worst_slack -min

write_db $out/first.odb
write_def $out/first.def
