# knit_regs block flow: OpenROAD placement and routing on knit rows.
# Inputs (Tcl variables set before sourcing, see knit_regs/blocks/flow.py):
#   ::knit(tech_lef) ::knit(site_lef) ::knit(cell_lef) ::knit(liberty) ::knit(tracks)
#   ::knit(verilog) ::knit(sdc) ::knit(config) ::knit(out)
# Writes into ::knit(out): <design>.def <design>.v (with power pins) <design>.odb drt.rpt flow_summary.txt
source $::knit(config)
set D $::knit(design)
set O $::knit(out)

read_lef $::knit(tech_lef)
read_lef $::knit(site_lef)
read_lef $::knit(cell_lef)
read_liberty $::knit(liberty)
read_verilog $::knit(verilog)
link_design $D
read_sdc $::knit(sdc)

initialize_floorplan -site knit_site -die_area $::knit(die_area) -core_area $::knit(core_area)
source $::knit(tracks)

# well taps: tap cells at both row ends (endcaps), then a checkerboard of taps inside
place_endcaps -left_edge $::knit(endcap_left) -right_edge $::knit(endcap_right)
place_tapcells -master $::knit(tap_cell) -distance $::knit(tap_distance)

# power: global connections, met1 follow-pins on the cell rails (0.37 um), met4 straps
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.37 -followpins
add_pdn_stripe -grid grid -layer met4 -width $::knit(strap_width) -pitch $::knit(strap_pitch) \
    -offset $::knit(strap_offset) -extend_to_boundary
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

place_pins -hor_layers met3 -ver_layers met2
global_placement -density $::knit(place_density)
detailed_placement
optimize_mirroring
check_placement -verbose
filler_placement $::knit(fill_cells)
global_connect                     ;# the fillers and decaps placed just now
check_placement -verbose

set_routing_layers -signal met1-met4
global_route
detailed_route -output_drc $O/drt.rpt -verbose 1
set nviol [detailed_route_num_drvs]

write_def $O/$D.def
write_verilog -include_pwr_gnd $O/$D.v
write_db $O/$D.odb
set f [open $O/flow_summary.txt w]
puts $f "DRT_VIOLATIONS $nviol"
puts $f "INSTANCES [llength [[ord::get_db_block] getInsts]]"
close $f
puts "KNIT_DRT_VIOLATIONS $nviol"
