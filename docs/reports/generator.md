# Generator v2: seconds per cell

Written by `knit-regs bench --generator` on 1 core(s): every cell generator v2 draws, one after another in one process (netlist, placement, routing; no checks).  s: wall seconds of the generator; det s: CP-SAT deterministic seconds of every routing tried (CP-SAT runs only to complete what the maze router left, on one worker), the same on every machine; routings: the placements routed; found by: maze (the maze router alone) or the CP-SAT status of the completion that finished the routing kept; met1: the share of the met1 between the rails that the cell's own met1 covers (pins, pads and wires), which a block router cannot use.

| cell | where | transistors | sites | s | det s | routings | found by | met1 |
|---|---|---:|---:|---:|---:|---:|---|---:|
| knit_inv_1 | library | 2 | 3 | 0.2 | 0.0 | 1 | maze | 14 % |
| knit_inv_2 | library | 2 | 3 | 0.4 | 0.0 | 1 | maze | 14 % |
| knit_inv_4 | library | 2 | 5 | 0.7 | 0.0 | 1 | maze | 16 % |
| knit_tie_1 | library | 2 | 3 | 0.6 | 0.0 | 1 | maze | 24 % |
| knit_tie_2 | library | 2 | 5 | 0.6 | 0.0 | 1 | maze | 13 % |
| knit_tie_4 | library | 2 | 9 | 1.0 | 0.0 | 1 | maze | 9 % |
| knit_buf_1 | library | 4 | 4 | 5.3 | 0.3 | 8 | maze | 26 % |
| knit_buf_2 | library | 4 | 5 | 4.6 | 0.3 | 5 | maze | 19 % |
| knit_buf_4 | library | 4 | 7 | 3.9 | 0.0 | 1 | maze | 19 % |
| knit_nand2_1 | library | 4 | 4 | 6.3 | 1.9 | 8 | maze | 22 % |
| knit_nand2_2 | library | 4 | 6 | 14.7 | 4.4 | 12 | maze | 29 % |
| knit_nor2_1 | library | 4 | 6 | 25.9 | 7.4 | 12 | maze | 27 % |
| knit_nor2_2 | library | 4 | 9 | 2.1 | 0.0 | 1 | maze | 23 % |
| knit_rdtg1_1 | library | 4 | 6 | 46.6 | 16.2 | 17 | OPTIMAL | 32 % |
| knit_wldrv_1 | library | 4 | 4 | 3.0 | 0.3 | 8 | maze | 26 % |
| knit_wldrv_2 | library | 4 | 5 | 2.6 | 0.3 | 5 | maze | 19 % |
| knit_wldrv_4 | library | 4 | 7 | 2.2 | 0.0 | 1 | maze | 19 % |
| knit_wldrv_8 | library | 4 | 12 | 4.4 | 0.0 | 1 | maze | 9 % |
| knit_and2_1 | library | 6 | 5 | 5.1 | 0.2 | 7 | OPTIMAL | 33 % |
| knit_and2_2 | library | 6 | 6 | 19.2 | 3.8 | 15 | OPTIMAL | 31 % |
| knit_rdt1_1 | library | 6 | 6 | 17.1 | 7.0 | 12 | maze | 29 % |
| knit_webit_1 | library | 12 | 9 | 38.9 | 6.8 | 10 | OPTIMAL | 31 % |
| knit_dlatn_1 | library | 14 | 11 | 78.9 | 10.6 | 11 | OPTIMAL | 33 % |
| knit_dlatp_1 | library | 14 | 11 | 41.6 | 5.8 | 10 | OPTIMAL | 32 % |
| knit_nand3_1 | staged | 6 | 10 | 119.8 | 20.0 | 30 | maze | 28 % |
| knit_nand3_2 | staged | 6 | 11 | 59.5 | 13.5 | 24 | OPTIMAL | 35 % |
| knit_rdtg2_1 | staged | 8 | RoutingError | 173.0 | 20.3 | - | - | - |
| knit_rdt2_1 | staged | 12 | RoutingError | 216.8 | 20.0 | - | - | - |
| knit_dlatpe_1 | staged | 18 | 18 | 337.6 | 62.3 | 59 | OPTIMAL | 33 % |
| knit_dlatne_1 | staged | 20 | RoutingError | 248.8 | 33.3 | - | - | - |
| knit_mux4_1 | staged | 20 | RoutingError | 335.9 | 38.0 | - | - | - |
| knit_rom_bit_1 | test circuit | 1 | 3 | 0.1 | 0.0 | 1 | maze | 13 % |
| knit_rport_tg1_1 | test circuit | 2 | 3 | 1.6 | 0.0 | 5 | maze | 23 % |
| knit_nand2_1 | test circuit | 4 | 4 | 6.7 | 1.9 | 8 | maze | 22 % |
| knit_nor2_1 | test circuit | 4 | 3 | 1.1 | 0.1 | 2 | OPTIMAL | 27 % |
| knit_rport_tg2_1 | test circuit | 4 | 5 | 2.9 | 0.0 | 7 | maze | 20 % |
| knit_rport_tinv1_1 | test circuit | 4 | 4 | 2.2 | 0.0 | 6 | maze | 13 % |
| knit_and2_1 | test circuit | 6 | 5 | 3.3 | 0.2 | 7 | OPTIMAL | 33 % |
| knit_mux2_tg_1 | test circuit | 6 | 7 | 30.3 | 10.7 | 22 | OPTIMAL | 23 % |
| knit_nand3_1 | test circuit | 6 | 5 | 8.8 | 2.3 | 9 | maze | 24 % |
| knit_tinv_en_1 | test circuit | 6 | 6 | 9.7 | 1.9 | 15 | maze | 23 % |
| knit_rport_tinv2_1 | test circuit | 8 | 7 | 6.0 | 0.0 | 5 | maze | 10 % |
| knit_wlatch_bit_1 | test circuit | 8 | 8 | 21.0 | 5.9 | 30 | OPTIMAL | 26 % |
| knit_cam_nor_1 | test circuit | 10 | 9 | 19.6 | 2.0 | 9 | OPTIMAL | 29 % |
| knit_dlat_n_1 | test circuit | 12 | 10 | 36.9 | 10.9 | 13 | maze | 24 % |
| knit_dlat_p_1 | test circuit | 12 | 9 | 16.7 | 1.4 | 11 | OPTIMAL | 31 % |
| knit_dlat_p_en_1 | test circuit | 16 | 15 | 252.3 | 46.8 | 63 | OPTIMAL | 31 % |
| knit_mux4_tg_1 | test circuit | 16 | RoutingError | 208.7 | 28.3 | - | - | - |
| knit_dlat_n_en_1 | test circuit | 18 | 14 | 103.1 | 21.5 | 37 | OPTIMAL | 34 % |

Sum: 2548.4 s, 406.5 det s; the library alone: 326.1 s, 65.4 det s.
The run: `taskset -c 7 knit-regs bench --generator` on the generator of 95f8af3 (issue 37), beside
other jobs on the machine's other seven cores (the library's `make` on cores 0-6, then the test
circuits' and staged schematics' builds, then a fresh clone's `make` on cores 0 and 1): the wall
seconds carry that load.  Most of each cell's seconds go to placements that do not route: the maze
router's rounds on each (the narrow widths below the one that routes), and the search of the whole
cell by CP-SAT one width below it (`cpsat.exact`, which takes the det seconds).

Before issue 37 (c0b0f1c's run of this command, on another core of the same machine): the library
765.1 s and 321.0 det s, every cell 2458.9 s and 1049.5 det s; the three 16-18 transistor test
circuits ended in RoutingError, and the staged schematics were not in the run.
