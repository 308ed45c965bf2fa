# knit_regs block flow: OpenROAD placement and routing of a block on one library's rows.
# Inputs (Tcl variables set before sourcing, see knit_regs/blocks/flow.py):
#   ::knit(tech_lef) ::knit(lefs) ::knit(liberty) ::knit(tracks) ::knit(verilog) ::knit(sdc)
#   ::knit(config) ::knit(out)
# Optional: ::knit(repair_design) 1 buffers and sizes after global placement (default off);
#   ::knit(drt_end_iter) bounds the detailed router's iterations (default: its own);
#   ::knit(grt_adjustment) {layers fraction ...} capacity the global router leaves unused per
#   layer range, ::knit(grt_congestion_iterations) its rip-up rounds (defaults: none, its own);
#   ::knit(stop_after) floorplan: stop once the core is floorplanned (its area is in the log);
#   place: stop once the cells are placed and legal (KNIT_PLACED in the log), before routing.
# The design's config.tcl sets the floorplan (die/core area, or utilization and core margin),
# the site, taps, fillers, rails and straps (defaults below are the knit library's).
# Writes into ::knit(out): <design>.def <design>.v (with power pins) <design>_logic.v <design>.odb drt.rpt
# flow_summary.txt access_points.txt, and <design>.spef when ::knit(rcx_rules) is set.
foreach {k v} {threads 1 site knit_site rail_width 0.37 endcap_left "" endcap_right "" rcx_rules ""
               repair_design 0 drt_end_iter "" grt_adjustment "" grt_congestion_iterations ""
               stop_after ""} {
  if {![info exists ::knit($k)]} { set ::knit($k) $v }
}
source $::knit(config)
set D $::knit(design)
set O $::knit(out)

read_lef $::knit(tech_lef)
foreach l $::knit(lefs) { read_lef $l }
read_liberty $::knit(liberty)
read_verilog $::knit(verilog)
link_design $D
read_sdc $::knit(sdc)

if {[info exists ::knit(utilization)]} {
  initialize_floorplan -site $::knit(site) -utilization $::knit(utilization) \
      -aspect_ratio $::knit(aspect_ratio) -core_space $::knit(core_margin)
} else {
  initialize_floorplan -site $::knit(site) -die_area $::knit(die_area) -core_area $::knit(core_area)
}
source $::knit(tracks)
# the core as floorplanned, in the log whatever a later step does
set fp [ord::get_db_block]
puts "KNIT_CORE_UM2 [expr {[[$fp getCoreArea] dx] * [[$fp getCoreArea] dy] / double([$fp getDbUnitsPerMicron])**2}]"
if {$::knit(stop_after) eq "floorplan"} { return }

# well taps: tap cells at both row ends (endcaps) where the library has them, then a
# checkerboard of taps inside
if {$::knit(endcap_left) ne ""} {
  place_endcaps -left_edge $::knit(endcap_left) -right_edge $::knit(endcap_right)
}
place_tapcells -master $::knit(tap_cell) -distance $::knit(tap_distance)

# power: global connections, met1 follow-pins on the cell rails, met4 straps
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width $::knit(rail_width) -followpins
add_pdn_stripe -grid grid -layer met4 -width $::knit(strap_width) -pitch $::knit(strap_pitch) \
    -offset $::knit(strap_offset) -extend_to_boundary
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

place_pins -hor_layers met3 -ver_layers met2
global_placement -density $::knit(place_density)
if {$::knit(repair_design)} {
  # buffers and sizing against the SDC's fanout, transition and load limits, on wires
  # estimated from the global placement (the kit's met2 RC from the technology LEF);
  # detailed placement then legalises what it inserted
  set_wire_rc -signal -layer met2
  estimate_parasitics -placement
  repair_design
}
detailed_placement
optimize_mirroring
check_placement -verbose
filler_placement $::knit(fill_cells)
global_connect                     ;# the fillers and decaps placed just now
check_placement -verbose
if {$::knit(stop_after) eq "place"} { puts "KNIT_PLACED"; return }

set_routing_layers -signal met1-met4
set_thread_count $::knit(threads)     ;# the detailed router's result does not depend on it
foreach {layers f} $::knit(grt_adjustment) { set_global_routing_layer_adjustment $layers $f }
global_route {*}[expr {$::knit(grt_congestion_iterations) eq "" ? {} :
                       [list -congestion_iterations $::knit(grt_congestion_iterations)]}]
# ::knit(drt_end_iter): the detailed router's iterations by count (its own default when
# empty), so that a block which does not converge ends in a bounded, repeatable run
set drt_iter [expr {$::knit(drt_end_iter) eq "" ? {} : [list -droute_end_iter $::knit(drt_end_iter)]}]
detailed_route -output_drc $O/drt.rpt -verbose 1 {*}$drt_iter
set nviol [detailed_route_num_drvs]

# access points the detailed router found, per master pin
source [file join [file dirname [info script]] access_points.tcl]
knit_write_access_points $O/access_points.txt

write_def $O/$D.def
write_verilog -include_pwr_gnd $O/$D.v
# the logic alone (no taps, fillers, decaps), for simulation and timing
set physical [concat $::knit(fill_cells) $::knit(tap_cell) $::knit(endcap_left) $::knit(endcap_right)]
write_verilog -remove_cells [lsort -unique [lsearch -all -inline -not $physical {}]] $O/${D}_logic.v
write_db $O/$D.odb
if {$::knit(rcx_rules) ne ""} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::knit(rcx_rules)
  write_spef $O/$D.spef
}
set block [ord::get_db_block]
set core [$block getCoreArea]
set f [open $O/flow_summary.txt w]
puts $f "DRT_VIOLATIONS $nviol"
puts $f "INSTANCES [llength [$block getInsts]]"
puts $f "CORE_UM2 [expr {[$core dx] * [$core dy] / double([$block getDbUnitsPerMicron])**2}]"
close $f
puts "KNIT_DRT_VIOLATIONS $nviol"
