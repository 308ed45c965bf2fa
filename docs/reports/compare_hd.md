# knit cells beside sky130_fd_sc_hd

Input slew 0.1 ns; load = 4 x the cell's own input capacitance (FO4) in each library; delay = mean of cell_rise and cell_fall; energy = rise_power + fall_power (pJ per output cycle), all bilinearly interpolated in each library's Liberty tables. Regenerate: `python -m knit_regs.views.compare`.

| corner | cell | area um^2 | Cin fF | load fF | rise ns | fall ns | energy fJ |
|---|---|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | knit_inv_1 | 2.815 | 1.70 | 6.79 | 0.1618 | 0.0821 | 4.78 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | 3.754 | 2.30 | 9.21 | 0.1093 | 0.0775 | 5.47 |
| tt_025C_1v80 | knit_inv_2 | 2.815 | 3.15 | 12.61 | 0.1485 | 0.0748 | 6.24 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | 3.754 | 4.46 | 17.84 | 0.1129 | 0.0712 | 8.26 |
| tt_025C_1v80 | knit_inv_4 | 4.692 | 5.91 | 23.63 | 0.1427 | 0.0708 | 12.16 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_4 | 6.256 | 9.00 | 36.02 | 0.1260 | 0.0732 | 17.59 |
| tt_025C_1v80 | knit_buf_1 | 3.754 | 2.01 | 8.03 | 0.1973 | 0.1715 | 15.38 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | 3.754 | 2.10 | 8.41 | 0.1408 | 0.1380 | 15.96 |
| tt_025C_1v80 | knit_buf_2 | 4.692 | 1.77 | 7.09 | 0.1459 | 0.1719 | 23.08 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_2 | 5.005 | 1.73 | 6.91 | 0.1267 | 0.1504 | 26.36 |
| tt_025C_1v80 | knit_buf_4 | 6.569 | 3.19 | 12.74 | 0.1310 | 0.1531 | 39.63 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_4 | 7.507 | 2.40 | 9.60 | 0.1275 | 0.1618 | 48.30 |
| ss_100C_1v60 | knit_inv_1 | 2.815 | 1.65 | 6.61 | 0.2212 | 0.1176 | 4.13 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | 3.754 | 2.24 | 8.96 | 0.1442 | 0.1207 | 5.02 |
| ss_100C_1v60 | knit_inv_2 | 2.815 | 3.06 | 12.25 | 0.1998 | 0.1087 | 5.33 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_2 | 3.754 | 4.46 | 17.82 | 0.1570 | 0.1157 | 7.39 |
| ss_100C_1v60 | knit_inv_4 | 4.692 | 5.73 | 22.90 | 0.1909 | 0.1044 | 10.39 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_4 | 6.256 | 8.97 | 35.89 | 0.1775 | 0.1168 | 15.89 |
| ss_100C_1v60 | knit_buf_1 | 3.754 | 1.96 | 7.85 | 0.2949 | 0.2527 | 12.70 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | 3.754 | 2.06 | 8.24 | 0.2346 | 0.2211 | 13.47 |
| ss_100C_1v60 | knit_buf_2 | 4.692 | 1.73 | 6.91 | 0.2180 | 0.2530 | 18.82 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_2 | 5.005 | 1.69 | 6.76 | 0.2080 | 0.2598 | 22.31 |
| ss_100C_1v60 | knit_buf_4 | 6.569 | 3.10 | 12.38 | 0.1947 | 0.2202 | 32.03 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_4 | 7.507 | 2.41 | 9.66 | 0.2142 | 0.2648 | 40.70 |

## Extracted, side by side

Both cells extracted by Magic (devices and parasitic C), simulated in one ngspice deck per corner (knit_regs/views/side_by_side.py); input slew 0.1 ns (20-80 %); loads: each cell's own FO4 (4 x its own Liberty's input capacitance: A of a buffer, D of a latch) and 10 fF. Delays in ns (50 %-50 %): rise and fall are A->X of a buffer, D->Q of a latch (gate open); G->Q is the gate's opening edge to Q. Energy per cycle in fJ, the supply energy of the cell with load charging: one input cycle of a buffer, one D cycle of a latch (D rises and falls with the gate held open; the gate does not move). Setup (latch; rise = D rising, fall = D falling): the smallest separation from D's 50 % to the gate's closing (falling) 50 % at which Q still follows D with at most 1.1 x its transparent D->Q delay of the same edge and holds the new value (within 10 % of VDD) 3 ns after the closing edge; bisection in ngspice, 12 halvings of [-1, 2] ns. Regenerate: `python -m knit_regs.views.compare` (writes this file).

