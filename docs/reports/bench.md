# Build and check times

`knit-regs bench -j 2` on a machine with 8 cores, 2 worker processes.
Per cell: generate = xschem netlist + placement + routing; magic = paint, save, extract, GDS (one Magic session); lvs = netgen; in_place = Magic full DRC and the KLayout deck on the cell between two tap cells. Seconds, wall clock per step.

| cell | generate | magic | lvs | in_place | total | result |
|---|---:|---:|---:|---:|---:|---|
| knit_buf_1 | 0.07 | 1.05 | 0.02 | 4.52 | 5.66 | clean |
| knit_buf_2 | 0.07 | 1.11 | 0.02 | 4.22 | 5.42 | clean |
| knit_buf_4 | 0.08 | 0.97 | 0.03 | 4.57 | 5.65 | clean |
| knit_decap_4 | 0.07 | 1.03 | 0.02 | 4.33 | 5.45 | clean |
| knit_decap_6 | 0.07 | 1.09 | 0.02 | 4.78 | 5.96 | clean |
| knit_fill_1 | 0.07 | 1.02 | 0.00 | 4.63 | 5.72 | clean |
| knit_fill_2 | 0.07 | 1.11 | 0.00 | 4.56 | 5.74 | clean |
| knit_fill_4 | 0.07 | 1.12 | 0.00 | 4.09 | 5.28 | clean |
| knit_inv_1 | 0.07 | 1.20 | 0.02 | 4.06 | 5.35 | clean |
| knit_inv_2 | 0.07 | 1.07 | 0.02 | 4.04 | 5.20 | clean |
| knit_inv_4 | 0.07 | 1.04 | 0.03 | 4.14 | 5.28 | clean |
| knit_tap_1 | 0.07 | 0.91 | 0.00 | 4.45 | 5.43 | clean |
| knit_tap_2 | 0.07 | 1.12 | 0.00 | 4.57 | 5.76 | clean |
| knit_tap_4 | 0.07 | 1.17 | 0.00 | 4.01 | 5.25 | clean |
| knit_tie_1 | 0.07 | 1.04 | 0.02 | 4.68 | 5.81 | clean |
| knit_tie_2 | 0.07 | 1.11 | 0.03 | 4.17 | 5.38 | clean |
| knit_tie_4 | 0.09 | 1.15 | 0.03 | 3.69 | 4.96 | clean |
| **sum of steps** | 1.2 | 18.3 | 0.3 | 73.5 | 93.3 | |

Abutment array (17 cells, every ordered pair): 5.5 s, Magic DRC 0, KLayout DRC 0.

**Whole set built and checked: 54.5 s wall clock.** Target: under 180 s on 2 cores.
