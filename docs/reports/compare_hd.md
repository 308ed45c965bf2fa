# knit cells beside sky130_fd_sc_hd

Input slew 0.1 ns; load = 4 x the cell's own input capacitance (FO4) in each library; delay = mean of cell_rise and cell_fall; energy = rise_power + fall_power (pJ per output cycle), all bilinearly interpolated in each library's Liberty tables. Regenerate: `python -m knit_regs.views.compare`.

| corner | cell | area um^2 | Cin fF | load fF | rise ns | fall ns | energy fJ |
|---|---|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | knit_inv_1 | 2.815 | 1.70 | 6.81 | 0.1624 | 0.0823 | 4.84 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | 3.754 | 2.30 | 9.21 | 0.1093 | 0.0775 | 5.47 |
| tt_025C_1v80 | knit_inv_2 | 2.815 | 3.15 | 12.60 | 0.1490 | 0.0751 | 6.49 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | 3.754 | 4.46 | 17.84 | 0.1129 | 0.0712 | 8.26 |
| tt_025C_1v80 | knit_inv_4 | 4.692 | 6.00 | 23.98 | 0.1443 | 0.0715 | 12.44 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_4 | 6.256 | 9.00 | 36.02 | 0.1260 | 0.0732 | 17.59 |
| tt_025C_1v80 | knit_buf_1 | 3.754 | 2.01 | 8.06 | 0.1986 | 0.1738 | 15.61 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | 3.754 | 2.10 | 8.41 | 0.1408 | 0.1380 | 15.96 |
| tt_025C_1v80 | knit_buf_2 | 4.692 | 2.00 | 7.99 | 0.1513 | 0.1740 | 22.54 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_2 | 5.005 | 1.73 | 6.91 | 0.1267 | 0.1504 | 26.36 |
| tt_025C_1v80 | knit_buf_4 | 6.569 | 3.25 | 13.01 | 0.1303 | 0.1512 | 38.48 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_4 | 7.507 | 2.40 | 9.60 | 0.1275 | 0.1618 | 48.30 |
| ss_100C_1v60 | knit_inv_1 | 2.815 | 1.66 | 6.63 | 0.2220 | 0.1180 | 4.18 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | 3.754 | 2.24 | 8.96 | 0.1442 | 0.1207 | 5.02 |
| ss_100C_1v60 | knit_inv_2 | 2.815 | 3.06 | 12.24 | 0.2005 | 0.1090 | 5.53 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_2 | 3.754 | 4.46 | 17.82 | 0.1570 | 0.1157 | 7.39 |
| ss_100C_1v60 | knit_inv_4 | 4.692 | 5.81 | 23.25 | 0.1932 | 0.1055 | 10.63 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_4 | 6.256 | 8.97 | 35.89 | 0.1775 | 0.1168 | 15.89 |
| ss_100C_1v60 | knit_buf_1 | 3.754 | 1.97 | 7.88 | 0.2968 | 0.2567 | 12.89 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | 3.754 | 2.06 | 8.24 | 0.2346 | 0.2211 | 13.47 |
| ss_100C_1v60 | knit_buf_2 | 4.692 | 1.95 | 7.81 | 0.2259 | 0.2564 | 18.42 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_2 | 5.005 | 1.69 | 6.76 | 0.2080 | 0.2598 | 22.31 |
| ss_100C_1v60 | knit_buf_4 | 6.569 | 3.16 | 12.65 | 0.1937 | 0.2170 | 31.10 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_4 | 7.507 | 2.41 | 9.66 | 0.2142 | 0.2648 | 40.70 |

## Extracted, side by side

Both cells extracted by Magic (devices and parasitic C), simulated in one ngspice deck per corner (knit_regs/views/side_by_side.py); input slew 0.1 ns (20-80 %); loads: each cell's own FO4 (4 x its own Liberty's input capacitance: A of a buffer, D of a latch) and 10 fF. Delays in ns (50 %-50 %): rise and fall are A->X of a buffer, D->Q of a latch (gate open); G->Q is the gate's opening edge to Q. Energy per cycle in fJ, the supply energy of the cell with load charging: one input cycle of a buffer, one D cycle of a latch (D rises and falls with the gate held open; the gate does not move). Setup (latch; rise = D rising, fall = D falling): the smallest separation from D's 50 % to the gate's closing (falling) 50 % at which Q still follows D with at most 1.1 x its transparent D->Q delay of the same edge and holds the new value (within 10 % of VDD) 3 ns after the closing edge; bisection in ngspice, 12 halvings of [-1, 2] ns. Regenerate: `python -m knit_regs.views.compare` (writes this file).

