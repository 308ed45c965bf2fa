# rf8x8_1w2r from sky130_fd_sc_hd cells (the comparison block), read by knit_regs/blocks/flow.tcl.
set ::knit(design)       rf8x8_1w2r
set ::knit(site)         unithd
set ::knit(rail_width)   0.48
set ::knit(utilization)  80
set ::knit(aspect_ratio) 1
set ::knit(core_margin)  4.6
set ::knit(tap_cell)     sky130_fd_sc_hd__tapvpwrvgnd_1
set ::knit(tap_distance) 14
set ::knit(fill_cells)   {sky130_fd_sc_hd__decap_8 sky130_fd_sc_hd__decap_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
set ::knit(strap_width)  1.6
set ::knit(strap_pitch)  27.14
set ::knit(strap_offset) 13.57
set ::knit(place_density) 0.7
