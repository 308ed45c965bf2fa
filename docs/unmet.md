# Figures not yet met

The one list of figures that the project has set itself and not yet reached.
Each row: the figure, the goal, the value measured now, and the command that
measures it.  Remove a row when its figure is met (tests/test_cases_signoff.py
fails when a "generates clean" row has become clean).

| figure | goal | measured | command |
|---|---|---|---|
| knit_mux4_tg_1 generates clean | DRC 0 (Magic, KLayout), LVS match | RoutingError: no routing found for net Y23 in 40 placements (8 slot orders x 0..4 extra sites) | `knit-regs build --cases knit_mux4_tg_1` |
| knit_dlat_p_en_1 generates clean | DRC 0 (Magic, KLayout), LVS match | RoutingError: no routing found for net GB in 40 placements | `knit-regs build --cases knit_dlat_p_en_1` |
| knit_buf_1 width | <= 3 sites (sky130_fd_sc_hd__buf_1) | 4 sites (generator v1: 5) | `knit-regs build knit_buf_1` |
| write-enable latch bit area | <= 6 um^2 | 6.57 um^2 (knit_wlatch_bit_1, 7 sites) | `knit-regs build --cases knit_wlatch_bit_1` |
| place-and-route time, cells up to 24 transistors | < 30 s on one core | up to 399 s (knit_dlat_n_en_1, 18 T, 5 builds in parallel); knit_mux2_tg_1 30-40 s alone | `knit-regs build --cases` (result.json: seconds.place_route) |
| DECAP X1 / X2 | 1 and 2 sites | smallest decap 3 sites; an nfet-only MOS cap needs 0.93 um > 0.92 um (2 sites): diff/tap.3/2 + poly.7 + poly.1a + licon.11 + licon.1 + licon.5a + diff/tap.3/2 = 0.135 + 0.25 + 0.15 + 0.05 + 0.17 + 0.04 + 0.135; with a second gate (n gate to VPWR, p gate to VGND) two pads 0.48 apart | `knit-regs build knit_decap_4` (3 sites with `min_sites` lifted) |
| signal pins reachable on >= 2 met1 tracks | every signal pin | not measured for generator v2 (pins are the li1 stripes and pads) | - |
| width against sky130_fd_sc_hd at equal transistor and finger count | every cell <= hd | table not produced yet (knit_inv_2 3 sites = hd inv_2; knit_buf_1 4 sites vs hd 3) | `knit-regs bench` |
| library build time | < 3 min on 2 cores | not measured with generator v2 | `make` |
