# Build and check times

`knit-regs bench -j 8` on a machine with 8 cores, 8 worker processes.
Per cell: generate = xschem netlist + placement + routing; magic = paint, save, extract, GDS (one Magic session); lvs = netgen; in_place = Magic full DRC and the KLayout deck on the cell between two tap cells. Seconds, wall clock per step.

| cell | generate | magic | lvs | in_place | total | result |
|---|---:|---:|---:|---:|---:|---|
| knit_and2_1 | 22.34 | 2.66 | 0.06 | 9.47 | 34.53 | clean |
| knit_and2_2 | 57.09 | 2.91 | 0.06 | 12.59 | 72.65 | clean |
| knit_buf_1 | 12.98 | 2.12 | 0.04 | 10.70 | 25.84 | clean |
| knit_buf_2 | 12.49 | 2.56 | 0.03 | 9.23 | 24.31 | clean |
| knit_buf_4 | 12.87 | 2.29 | 0.04 | 10.00 | 25.20 | clean |
| knit_decap_2 | 0.32 | 2.11 | 0.05 | 9.03 | 11.51 | clean |
| knit_decap_4 | 0.14 | 2.22 | 0.05 | 11.67 | 14.08 | clean |
| knit_decap_6 | 0.09 | 1.45 | 0.06 | 10.30 | 11.90 | clean |
| knit_decap_9 | 0.13 | 1.83 | 0.05 | 9.12 | 11.13 | clean |
| knit_diode_2 | 0.23 | 2.11 | 0.04 | 9.81 | 12.19 | clean |
| knit_dlatn_1 | 365.98 | 1.27 | 0.06 | 9.52 | 376.83 | clean |
| knit_dlatp_1 | 114.43 | 7.44 | 0.02 | 8.96 | 130.85 | clean |
| knit_fill_1 | 0.12 | 2.78 | 0.00 | 8.02 | 10.92 | clean |
| knit_fill_2 | 0.13 | 1.63 | 0.00 | 8.11 | 9.87 | clean |
| knit_fill_4 | 0.13 | 2.18 | 0.00 | 8.37 | 10.68 | clean |
| knit_inv_1 | 6.03 | 2.03 | 0.07 | 10.56 | 18.69 | clean |
| knit_inv_2 | 7.26 | 1.85 | 0.04 | 9.24 | 18.39 | clean |
| knit_inv_4 | 8.71 | 2.30 | 0.04 | 11.04 | 22.09 | clean |
| knit_nand2_1 | 29.21 | 2.18 | 0.02 | 11.63 | 43.04 | clean |
| knit_nand2_2 | 669.84 | 1.29 | 0.04 | 10.88 | 682.05 | clean |
| knit_nor2_1 | 343.29 | 1.04 | 0.03 | 9.33 | 353.69 | clean |
| knit_nor2_2 | 32.03 | 2.76 | 0.07 | 9.31 | 44.17 | clean |
| knit_rdt1_1 | 353.46 | 1.17 | 0.03 | 9.89 | 364.55 | clean |
| knit_rdtg1_1 | 770.26 | 1.35 | 0.03 | 9.60 | 781.24 | clean |
| knit_tap_1 | 0.07 | 0.89 | 0.00 | 9.19 | 10.15 | clean |
| knit_tap_2 | 0.27 | 11.49 | 0.00 | 10.45 | 22.21 | clean |
| knit_tap_4 | 0.07 | 4.56 | 0.00 | 10.11 | 14.74 | clean |
| knit_tie_1 | 31.34 | 13.76 | 0.27 | 10.65 | 56.02 | clean |
| knit_tie_2 | 77.98 | 3.05 | 0.07 | 9.99 | 91.09 | clean |
| knit_tie_4 | 48.01 | 4.17 | 0.33 | 10.07 | 62.58 | clean |
| knit_webit_1 | 643.63 | 1.42 | 0.03 | 9.63 | 654.71 | clean |
| knit_wldrv_1 | 41.92 | 14.52 | 0.35 | 10.00 | 66.79 | clean |
| knit_wldrv_2 | 83.98 | 15.61 | 0.27 | 5.32 | 105.18 | clean |
| knit_wldrv_4 | 64.33 | 1.56 | 0.04 | 4.78 | 70.71 | clean |
| knit_wldrv_8 | 19.90 | 1.23 | 0.03 | 6.07 | 27.23 | clean |
| **sum of steps** | 3831.1 | 125.8 | 2.3 | 332.6 | 4291.8 | |

35 of the 35 cells clean.

Abutment array (35 cells, every ordered pair): 108.6 s, Magic DRC 0, KLayout DRC 0.

**Whole set built and checked: 973.4 s wall clock.** Target: under 180 s on 2 cores.
## Characterization (ngspice)

Seconds of the one ngspice process per cell and corner (about 4 s of each is loading the models).

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---:|---:|---:|
| knit_and2_1 | 14.0 | 13.6 | 13.3 |
| knit_and2_2 | 16.2 | 12.8 | 15.1 |
| knit_buf_1 | 10.0 | 8.4 | 10.0 |
| knit_buf_2 | 10.5 | 9.3 | 8.9 |
| knit_buf_4 | 12.6 | 11.4 | 12.7 |
| knit_decap_2 | 7.6 | 6.8 | 6.4 |
| knit_decap_4 | 7.5 | 5.5 | 7.2 |
| knit_decap_6 | 7.7 | 6.5 | 6.9 |
| knit_decap_9 | 6.3 | 6.5 | 7.1 |
| knit_diode_2 | 7.1 | 5.8 | 6.5 |
| knit_dlatn_1 | 137.1 | 138.9 | 131.9 |
| knit_dlatp_1 | 138.5 | 139.7 | 127.0 |
| knit_fill_1 | 6.6 | 5.9 | 6.5 |
| knit_fill_2 | 6.8 | 6.6 | 6.8 |
| knit_fill_4 | 8.4 | 5.6 | 7.0 |
| knit_inv_1 | 9.6 | 7.1 | 8.4 |
| knit_inv_2 | 9.5 | 8.4 | 9.8 |
| knit_inv_4 | 12.1 | 8.9 | 10.0 |
| knit_nand2_1 | 12.6 | 11.3 | 12.5 |
| knit_nand2_2 | 16.8 | 12.0 | 13.5 |
| knit_nor2_1 | 13.2 | 12.2 | 14.3 |
| knit_nor2_2 | 17.8 | 25.6 | 17.7 |
| knit_rdt1_1 | 14.2 | 23.9 | 14.0 |
| knit_rdtg1_1 | 11.8 | 22.4 | 13.1 |
| knit_tap_1 | 6.9 | 6.2 | 7.6 |
| knit_tap_2 | 6.3 | 5.7 | 7.2 |
| knit_tap_4 | 6.4 | 7.1 | 6.6 |
| knit_tie_1 | 6.3 | 7.2 | 6.9 |
| knit_tie_2 | 6.2 | 8.1 | 7.7 |
| knit_tie_4 | 6.1 | 7.7 | 7.5 |
| knit_webit_1 | 121.2 | 112.4 | 116.1 |
| knit_wldrv_1 | 8.6 | 8.9 | 9.5 |
| knit_wldrv_2 | 10.6 | 9.1 | 9.1 |
| knit_wldrv_4 | 10.8 | 11.8 | 9.8 |
| knit_wldrv_8 | 13.1 | 15.1 | 13.3 |
| **sum** | 717.0 | 714.2 | 688.0 |

35 of the 35 cells characterized at every corner.

**All corners of the set characterized: 335.3 s wall clock.** Target: under 600 s on 2 cores.
