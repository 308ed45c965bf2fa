# Generator v2: widths, solver times, pin access

Written by `knit-regs bench -j 8` on a machine with 8 cores: the library (cells/) and the generator test circuits (tests/cases), each cell built, DRC-checked between two taps and LVS-matched.  P&R s is seconds.place_route of its result.json, with 8 cells building in parallel.  hd is the width of the sky130_fd_sc_hd cell of the same function and devices.  Pads: every signal pin has a met1 pad for the block router's via1; tracks: met1 track lines each signal pin can be reached on.

| cell | transistors | sites | hd sites | area um^2 | P&R s | pads | tracks per pin |
|---|---:|---:|---:|---:|---:|---|---|
| knit_inv_1 | 2 | 3 | 3 | 2.82 | 0.4 | yes | A:2 Y:5 |
| knit_inv_2 | 2 | 4 | 3 | 3.75 | 4.7 | yes | A:3 Y:5 |
| knit_inv_4 | 2 | 5 | 5 | 4.69 | 4.1 | yes | A:2 Y:7 |
| knit_tie_1 | 2 | 3 | - | 2.82 | 0.6 | yes | HI:5 LO:4 |
| knit_tie_2 | 2 | 5 | - | 4.69 | 5.6 | yes | HI:7 LO:6 |
| knit_tie_4 | 2 | 9 | - | 8.45 | 20.7 | yes | HI:11 LO:15 |
| knit_buf_1 | 4 | 5 | 3 | 4.69 | 9.9 | yes | A:2 X:5 |
| knit_buf_2 | 4 | 5 | 4 | 4.69 | 9.0 | yes | A:2 X:5 |
| knit_buf_4 | 4 | 7 | 6 | 6.57 | 8.6 | yes | A:2 X:7 |
| knit_rom_bit_1 | 1 | 3 | - | 2.82 | 0.3 | yes | BL:2 WL:2 |
| knit_rport_tg1_1 | 2 | 3 | - | 2.82 | 6.3 | no | Q:5 RBL:5 RE:1 REB:1 |
| knit_nand2_1 | 4 | 4 | 3 | 3.75 | 4.2 | yes | A:2 B:2 Y:8 |
| knit_nor2_1 | 4 | 4 | 3 | 3.75 | 7.0 | yes | A:4 B:2 Y:6 |
| knit_rport_tg2_1 | 4 | 5 | - | 4.69 | 13.2 | no | Q:5 RBL0:5 RBL1:6 RE0:1 RE0B:1 RE1:1 RE1B:1 |
| knit_rport_tinv1_1 | 4 | 5 | - | 4.69 | 7.8 | yes | Q:3 RBL:9 RE:3 REB:3 |
| knit_and2_1 | 6 | 6 | 5 | 5.63 | 11.0 | yes | A:2 B:2 X:5 |
| knit_mux2_tg_1 | 6 | 7 | - | 6.57 | 37.2 | no | A0:9 A1:9 S:1 Y:4 |
| knit_nand3_1 | 6 | 5 | 4 | 4.69 | 7.0 | yes | A:2 B:2 C:2 Y:8 |
| knit_tinv_en_1 | 6 | 6 | - | 5.63 | 23.4 | no | A:1 EN:4 Y:11 |
| knit_rport_tinv2_1 | 8 | 7 | - | 6.57 | 20.4 | no | Q:1 RBL0:5 RBL1:6 RE0:1 RE0B:1 RE1:1 RE1B:1 |
| knit_wlatch_bit_1 | 8 | 8 | - | 7.51 | 41.5 | no | D:9 Q:6 WE:1 WEB:1 |
| knit_cam_nor_1 | 10 | 9 | - | 8.45 | 63.2 | no | BL:1 BLB:1 ML:1 SL:1 SLB:1 WL:14 |
| knit_dlat_n_1 | 12 | 10 | 12 | 9.38 | 65.9 | no | CLK:9 D:1 Q:7 |
| knit_dlat_p_1 | 12 | 10 | 12 | 9.38 | 67.2 | no | CLK:6 D:1 Q:7 |
| knit_dlat_p_en_1 | 16 | - | - | - | - | - | RoutingError |
| knit_mux4_tg_1 | 16 | - | - | - | - | - | RoutingError |
| knit_dlat_n_en_1 | 18 | 16 | - | 15.01 | 210.0 | no | CLK:1 D:1 EN:1 Q:13 |
