# knit130 power grid: met1 follow-pins on the cells' 0.37 um rails, met4 and
# met5 straps above, VDD/VSS pins on met5.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {@RAIL_WIDTH@} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {@M4_PITCH@} -offset {@M4_OFFSET@}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {@M5_PITCH@} -offset {@M5_OFFSET@}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
