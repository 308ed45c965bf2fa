# Build and check times

`knit-regs bench -j 2` on a machine with 8 cores, 2 worker processes.
Per cell: generate = xschem netlist + placement + routing; magic = paint, save, extract, GDS (one Magic session); lvs = netgen; in_place = Magic full DRC and the KLayout deck on the cell between two tap cells. Seconds, wall clock per step.

| cell | generate | magic | lvs | in_place | total | result |
|---|---:|---:|---:|---:|---:|---|
| knit_buf_1 | 0.07 | 1.33 | 0.03 | 5.79 | 7.22 | clean |
| knit_buf_2 | 0.07 | 1.23 | 0.03 | 5.13 | 6.46 | clean |
| knit_buf_4 | 0.08 | 1.32 | 0.02 | 4.81 | 6.23 | clean |
| knit_decap_4 | 0.07 | 1.28 | 0.02 | 4.92 | 6.29 | clean |
| knit_decap_6 | 0.07 | 1.18 | 0.02 | 4.84 | 6.11 | clean |
| knit_decap_9 | 0.07 | 1.24 | 0.03 | 5.40 | 6.74 | clean |
| knit_fill_1 | 0.07 | 1.16 | 0.00 | 5.17 | 6.40 | clean |
| knit_fill_2 | 0.07 | 1.26 | 0.00 | 5.27 | 6.60 | clean |
| knit_fill_4 | 0.07 | 1.20 | 0.00 | 5.24 | 6.51 | clean |
| knit_inv_1 | 0.07 | 1.27 | 0.02 | 5.84 | 7.20 | clean |
| knit_inv_2 | 0.07 | 1.10 | 0.03 | 5.78 | 6.98 | clean |
| knit_inv_4 | 0.07 | 1.05 | 0.02 | 5.97 | 7.11 | clean |
| knit_tap_1 | 0.07 | 1.31 | 0.00 | 5.43 | 6.81 | clean |
| knit_tap_2 | 0.07 | 1.12 | 0.00 | 5.85 | 7.04 | clean |
| knit_tap_4 | 0.07 | 1.22 | 0.00 | 5.53 | 6.82 | clean |
| knit_tie_1 | 0.07 | 1.28 | 0.03 | 5.76 | 7.14 | clean |
| knit_tie_2 | 0.07 | 1.16 | 0.02 | 5.90 | 7.15 | clean |
| knit_tie_4 | 0.11 | 1.18 | 0.03 | 6.11 | 7.43 | clean |
| **sum of steps** | 1.3 | 21.9 | 0.3 | 98.7 | 122.2 | |

Abutment array (18 cells, every ordered pair): 21.1 s, Magic DRC 0, KLayout DRC 0.

**Whole set built and checked: 83.7 s wall clock.** Target: under 180 s on 2 cores.
## Characterization (ngspice)

Seconds of the one ngspice process per cell and corner (about 4 s of each is loading the models).

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---:|---:|---:|
| knit_buf_1 | 8.7 | 6.0 | 6.0 |
| knit_buf_2 | 8.9 | 6.8 | 6.5 |
| knit_buf_4 | 11.2 | 8.1 | 8.3 |
| knit_decap_4 | 5.9 | 4.1 | 4.2 |
| knit_decap_6 | 5.8 | 4.1 | 6.3 |
| knit_decap_9 | 5.6 | 4.0 | 6.1 |
| knit_fill_1 | 5.5 | 4.0 | 6.0 |
| knit_fill_2 | 4.2 | 3.9 | 6.3 |
| knit_fill_4 | 3.7 | 3.8 | 6.1 |
| knit_inv_1 | 4.5 | 4.8 | 7.6 |
| knit_inv_2 | 5.0 | 6.1 | 8.0 |
| knit_inv_4 | 6.6 | 7.0 | 8.6 |
| knit_tap_1 | 4.0 | 4.3 | 5.2 |
| knit_tap_2 | 3.8 | 4.4 | 4.8 |
| knit_tap_4 | 4.0 | 4.5 | 5.1 |
| knit_tie_1 | 4.2 | 4.7 | 5.6 |
| knit_tie_2 | 3.8 | 4.6 | 5.7 |
| knit_tie_4 | 3.9 | 4.7 | 5.0 |
| **sum** | 99.5 | 89.9 | 111.4 |

**All corners of the set characterized: 151.5 s wall clock.** Target: under 600 s on 2 cores.
