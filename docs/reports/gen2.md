# Generator v2: widths, solver times, pin access

Written by `knit-regs bench --gen2-only` from the last `knit-regs build` and `knit-regs build --cases`: the library (cells/) and the generator test circuits (tests/cases), each cell built, DRC-checked between two taps and LVS-matched.  P&R s is seconds.place_route of its result.json, the wall seconds of one process (CP-SAT on one worker) (as built: other cells and jobs shared the machine); det s is solver_work, the CP-SAT deterministic seconds of every placement the generator routed for the cell, the same on every machine.  hd is the width of the sky130_fd_sc_hd cell of the same function and devices.  Pads: every signal pin has a met1 pad for the block router's via1; tracks: met1 track lines each signal pin can be reached on.

| cell | transistors | sites | hd sites | area um^2 | P&R s | det s | pads | tracks per pin |
|---|---:|---:|---:|---:|---:|---:|---|---|
| knit_inv_1 | 2 | 3 | 3 | 2.82 | 5.1 | 1.3 | yes | A:3 Y:3 |
| knit_inv_2 | 2 | 3 | 3 | 2.82 | 8.3 | 2.4 | yes | A:2 Y:4 |
| knit_inv_4 | 2 | 5 | 5 | 4.69 | 8.1 | 2.5 | yes | A:2 Y:3 |
| knit_tie_1 | 2 | 3 | - | 2.82 | 13.6 | 2.2 | yes | HI:4 LO:4 |
| knit_tie_2 | 2 | 5 | - | 4.69 | 27.4 | 5.2 | yes | HI:6 LO:8 |
| knit_tie_4 | 2 | 9 | - | 8.45 | 43.5 | 7.2 | yes | HI:9 LO:6 |
| knit_buf_1 | 4 | 4 | 3 | 3.75 | 7.3 | 2.6 | yes | A:3 X:3 |
| knit_buf_2 | 4 | 5 | 4 | 4.69 | 9.7 | 2.5 | yes | A:3 X:4 |
| knit_buf_4 | 4 | 7 | 6 | 6.57 | 10.5 | 2.2 | yes | A:3 X:3 |
| knit_nand2_1 | 4 | 4 | 3 | 3.75 | 33.5 | 8.0 | yes | A:4 B:2 Y:6 |
| knit_nand2_2 | 4 | 6 | - | 5.63 | 121.3 | 28.6 | yes | A:4 B:4 Y:4 |
| knit_nor2_1 | 4 | 6 | 3 | 5.63 | 142.2 | 36.0 | yes | A:3 B:4 Y:5 |
| knit_nor2_2 | 4 | 9 | - | 8.45 | 53.2 | 10.0 | yes | A:4 B:2 Y:6 |
| knit_rdtg1_1 | 4 | 6 | - | 5.63 | 164.0 | 48.3 | yes | A:6 RBL:6 RWL:6 |
| knit_wldrv_1 | 4 | 4 | - | 3.75 | 13.0 | 2.6 | yes | A:3 X:3 |
| knit_wldrv_2 | 4 | 5 | - | 4.69 | 15.4 | 2.5 | yes | A:3 X:4 |
| knit_wldrv_4 | 4 | 7 | - | 6.57 | 13.4 | 2.2 | yes | A:3 X:3 |
| knit_wldrv_8 | 4 | 12 | - | 11.26 | 20.5 | 2.9 | yes | A:3 X:9 |
| knit_and2_1 | 6 | 5 | 5 | 4.69 | 21.4 | 5.5 | yes | A:2 B:3 X:3 |
| knit_and2_2 | 6 | 6 | - | 5.63 | 38.9 | 9.6 | yes | A:3 B:3 X:4 |
| knit_rdt1_1 | 6 | 6 | - | 5.63 | 183.6 | 45.4 | yes | A:2 RBL:5 RWL:5 |
| knit_webit_1 | 12 | 9 | - | 8.45 | 138.4 | 35.9 | yes | Q:6 WBL:3 WE:4 |
| knit_dlatn_1 | 14 | 11 | - | 10.32 | 155.1 | 33.5 | yes | D:2 GATE_N:4 Q:3 |
| knit_dlatp_1 | 14 | 11 | - | 10.32 | 137.9 | 21.9 | yes | D:2 GATE:5 Q:3 |
| knit_rom_bit_1 | 1 | 3 | - | 2.82 | 7.4 | 1.5 | yes | BL:2 WL:3 |
| knit_rport_tg1_1 | 2 | 3 | - | 2.82 | 7.5 | 1.4 | no | Q:3 RBL:3 RE:1 REB:1 |
| knit_nand2_1 | 4 | 4 | 3 | 3.75 | 21.0 | 8.0 | yes | A:4 B:2 Y:6 |
| knit_nor2_1 | 4 | 3 | 3 | 2.82 | 9.5 | 3.7 | yes | A:3 B:2 Y:4 |
| knit_rport_tg2_1 | 4 | 5 | - | 4.69 | 14.0 | 2.3 | no | Q:3 RBL0:2 RBL1:3 RE0:1 RE0B:1 RE1:1 RE1B:1 |
| knit_rport_tinv1_1 | 4 | 4 | - | 3.75 | 26.9 | 8.7 | no | Q:1 RBL:3 RE:1 REB:1 |
| knit_and2_1 | 6 | 5 | 5 | 4.69 | 21.7 | 5.5 | yes | A:2 B:3 X:3 |
| knit_mux2_tg_1 | 6 | 7 | - | 6.57 | 122.3 | 68.0 | no | A0:6 A1:3 S:1 Y:4 |
| knit_nand3_1 | 6 | 5 | 4 | 4.69 | 73.2 | 23.1 | yes | A:3 B:4 C:4 Y:6 |
| knit_tinv_en_1 | 6 | 6 | - | 5.63 | 61.9 | 41.3 | no | A:1 EN:3 Y:3 |
| knit_rport_tinv2_1 | 8 | 7 | - | 6.57 | 31.7 | 16.5 | no | Q:1 RBL0:2 RBL1:3 RE0:1 RE0B:1 RE1:1 RE1B:1 |
| knit_wlatch_bit_1 | 8 | 8 | - | 7.51 | 92.3 | 68.9 | no | D:3 Q:4 WE:1 WEB:1 |
| knit_cam_nor_1 | 10 | 9 | - | 8.45 | 34.4 | 7.2 | no | BL:1 BLB:1 ML:1 SL:1 SLB:1 WL:4 |
| knit_dlat_n_1 | 12 | 9 | 12 | 8.45 | 117.5 | 38.8 | no | CLK:5 D:1 Q:6 |
| knit_dlat_p_1 | 12 | 9 | 12 | 8.45 | 126.2 | 40.6 | no | CLK:2 D:1 Q:4 |
| knit_dlat_p_en_1 | 16 | - | - | - | - | - | - | RoutingError |
| knit_mux4_tg_1 | 16 | - | - | - | - | - | - | RoutingError |
| knit_dlat_n_en_1 | 18 | - | - | - | - | - | - | RoutingError |