| corner | cell | area um^2 | load | load fF | rise ns | fall ns | G->Q rise ns | G->Q fall ns | setup rise ns | setup fall ns | energy fJ |
|---|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | knit_buf_4 | 6.569 | FO4 | 12.74 | 0.1320 | 0.1530 | - | - | - | - | 80.78 |
| tt_025C_1v80 | knit_buf_4 | 6.569 | fixed | 10.00 | 0.1224 | 0.1480 | - | - | - | - | 71.59 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_4 | 7.507 | FO4 | 9.60 | 0.1254 | 0.1725 | - | - | - | - | 83.80 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_4 | 7.507 | fixed | 10.00 | 0.1262 | 0.1732 | - | - | - | - | 85.16 |
| tt_025C_1v80 | knit_wldrv_4 | 6.569 | FO4 | 12.74 | 0.1320 | 0.1530 | - | - | - | - | 80.78 |
| tt_025C_1v80 | knit_wldrv_4 | 6.569 | fixed | 10.00 | 0.1224 | 0.1480 | - | - | - | - | 71.59 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_4 | 7.507 | FO4 | 9.60 | 0.1254 | 0.1725 | - | - | - | - | 83.80 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_4 | 7.507 | fixed | 10.00 | 0.1262 | 0.1732 | - | - | - | - | 85.16 |
| tt_025C_1v80 | knit_dlatp_1 | 10.322 | FO4 | 6.58 | 0.2496 | 0.3730 | 0.2360 | 0.3860 | 0.1836 | 0.2209 | 58.36 |
| tt_025C_1v80 | knit_dlatp_1 | 10.322 | fixed | 10.00 | 0.2976 | 0.4026 | 0.2842 | 0.4154 | 0.2004 | 0.2224 | 69.59 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlxtp_1 | 15.014 | FO4 | 7.10 | 0.3911 | 0.2818 | 0.3668 | 0.3225 | 0.2004 | 0.0378 | 75.31 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlxtp_1 | 15.014 | fixed | 10.00 | 0.4130 | 0.2925 | 0.3886 | 0.3333 | 0.2004 | 0.0378 | 84.88 |
| ss_100C_1v60 | knit_buf_4 | 6.569 | FO4 | 12.38 | 0.1947 | 0.2200 | - | - | - | - | 63.68 |
| ss_100C_1v60 | knit_buf_4 | 6.569 | fixed | 10.00 | 0.1821 | 0.2130 | - | - | - | - | 57.37 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_4 | 7.507 | FO4 | 9.66 | 0.1766 | 0.2361 | - | - | - | - | 67.25 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_4 | 7.507 | fixed | 10.00 | 0.1776 | 0.2369 | - | - | - | - | 68.18 |
| ss_100C_1v60 | knit_wldrv_4 | 6.569 | FO4 | 12.38 | 0.1947 | 0.2200 | - | - | - | - | 63.68 |
| ss_100C_1v60 | knit_wldrv_4 | 6.569 | fixed | 10.00 | 0.1821 | 0.2130 | - | - | - | - | 57.37 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_4 | 7.507 | FO4 | 9.66 | 0.1766 | 0.2361 | - | - | - | - | 67.25 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_4 | 7.507 | fixed | 10.00 | 0.1776 | 0.2369 | - | - | - | - | 68.18 |
| ss_100C_1v60 | knit_dlatp_1 | 10.322 | FO4 | 6.39 | 0.4007 | 0.5855 | 0.3703 | 0.6225 | 0.2979 | 0.3806 | 45.89 |
| ss_100C_1v60 | knit_dlatp_1 | 10.322 | fixed | 10.00 | 0.4777 | 0.6354 | 0.4474 | 0.6722 | 0.3293 | 0.3843 | 55.26 |
| ss_100C_1v60 | sky130_fd_sc_hd__dlxtp_1 | 15.014 | FO4 | 6.63 | 0.6115 | 0.4451 | 0.5801 | 0.5307 | 0.3418 | 0.0884 | 58.56 |
| ss_100C_1v60 | sky130_fd_sc_hd__dlxtp_1 | 15.014 | fixed | 10.00 | 0.6467 | 0.4639 | 0.6153 | 0.5496 | 0.3425 | 0.0884 | 67.33 |

Goal of the latch (brief item m2-cmp-latch): area <= 0.67x and D->Q <= 1.2x the kit's; D->Q of a cell = the mean of its D->Q rise and fall at its FO4 over tt and ss, ratio ours over the kit's.

| ours | kit | area ratio | D->Q ratio | goal |
|---|---|---:|---:|---|
| knit_dlatp_1 | sky130_fd_sc_hd__dlxtp_1 | 0.69x | 0.93x | not met (docs/unmet.md: brief-m2-cmp-latch) |
