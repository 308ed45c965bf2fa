# Generator v2: widths and solver times

Measured with `knit-regs build -j 8` (Milestone-1 cells) and
`knit-regs build --cases -j 5` (test circuits) on the project machine; "P&R s" is
`seconds.place_route` of each cell's result.json: the CP-SAT order search,
placement and routing of every candidate until one routes, with up to five
cells building in parallel (so above one-core figures).  Every cell below is
DRC 0 in Magic drc(full) and in the kit's KLayout deck, placed between two tap
cells, LVS-matched by netgen, and in its abutment array.

## Milestone-1 cells: v1 against v2 (sites of 0.46 um)

| cell | v1 | v2 |
|---|---:|---:|
| knit_inv_1 | 3 | 3 |
| knit_inv_2 | 4 | 3 |
| knit_inv_4 | 6 | 5 |
| knit_buf_1 | 5 | 4 |
| knit_buf_2 | 6 | 4 |
| knit_buf_4 | 9 | 7 |
| knit_tie_1 | 4 | 3 |
| knit_tie_2 | 6 | 5 |
| knit_tie_4 | 11 | 9 |

## Test circuits (tests/cases, drive X1: nfet 0.42, pfet 0.42)

| cell | transistors | sites | area um^2 | P&R s |
|---|---:|---:|---:|---:|
| knit_rom_bit_1 | 1 | 3 | 2.82 | 0.1 |
| knit_rport_tg1_1 | 2 | 3 | 2.82 | 5.9 |
| knit_nand2_1 | 4 | 3 | 2.82 | 6.6 |
| knit_nor2_1 | 4 | 3 | 2.82 | 2.4 |
| knit_rport_tg2_1 | 4 | 5 | 4.69 | 9.5 |
| knit_rport_tinv1_1 | 4 | 4 | 3.75 | 5.1 |
| knit_nand3_1 | 6 | 4 | 3.75 | 13.6 |
| knit_and2_1 | 6 | 5 | 4.69 | 12.0 |
| knit_mux2_tg_1 | 6 | 7 | 6.57 | 86.4 |
| knit_tinv_en_1 | 6 | 6 | 5.63 | 25.3 |
| knit_wlatch_bit_1 | 8 | 7 | 6.57 | 35.4 |
| knit_rport_tinv2_1 | 8 | 7 | 6.57 | 9.0 |
| knit_cam_nor_1 | 10 | 9 | 8.45 | 42.7 |
| knit_dlat_p_1 | 12 | 10 | 9.38 | 75.1 |
| knit_dlat_n_1 | 12 | 10 | 9.38 | 76.9 |
| knit_dlat_n_en_1 | 18 | 16 | 15.02 | 398.9 |
| knit_dlat_p_en_1 | 16 | - | - | RoutingError |
| knit_mux4_tg_1 | 16 | - | - | RoutingError |

knit_dlat_p_1 is the function of sky130_fd_sc_hd__dlxtp_1 (15.01 um^2): gate
inverter, two clocked inverters, output inverter: 9.38 um^2.

The place-and-route time target (< 30 s on one core for up to 24 transistors)
is not met for the latches and the TG mux: most of the time goes into
placements that the router proves unroutable (0.2 to 10 s each) before a wider
one routes.
