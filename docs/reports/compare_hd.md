# knit INV/BUF beside sky130_fd_sc_hd

Input slew 0.1 ns; load = 4 x the cell's own input capacitance (FO4) in each library; delay = mean of cell_rise and cell_fall; energy = rise_power + fall_power (pJ per output cycle), all bilinearly interpolated in each library's Liberty tables. Regenerate: `python -m knit_regs.views.compare`.

| corner | cell | area um^2 | Cin fF | load fF | rise ns | fall ns | energy fJ |
|---|---|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | knit_inv_1 | 2.815 | 1.63 | 6.52 | 0.1580 | 0.0806 | 4.78 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | 3.754 | 2.30 | 9.21 | 0.1093 | 0.0775 | 5.47 |
| tt_025C_1v80 | knit_inv_2 | 2.815 | 3.09 | 12.36 | 0.1466 | 0.0741 | 6.18 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | 3.754 | 4.46 | 17.84 | 0.1129 | 0.0712 | 8.26 |
| tt_025C_1v80 | knit_inv_4 | 4.692 | 5.92 | 23.69 | 0.1431 | 0.0710 | 12.30 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_4 | 6.256 | 9.00 | 36.02 | 0.1260 | 0.0732 | 17.59 |
| tt_025C_1v80 | knit_buf_1 | 3.754 | 2.07 | 8.27 | 0.2053 | 0.1788 | 16.47 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | 3.754 | 2.10 | 8.41 | 0.1408 | 0.1380 | 15.96 |
| tt_025C_1v80 | knit_buf_2 | 4.692 | 1.85 | 7.42 | 0.1478 | 0.1736 | 21.02 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_2 | 5.005 | 1.73 | 6.91 | 0.1267 | 0.1504 | 26.36 |
| tt_025C_1v80 | knit_buf_4 | 6.569 | 3.15 | 12.62 | 0.1302 | 0.1529 | 36.93 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_4 | 7.507 | 2.40 | 9.60 | 0.1275 | 0.1618 | 48.30 |
| ss_100C_1v60 | knit_inv_1 | 2.815 | 1.58 | 6.34 | 0.2153 | 0.1152 | 4.13 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | 3.754 | 2.24 | 8.96 | 0.1442 | 0.1207 | 5.02 |
| ss_100C_1v60 | knit_inv_2 | 2.815 | 3.00 | 12.00 | 0.1970 | 0.1076 | 5.28 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_2 | 3.754 | 4.46 | 17.82 | 0.1570 | 0.1157 | 7.39 |
| ss_100C_1v60 | knit_inv_4 | 4.692 | 5.74 | 22.96 | 0.1914 | 0.1047 | 10.50 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_4 | 6.256 | 8.97 | 35.89 | 0.1775 | 0.1168 | 15.89 |
| ss_100C_1v60 | knit_buf_1 | 3.754 | 2.02 | 8.09 | 0.3070 | 0.2643 | 13.59 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | 3.754 | 2.06 | 8.24 | 0.2346 | 0.2211 | 13.47 |
| ss_100C_1v60 | knit_buf_2 | 4.692 | 1.81 | 7.24 | 0.2208 | 0.2558 | 17.11 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_2 | 5.005 | 1.69 | 6.76 | 0.2080 | 0.2598 | 22.31 |
| ss_100C_1v60 | knit_buf_4 | 6.569 | 3.06 | 12.26 | 0.1936 | 0.2200 | 29.68 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_4 | 7.507 | 2.41 | 9.66 | 0.2142 | 0.2648 | 40.70 |

## Extracted, side by side

Both cells extracted by Magic (devices and parasitic C), simulated in one ngspice deck per corner (knit_regs/views/side_by_side.py); input slew 0.1 ns; loads: each cell's own FO4 and 10 fF. Delays in ns (50 %-50 %); energy per input cycle in fJ, load charging included. Regenerate: `python -m knit_regs.views.side_by_side`.

| corner | cell | area um^2 | load | load fF | rise ns | fall ns | G->Q rise ns | G->Q fall ns | energy fJ |
|---|---|---:|---|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | knit_buf_4 | 6.569 | FO4 | 12.62 | 0.1312 | 0.1527 | - | - | 80.07 |
| tt_025C_1v80 | knit_buf_4 | 6.569 | fixed | 10.00 | 0.1220 | 0.1479 | - | - | 71.29 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_4 | 7.507 | FO4 | 9.60 | 0.1254 | 0.1725 | - | - | 83.80 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_4 | 7.507 | fixed | 10.00 | 0.1262 | 0.1732 | - | - | 85.16 |
| tt_025C_1v80 | knit_wldrv_4 | 6.569 | FO4 | 12.62 | 0.1312 | 0.1527 | - | - | 80.07 |
| tt_025C_1v80 | knit_wldrv_4 | 6.569 | fixed | 10.00 | 0.1220 | 0.1479 | - | - | 71.29 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_4 | 7.507 | FO4 | 9.60 | 0.1254 | 0.1725 | - | - | 83.80 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_4 | 7.507 | fixed | 10.00 | 0.1262 | 0.1732 | - | - | 85.16 |
| ss_100C_1v60 | knit_buf_4 | 6.569 | FO4 | 12.26 | 0.1936 | 0.2198 | - | - | 63.10 |
| ss_100C_1v60 | knit_buf_4 | 6.569 | fixed | 10.00 | 0.1816 | 0.2132 | - | - | 57.11 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_4 | 7.507 | FO4 | 9.66 | 0.1766 | 0.2361 | - | - | 67.25 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_4 | 7.507 | fixed | 10.00 | 0.1776 | 0.2369 | - | - | 68.18 |
| ss_100C_1v60 | knit_wldrv_4 | 6.569 | FO4 | 12.26 | 0.1936 | 0.2198 | - | - | 63.10 |
| ss_100C_1v60 | knit_wldrv_4 | 6.569 | fixed | 10.00 | 0.1816 | 0.2132 | - | - | 57.11 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_4 | 7.507 | FO4 | 9.66 | 0.1766 | 0.2361 | - | - | 67.25 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_4 | 7.507 | fixed | 10.00 | 0.1776 | 0.2369 | - | - | 68.18 |
