# knit_dense block configuration, read by knit_regs/blocks/flow.tcl.  The netlist is
# synthesized from knit_dense.v (knit_regs/blocks/synth.py); knit_regs/blocks/dense.py sets
# ::knit(utilization) per run before sourcing this file.
set ::knit(design)       knit_dense
source [file join [file dirname [info script]] .. knit_cells.tcl]
# percent of the core that initialize_floorplan sizes for the synthesized cells alone;
# taps, row ends and repair_design's buffers come on top
if {![info exists ::knit(utilization)]} { set ::knit(utilization) 60 }
# global placement spreads the cells uniformly over the core (OpenROAD's -density uniform:
# the lowest target density it accepts, just above the cells with taps and row ends).  With
# the latches and the memory in the block, a target 0.1 above the total left the detailed
# router 13 violations after its 20 iterations at 70 % (uniform: none after 13)
if {![info exists ::knit(place_density)]} { set ::knit(place_density) uniform }
set ::knit(aspect_ratio) 1
# bottom top left right: whole rows (2.04 um) and sites (0.46 um), so that the core's
# lower left corner is not snapped inwards, which would raise the utilisation
set ::knit(core_margin)  {4.08 4.08 4.6 4.6}
# repair_design after global placement: buffers and sizing from the SDC's limits
set ::knit(repair_design) 1
# the detailed router's iterations, by count: a run that has not converged by then reports
# its violations (70 % converges in about 12, with the global router's layer adjustments of
# knit_cells.tcl; 80 % converged in 22 before issue 36's narrower cells, and now does not:
# docs/unmet.md, dense-utilisation; the router's own bound is 64)
set ::knit(drt_end_iter) 30
# well taps: every 14 um inside (TAP_PITCH, docs/template.md; LU.2/LU.3), the wider taps
# at the row ends (as knit_demo)
set ::knit(tap_distance) 14
set ::knit(endcap_left)  knit_tap_2
set ::knit(endcap_right) knit_tap_4
# met4 power straps
set ::knit(strap_pitch)  13.8
set ::knit(strap_offset) 6.9
