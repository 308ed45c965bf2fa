# Pin access of the library cells (OpenROAD)

Written by `knit-regs pin-access --report` from `lib/knit_regs.lef` (knit_regs/blocks/pin_access.py, pin_access.tcl).

Every cell with a signal pin is placed in one OpenROAD floorplan on our site (`lib/knit_site.lef`) and tracks (`lib/knit_tracks.tcl`) under the kit's technology LEF (`sky130_fd_sc_hd__nom.tlef`), in R0, MX, MY and R180, at every x offset from 0 to 16 sites: the period of the cell's left edge against the x tracks of met1 and met2, the via-access layers, from the tracks file. Instances stand an empty site and an empty row apart. Then `set_routing_layers -signal met1-met4`, `set_thread_count 1`, `pin_access`; the points are read from the block's access points and counted per signal pin and case as distinct (x, y, layer) in the cell's own frame.

The cases: a master per (cell, orientation) with an instance per offset; OpenROAD made as many unique instances as masters (125), so it tells no offsets apart and a master's points are those of each of its offsets (a master per case gives the same points: tests/test_pin_access.py compares the two on two cells). Control: each cell's plain master, placed once, against its renamed copy in the same case: the same count for every pin. One run: 1725 instances, 125 masters, 32 s of OpenROAD on one thread.

A pin with fewer than 2 access points in some case fails the check (tests/test_pin_access.py); the goal is 3, the number OpenROAD looks for before it settles for fewer. Fewest in **bold**: below the goal. Distinct x (fewest): the fewest distinct x positions of a pin's points in any case (1: every point at one x). Worst case: the cases with the fewest points (orientation, +offset in sites).

| cell | pin | fewest | most | distinct x (fewest) | worst case |
|---|---|---:|---:|---:|---|
| knit_and2_1 | A | 3 | 3 | 1 | every case |
| knit_and2_1 | B | 3 | 3 | 1 | every case |
| knit_and2_1 | X | 4 | 4 | 1 | every case |
| knit_and2_2 | A | 3 | 3 | 1 | every case |
| knit_and2_2 | B | 5 | 5 | 1 | every case |
| knit_and2_2 | X | 3 | 3 | 2 | every case |
| knit_buf_1 | A | 5 | 5 | 2 | every case |
| knit_buf_1 | X | 3 | 3 | 1 | every case |
| knit_buf_2 | A | 3 | 3 | 1 | every case |
| knit_buf_2 | X | 5 | 5 | 3 | every case |
| knit_buf_4 | A | 4 | 4 | 3 | every case |
| knit_buf_4 | X | 3 | 3 | 2 | every case |
| knit_diode_2 | DIODE | 6 | 6 | 3 | every case |
| knit_dlatn_1 | D | 3 | 3 | 1 | every case |
| knit_dlatn_1 | GATE_N | 6 | 6 | 4 | every case |
| knit_dlatn_1 | Q | 5 | 5 | 2 | every case |
| knit_dlatp_1 | D | 4 | 4 | 2 | every case |
| knit_dlatp_1 | GATE | 4 | 4 | 3 | every case |
| knit_dlatp_1 | Q | 4 | 4 | 1 | every case |
| knit_inv_1 | A | 4 | 4 | 3 | every case |
| knit_inv_1 | Y | 7 | 7 | 2 | every case |
| knit_inv_2 | A | 3 | 3 | 1 | every case |
| knit_inv_2 | Y | 3 | 3 | 1 | every case |
| knit_inv_4 | A | 4 | 4 | 3 | every case |
| knit_inv_4 | Y | 7 | 7 | 3 | every case |
| knit_nand2_1 | A | 3 | 3 | 2 | every case |
| knit_nand2_1 | B | 4 | 4 | 3 | every case |
| knit_nand2_1 | Y | 5 | 5 | 3 | every case |
| knit_nand2_2 | A | 5 | 5 | 3 | every case |
| knit_nand2_2 | B | 4 | 4 | 2 | every case |
| knit_nand2_2 | Y | 3 | 3 | 2 | every case |
| knit_nor2_1 | A | 3 | 3 | 3 | every case |
| knit_nor2_1 | B | 3 | 3 | 3 | every case |
| knit_nor2_1 | Y | 3 | 3 | 3 | every case |
| knit_nor2_2 | A | 4 | 4 | 3 | every case |
| knit_nor2_2 | B | 3 | 3 | 1 | every case |
| knit_nor2_2 | Y | 5 | 5 | 4 | every case |
| knit_rdt1_1 | A | 5 | 5 | 3 | every case |
| knit_rdt1_1 | RBL | 5 | 5 | 3 | every case |
| knit_rdt1_1 | RWL | 5 | 5 | 4 | every case |
| knit_rdtg1_1 | A | 3 | 3 | 3 | every case |
| knit_rdtg1_1 | RBL | 14 | 14 | 6 | every case |
| knit_rdtg1_1 | RWL | 4 | 4 | 2 | every case |
| knit_tie_1 | HI | 6 | 6 | 2 | every case |
| knit_tie_1 | LO | 3 | 3 | 1 | every case |
| knit_tie_2 | HI | 3 | 3 | 2 | every case |
| knit_tie_2 | LO | 3 | 3 | 3 | every case |
| knit_tie_4 | HI | 4 | 4 | 4 | every case |
| knit_tie_4 | LO | 8 | 8 | 7 | every case |
| knit_webit_1 | Q | 5 | 5 | 3 | every case |
| knit_webit_1 | WBL | 9 | 9 | 6 | every case |
| knit_webit_1 | WE | 3 | 3 | 2 | every case |
| knit_wldrv_1 | A | 5 | 5 | 2 | every case |
| knit_wldrv_1 | X | 3 | 3 | 1 | every case |
| knit_wldrv_2 | A | 3 | 3 | 1 | every case |
| knit_wldrv_2 | X | 5 | 5 | 3 | every case |
| knit_wldrv_4 | A | 4 | 4 | 3 | every case |
| knit_wldrv_4 | X | 3 | 3 | 2 | every case |
| knit_wldrv_8 | A | 4 | 4 | 3 | every case |
| knit_wldrv_8 | X | 16 | 16 | 7 | every case |

Below the goal of 3: none.
Every point at one x in some case: knit_and2_1/A, knit_and2_1/B, knit_and2_1/X, knit_and2_2/A, knit_and2_2/B, knit_buf_1/X, knit_buf_2/A, knit_dlatn_1/D, knit_dlatp_1/Q, knit_inv_2/A, knit_inv_2/Y, knit_nor2_2/B, knit_tie_1/LO, knit_wldrv_1/X, knit_wldrv_2/A.
