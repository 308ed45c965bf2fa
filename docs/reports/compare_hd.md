# knit INV/BUF beside sky130_fd_sc_hd

Input slew 0.1 ns; load = 4 x the cell's own input capacitance (FO4) in each library; delay = mean of cell_rise and cell_fall; energy = rise_power + fall_power (pJ per output cycle), all bilinearly interpolated in each library's Liberty tables. Regenerate: `python -m knit_regs.views.compare`.

| corner | cell | area um^2 | Cin fF | load fF | rise ns | fall ns | energy fJ |
|---|---|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | knit_inv_1 | 2.815 | 1.56 | 6.26 | 0.1531 | 0.0786 | 4.44 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | 3.754 | 2.30 | 9.21 | 0.1093 | 0.0775 | 5.47 |
| tt_025C_1v80 | knit_inv_2 | 3.754 | 3.31 | 13.23 | 0.1530 | 0.0767 | 6.43 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | 3.754 | 4.46 | 17.84 | 0.1129 | 0.0712 | 8.26 |
| tt_025C_1v80 | knit_inv_4 | 5.630 | 6.25 | 25.00 | 0.1483 | 0.0732 | 12.92 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_4 | 6.256 | 9.00 | 36.02 | 0.1260 | 0.0732 | 17.59 |
| tt_025C_1v80 | knit_buf_1 | 4.692 | 1.89 | 7.57 | 0.1902 | 0.1692 | 15.21 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | 3.754 | 2.10 | 8.41 | 0.1408 | 0.1380 | 15.96 |
| tt_025C_1v80 | knit_buf_2 | 5.630 | 1.91 | 7.64 | 0.1494 | 0.1738 | 22.66 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_2 | 5.005 | 1.73 | 6.91 | 0.1267 | 0.1504 | 26.36 |
| tt_025C_1v80 | knit_buf_4 | 8.446 | 3.22 | 12.88 | 0.1330 | 0.1555 | 40.61 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_4 | 7.507 | 2.40 | 9.60 | 0.1275 | 0.1618 | 48.30 |
| ss_100C_1v60 | knit_inv_1 | 2.815 | 1.52 | 6.08 | 0.2082 | 0.1120 | 3.87 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | 3.754 | 2.24 | 8.96 | 0.1442 | 0.1207 | 5.02 |
| ss_100C_1v60 | knit_inv_2 | 3.754 | 3.22 | 12.87 | 0.2068 | 0.1116 | 5.51 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_2 | 3.754 | 4.46 | 17.82 | 0.1570 | 0.1157 | 7.39 |
| ss_100C_1v60 | knit_inv_4 | 5.630 | 6.07 | 24.28 | 0.1995 | 0.1081 | 11.06 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_4 | 6.256 | 8.97 | 35.89 | 0.1775 | 0.1168 | 15.89 |
| ss_100C_1v60 | knit_buf_1 | 4.692 | 1.85 | 7.39 | 0.2846 | 0.2495 | 12.63 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | 3.754 | 2.06 | 8.24 | 0.2346 | 0.2211 | 13.47 |
| ss_100C_1v60 | knit_buf_2 | 5.630 | 1.87 | 7.46 | 0.2231 | 0.2562 | 18.50 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_2 | 5.005 | 1.69 | 6.76 | 0.2080 | 0.2598 | 22.31 |
| ss_100C_1v60 | knit_buf_4 | 8.446 | 3.13 | 12.52 | 0.1978 | 0.2244 | 32.88 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_4 | 7.507 | 2.41 | 9.66 | 0.2142 | 0.2648 | 40.70 |

## Extracted, side by side

Both cells extracted by Magic (devices and parasitic C), simulated in one ngspice deck per corner (knit_regs/views/side_by_side.py); input slew 0.1 ns; loads: each cell's own FO4 and 10 fF. Delays in ns (50 %-50 %); energy per input cycle in fJ, load charging included. Regenerate: `python -m knit_regs.views.side_by_side`.

| corner | cell | area um^2 | load | load fF | rise ns | fall ns | G->Q rise ns | G->Q fall ns | energy fJ |
|---|---|---:|---|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | knit_buf_4 | 8.446 | FO4 | 12.88 | 0.1340 | 0.1554 | - | - | 82.24 |
| tt_025C_1v80 | knit_buf_4 | 8.446 | fixed | 10.00 | 0.1239 | 0.1501 | - | - | 72.58 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_4 | 7.507 | FO4 | 9.60 | 0.1254 | 0.1725 | - | - | 83.80 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_4 | 7.507 | fixed | 10.00 | 0.1262 | 0.1732 | - | - | 85.16 |
| ss_100C_1v60 | knit_buf_4 | 8.446 | FO4 | 12.52 | 0.1978 | 0.2242 | - | - | 64.90 |
| ss_100C_1v60 | knit_buf_4 | 8.446 | fixed | 10.00 | 0.1845 | 0.2168 | - | - | 58.22 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_4 | 7.507 | FO4 | 9.66 | 0.1766 | 0.2361 | - | - | 67.25 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_4 | 7.507 | fixed | 10.00 | 0.1776 | 0.2369 | - | - | 68.18 |
