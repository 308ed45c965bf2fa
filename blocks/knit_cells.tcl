# The knit library's physical cells in a block of blocks/, sourced by each design's
# config.tcl before its own settings: the site, the inner well tap, the fillers
# largest first (decap before plain fill) and the width of the met4 power straps.
set ::knit(site)        knit_site
set ::knit(tap_cell)    knit_tap_1
set ::knit(fill_cells)  {knit_decap_9 knit_decap_6 knit_decap_4 knit_decap_2 knit_fill_4 knit_fill_2 knit_fill_1}
set ::knit(strap_width) 1.6
# global routing: the pins and in-cell wires of our cells take much of met1 inside the rows,
# so the global router plans met1 at half its tracks and the upper layers at 80 % (the kit's
# hd platform leaves 20 % on every layer), with 100 rip-up rounds (its default is 50).
# knit_dense at 80 %: 42 detailed-route violations after 20 iterations without, 5 with
set ::knit(grt_adjustment) {met1 0.5 met2-met4 0.2}
set ::knit(grt_congestion_iterations) 100