| corner | cell | area um^2 | load | load fF | rise ns | fall ns | G->Q rise ns | G->Q fall ns | setup rise ns | setup fall ns | energy fJ |
|---|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | knit_buf_4 | 6.569 | FO4 | 13.01 | 0.1314 | 0.1512 | - | - | - | - | 80.54 |
| tt_025C_1v80 | knit_buf_4 | 6.569 | fixed | 10.00 | 0.1208 | 0.1457 | - | - | - | - | 70.45 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_4 | 7.507 | FO4 | 9.60 | 0.1254 | 0.1725 | - | - | - | - | 83.80 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_4 | 7.507 | fixed | 10.00 | 0.1262 | 0.1732 | - | - | - | - | 85.16 |
| tt_025C_1v80 | knit_wldrv_4 | 6.569 | FO4 | 13.01 | 0.1314 | 0.1512 | - | - | - | - | 80.54 |
| tt_025C_1v80 | knit_wldrv_4 | 6.569 | fixed | 10.00 | 0.1208 | 0.1457 | - | - | - | - | 70.45 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_4 | 7.507 | FO4 | 9.60 | 0.1254 | 0.1725 | - | - | - | - | 83.80 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_4 | 7.507 | fixed | 10.00 | 0.1262 | 0.1732 | - | - | - | - | 85.16 |
| tt_025C_1v80 | knit_dlatp_1 | 10.322 | FO4 | 6.59 | 0.2450 | 0.3626 | 0.2314 | 0.3757 | 0.1785 | 0.2107 | 56.48 |
| tt_025C_1v80 | knit_dlatp_1 | 10.322 | fixed | 10.00 | 0.2926 | 0.3911 | 0.2791 | 0.4040 | 0.1931 | 0.2114 | 67.69 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlxtp_1 | 15.014 | FO4 | 7.10 | 0.3911 | 0.2818 | 0.3668 | 0.3225 | 0.2004 | 0.0378 | 75.31 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlxtp_1 | 15.014 | fixed | 10.00 | 0.4130 | 0.2925 | 0.3886 | 0.3333 | 0.2004 | 0.0378 | 84.88 |
| ss_100C_1v60 | knit_buf_4 | 6.569 | FO4 | 12.65 | 0.1938 | 0.2169 | - | - | - | - | 63.46 |
| ss_100C_1v60 | knit_buf_4 | 6.569 | fixed | 10.00 | 0.1798 | 0.2093 | - | - | - | - | 56.45 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_4 | 7.507 | FO4 | 9.66 | 0.1766 | 0.2361 | - | - | - | - | 67.25 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_4 | 7.507 | fixed | 10.00 | 0.1776 | 0.2369 | - | - | - | - | 68.18 |
| ss_100C_1v60 | knit_wldrv_4 | 6.569 | FO4 | 12.65 | 0.1938 | 0.2169 | - | - | - | - | 63.46 |
| ss_100C_1v60 | knit_wldrv_4 | 6.569 | fixed | 10.00 | 0.1798 | 0.2093 | - | - | - | - | 56.45 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_4 | 7.507 | FO4 | 9.66 | 0.1766 | 0.2361 | - | - | - | - | 67.25 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_4 | 7.507 | fixed | 10.00 | 0.1776 | 0.2369 | - | - | - | - | 68.18 |
| ss_100C_1v60 | knit_dlatp_1 | 10.322 | FO4 | 6.40 | 0.3925 | 0.5686 | 0.3620 | 0.6057 | 0.2876 | 0.3623 | 44.41 |
| ss_100C_1v60 | knit_dlatp_1 | 10.322 | fixed | 10.00 | 0.4686 | 0.6165 | 0.4382 | 0.6534 | 0.3154 | 0.3652 | 53.75 |
| ss_100C_1v60 | sky130_fd_sc_hd__dlxtp_1 | 15.014 | FO4 | 6.63 | 0.6115 | 0.4451 | 0.5802 | 0.5307 | 0.3418 | 0.0884 | 58.56 |
| ss_100C_1v60 | sky130_fd_sc_hd__dlxtp_1 | 15.014 | fixed | 10.00 | 0.6467 | 0.4639 | 0.6153 | 0.5496 | 0.3425 | 0.0884 | 67.33 |

Goal of the latch (brief item m2-cmp-latch): area <= 0.67x and D->Q <= 1.2x the kit's; D->Q of a cell = the mean of its D->Q rise and fall at its FO4 over tt and ss, ratio ours over the kit's.

| ours | kit | area ratio | D->Q ratio | goal |
|---|---|---:|---:|---|
| knit_dlatp_1 | sky130_fd_sc_hd__dlxtp_1 | 0.69x | 0.91x | not met (docs/unmet.md: brief-m2-cmp-latch) |
