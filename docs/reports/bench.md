# Build and check times

`knit-regs bench -j 2` on a machine with 8 cores, 2 worker processes.
Per cell: generate = xschem netlist + placement + routing; magic = paint, save, extract, GDS (one Magic session); lvs = netgen; in_place = Magic full DRC and the KLayout deck on the cell between two tap cells. Seconds, wall clock per step.

| cell | generate | magic | lvs | in_place | total | result |
|---|---:|---:|---:|---:|---:|---|
| knit_buf_1 | 0.12 | 1.07 | 0.02 | 3.90 | 5.11 | clean |
| knit_buf_2 | 0.12 | 1.17 | 0.02 | 3.95 | 5.26 | clean |
| knit_buf_4 | 0.09 | 1.04 | 0.03 | 4.48 | 5.64 | clean |
| knit_decap_4 | 0.12 | 1.33 | 0.02 | 4.02 | 5.49 | clean |
| knit_decap_6 | 0.07 | 1.21 | 0.02 | 3.68 | 4.98 | clean |
| knit_fill_1 | 0.07 | 1.20 | 0.00 | 3.23 | 4.50 | clean |
| knit_fill_2 | 0.07 | 1.19 | 0.00 | 3.13 | 4.39 | clean |
| knit_fill_4 | 0.07 | 1.14 | 0.00 | 4.15 | 5.36 | clean |
| knit_inv_1 | 0.07 | 1.07 | 0.02 | 4.05 | 5.21 | clean |
| knit_inv_2 | 0.07 | 1.08 | 0.02 | 4.11 | 5.28 | clean |
| knit_inv_4 | 0.07 | 1.10 | 0.02 | 4.42 | 5.61 | clean |
| knit_tap_1 | 0.07 | 1.08 | 0.00 | 3.97 | 5.12 | clean |
| knit_tap_2 | 0.07 | 1.09 | 0.00 | 4.04 | 5.20 | clean |
| knit_tap_4 | 0.07 | 0.92 | 0.00 | 3.99 | 4.98 | clean |
| knit_tie_1 | 0.07 | 1.08 | 0.02 | 4.07 | 5.24 | clean |
| knit_tie_2 | 0.07 | 1.06 | 0.03 | 3.94 | 5.10 | clean |
| knit_tie_4 | 0.10 | 1.04 | 0.02 | 3.87 | 5.03 | clean |
| **sum of steps** | 1.4 | 18.9 | 0.2 | 67.0 | 87.5 | |

Abutment array (17 cells, every ordered pair): 5.4 s, Magic DRC 0, KLayout DRC 0.

**Whole set built and checked: 51.9 s wall clock.** Target: under 180 s on 2 cores.
