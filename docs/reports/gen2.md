# Generator v2: widths, solver times, pin access

Written by `knit-regs bench -j 8` on a machine with 8 cores: the library (cells/) and the generator test circuits (tests/cases), each cell built, DRC-checked between two taps and LVS-matched.  P&R s is seconds.place_route of its result.json, with 8 cells building in parallel.  hd is the width of the sky130_fd_sc_hd cell of the same function and devices.  Pads: every signal pin has a met1 pad for the block router's via1; tracks: met1 track lines each signal pin can be reached on.

| cell | transistors | sites | hd sites | area um^2 | P&R s | pads | tracks per pin |
|---|---:|---:|---:|---:|---:|---|---|
| knit_inv_1 | 2 | 3 | 3 | 2.82 | 5.9 | yes | A:3 Y:3 |
| knit_inv_2 | 2 | 3 | 3 | 2.82 | 7.1 | yes | A:2 Y:4 |
| knit_inv_4 | 2 | 5 | 5 | 4.69 | 8.6 | yes | A:2 Y:3 |
| knit_tie_1 | 2 | 3 | - | 2.82 | 30.7 | yes | HI:4 LO:4 |
| knit_tie_2 | 2 | 5 | - | 4.69 | 77.1 | yes | HI:6 LO:8 |
| knit_tie_4 | 2 | 9 | - | 8.45 | 47.6 | yes | HI:9 LO:6 |
| knit_buf_1 | 4 | 4 | 3 | 3.75 | 12.9 | yes | A:3 X:3 |
| knit_buf_2 | 4 | 5 | 4 | 4.69 | 12.3 | yes | A:3 X:4 |
| knit_buf_4 | 4 | 7 | 6 | 6.57 | 12.7 | yes | A:3 X:3 |
| knit_nand2_1 | 4 | 4 | 3 | 3.75 | 29.1 | yes | A:4 B:2 Y:6 |
| knit_nand2_2 | 4 | 7 | - | 6.57 | 669.6 | yes | A:2 B:5 Y:5 |
| knit_nor2_1 | 4 | 6 | 3 | 5.63 | 343.1 | yes | A:3 B:2 Y:4 |
| knit_nor2_2 | 4 | 9 | - | 8.45 | 31.8 | yes | A:4 B:2 Y:6 |
| knit_rdtg1_1 | 4 | 7 | - | 6.57 | 770.1 | yes | A:5 RBL:4 RWL:5 |
| knit_wldrv_1 | 4 | 4 | - | 3.75 | 41.7 | yes | A:3 X:3 |
| knit_wldrv_2 | 4 | 5 | - | 4.69 | 83.1 | yes | A:3 X:4 |
| knit_wldrv_4 | 4 | 7 | - | 6.57 | 64.1 | yes | A:3 X:3 |
| knit_wldrv_8 | 4 | 12 | - | 11.26 | 19.4 | yes | A:3 X:9 |
| knit_and2_1 | 6 | 5 | 5 | 4.69 | 22.1 | yes | A:2 B:3 X:3 |
| knit_and2_2 | 6 | 6 | - | 5.63 | 56.9 | yes | A:3 B:3 X:4 |
| knit_rdt1_1 | 6 | 6 | - | 5.63 | 353.3 | yes | A:3 RBL:4 RWL:7 |
| knit_webit_1 | 12 | 10 | - | 9.38 | 643.4 | yes | Q:6 WBL:4 WE:5 |
| knit_dlatn_1 | 14 | 11 | - | 10.32 | 365.8 | yes | D:2 GATE_N:5 Q:3 |
| knit_dlatp_1 | 14 | 11 | - | 10.32 | 113.8 | yes | D:2 GATE:5 Q:3 |
| knit_rom_bit_1 | 1 | 3 | - | 2.82 | 4.5 | yes | BL:2 WL:3 |
| knit_rport_tg1_1 | 2 | 3 | - | 2.82 | 62.4 | no | Q:3 RBL:3 RE:1 REB:1 |
| knit_nand2_1 | 4 | 4 | 3 | 3.75 | 17.6 | yes | A:4 B:2 Y:6 |
| knit_nor2_1 | 4 | 3 | 3 | 2.82 | 4.5 | yes | A:3 B:2 Y:4 |
| knit_rport_tg2_1 | 4 | 5 | - | 4.69 | 126.9 | no | Q:3 RBL0:2 RBL1:3 RE0:1 RE0B:1 RE1:1 RE1B:1 |
| knit_rport_tinv1_1 | 4 | 5 | - | 4.69 | 102.2 | yes | Q:3 RBL:6 RE:3 REB:4 |
| knit_and2_1 | 6 | 5 | 5 | 4.69 | 12.7 | yes | A:2 B:3 X:3 |
| knit_mux2_tg_1 | 6 | 7 | - | 6.57 | 141.7 | no | A0:6 A1:3 S:1 Y:4 |
| knit_nand3_1 | 6 | 5 | 4 | 4.69 | 47.9 | yes | A:2 B:3 C:2 Y:6 |
| knit_tinv_en_1 | 6 | 6 | - | 5.63 | 134.8 | no | A:1 EN:3 Y:3 |
| knit_rport_tinv2_1 | 8 | 7 | - | 6.57 | 167.7 | no | Q:1 RBL0:2 RBL1:3 RE0:1 RE0B:1 RE1:1 RE1B:1 |
| knit_wlatch_bit_1 | 8 | 8 | - | 7.51 | 202.9 | no | D:3 Q:4 WE:1 WEB:1 |
| knit_cam_nor_1 | 10 | 9 | - | 8.45 | 182.6 | no | BL:1 BLB:1 ML:1 SL:1 SLB:1 WL:4 |
| knit_dlat_n_1 | 12 | 9 | 12 | 8.45 | 199.4 | no | CLK:5 D:1 Q:6 |
| knit_dlat_p_1 | 12 | 9 | 12 | 8.45 | 199.9 | no | CLK:2 D:1 Q:4 |
| knit_dlat_p_en_1 | 16 | - | - | - | - | - | RoutingError |
| knit_mux4_tg_1 | 16 | - | - | - | - | - | RoutingError |
| knit_dlat_n_en_1 | 18 | - | - | - | - | - | RoutingError |
