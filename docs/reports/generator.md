# Generator v2: seconds per cell

Written by `knit-regs bench --generator` on 1 core(s): every cell generator v2 draws, one after another in one process (netlist, placement, routing; no checks), CP-SAT on one worker.  s: wall seconds of the generator; det s: CP-SAT deterministic seconds of every routing tried, the same on every machine; searches: the CP-SAT searches run (the routings that failed, the last search for short wires and any shortening included).

| cell | where | transistors | sites | s | det s | searches |
|---|---|---:|---:|---:|---:|---:|
| knit_inv_1 | library | 2 | 3 | 2.8 | 1.3 | 3 |
| knit_inv_2 | library | 2 | 3 | 4.1 | 2.4 | 3 |
| knit_inv_4 | library | 2 | 5 | 5.5 | 2.5 | 3 |
| knit_tie_1 | library | 2 | 3 | 4.0 | 2.2 | 3 |
| knit_tie_2 | library | 2 | 5 | 10.1 | 5.2 | 3 |
| knit_tie_4 | library | 2 | 9 | 14.9 | 7.2 | 3 |
| knit_buf_1 | library | 4 | 4 | 9.0 | 2.6 | 4 |
| knit_buf_2 | library | 4 | 5 | 12.8 | 2.5 | 4 |
| knit_buf_4 | library | 4 | 7 | 11.0 | 2.2 | 3 |
| knit_nand2_1 | library | 4 | 4 | 14.1 | 8.0 | 6 |
| knit_nand2_2 | library | 4 | 6 | 52.9 | 28.6 | 11 |
| knit_nor2_1 | library | 4 | 6 | 118.4 | 36.0 | 11 |
| knit_nor2_2 | library | 4 | 9 | 28.8 | 10.0 | 3 |
| knit_rdtg1_1 | library | 4 | 6 | 76.5 | 48.3 | 9 |
| knit_wldrv_1 | library | 4 | 4 | 5.3 | 2.6 | 4 |
| knit_wldrv_2 | library | 4 | 5 | 5.9 | 2.5 | 4 |
| knit_wldrv_4 | library | 4 | 7 | 6.1 | 2.2 | 3 |
| knit_wldrv_8 | library | 4 | 12 | 8.7 | 2.9 | 3 |
| knit_and2_1 | library | 6 | 5 | 19.5 | 5.5 | 5 |
| knit_and2_2 | library | 6 | 6 | 31.0 | 9.6 | 7 |
| knit_rdt1_1 | library | 6 | 6 | 92.9 | 45.4 | 12 |
| knit_webit_1 | library | 12 | 9 | 80.1 | 35.9 | 4 |
| knit_dlatn_1 | library | 14 | 11 | 88.3 | 33.5 | 4 |
| knit_dlatp_1 | library | 14 | 11 | 62.4 | 21.9 | 3 |
| knit_rom_bit_1 | test circuit | 1 | 3 | 5.3 | 1.5 | 3 |
| knit_rport_tg1_1 | test circuit | 2 | 3 | 5.2 | 1.4 | 7 |
| knit_nand2_1 | test circuit | 4 | 4 | 15.1 | 8.0 | 6 |
| knit_nor2_1 | test circuit | 4 | 3 | 9.5 | 3.7 | 4 |
| knit_rport_tg2_1 | test circuit | 4 | 5 | 10.3 | 2.3 | 9 |
| knit_rport_tinv1_1 | test circuit | 4 | 4 | 17.0 | 8.7 | 8 |
| knit_and2_1 | test circuit | 6 | 5 | 10.3 | 5.5 | 5 |
| knit_mux2_tg_1 | test circuit | 6 | 7 | 75.0 | 68.0 | 19 |
| knit_nand3_1 | test circuit | 6 | 5 | 52.6 | 23.1 | 7 |
| knit_tinv_en_1 | test circuit | 6 | 6 | 54.3 | 41.3 | 18 |
| knit_rport_tinv2_1 | test circuit | 8 | 7 | 25.5 | 16.5 | 7 |
| knit_wlatch_bit_1 | test circuit | 8 | 8 | 87.9 | 68.9 | 25 |
| knit_cam_nor_1 | test circuit | 10 | 9 | 27.1 | 7.2 | 5 |
| knit_dlat_n_1 | test circuit | 12 | 9 | 102.4 | 38.8 | 11 |
| knit_dlat_p_1 | test circuit | 12 | 9 | 138.4 | 40.6 | 11 |
| knit_dlat_p_en_1 | test circuit | 16 | RoutingError | 284.4 | 139.8 | - |
| knit_mux4_tg_1 | test circuit | 16 | RoutingError | 373.5 | 130.3 | - |
| knit_dlat_n_en_1 | test circuit | 18 | RoutingError | 400.1 | 122.9 | - |

Sum: 2458.9 s, 1049.5 det s.

The run: `taskset -c 1 knit-regs bench --generator` on the generator of c0b0f1c (issue 36), beside
other jobs on the machine's other seven cores (a library build and characterization, the same loop
on the code before issue 36 on core 0, tests and a block's routing): the wall seconds carry that
load, and ran 1.1 (knit_mux2_tg_1) to 5.1 (knit_buf_2) times the det seconds.  The det seconds are the figure to compare across
machines and runs.
