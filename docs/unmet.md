# Unmet figures

The one list of figures that the project has set itself and not yet met. Each row
names the figure, the goal, the value measured now and the command that measures it.
`.ci/run` prints this list; `tests/test_unmet.py` re-measures every row and fails when a
figure has been met (remove its row) or its measured value has changed (update it).
No release is cut while a row is listed (`make release`).

| id | figure | goal | measured | command |
|---|---|---|---|---|
| `m2-staged` | Milestone-2 schematics generator v2 cannot draw to the library's checks, staged in cells_m2/ outside the library (dlatpe, dlatne, rdt2, rdtg2, mux4, nand3; the error of each in docs/sequential.md) | 0 schematics | 6 schematics | `ls cells_m2/*.sch`; `git mv` one to cells/, then `knit-regs build knit_<name>_1` |
| `rf-knit-route` | where OpenROAD stops on the register file rf8x8_1w2r from our cells: cells of its set not in the library yet (staged in cells_m2/), then an error of the flow before routing (its message ID), then signal pins the detailed router finds no access point for (DRT-0073); the block's route, sign-off, STA and gate-level simulation wait for it (issue 21) | none | flow stops: DPL-0036 | `knit-regs block rf8x8_1w2r` |
| `rf-area-vs-hd` | core um^2 per bit of rf8x8_1w2r, ours over the sky130_fd_sc_hd block, as docs/reports/rf8x8.md gives it (ours from the floorplan until it routes) | <= 0.5x | 0.58x | `knit-regs block rf8x8_1w2r --report` |
| `case-mux4-tg` | generator v2 on the 4:1 TG mux (tests/cases/mux4_tg.sch): DRC 0 in both engines, LVS match | clean | RoutingError | `knit-regs build --cases knit_mux4_tg_1` |
| `case-dlat-p-en` | generator v2 on the positive clocked-inverter latch with enable (tests/cases/dlat_p_en.sch) | clean | RoutingError | `knit-regs build --cases knit_dlat_p_en_1` |
| `case-dlat-n-en` | generator v2 (thin-wire router) on the negative clocked-inverter latch with enable (tests/cases/dlat_n_en.sch) | clean | RoutingError | `knit-regs build --cases knit_dlat_n_en_1` |
| `width-buf1` | width of knit_buf_1 (generator v2, with via1 pads on its pins) | <= 3 sites | 4 sites | `knit-regs build knit_buf_1` |
| `width-vs-hd` | cells of docs/reports/gen2.md drawn wider than the sky130_fd_sc_hd cell of the same function and devices | 0 cells | 5 cells | `knit-regs bench` |
| `pin-pads` | cells of docs/reports/gen2.md drawn without a met1 via1 pad on every signal pin (the generator could not fit the pads; their pins are li1, which a block router may fail to reach past the cell's met1) | 0 cells | 9 cells | `knit-regs bench` |
| `area-wlatch-bit` | area of the write-enable latch bit (knit_wlatch_bit_1) | <= 6 um^2 | 7.51 um^2 | `knit-regs build --cases knit_wlatch_bit_1` |
| `pr-time-latch` | generator v2 place-and-route time of the 12-transistor D latch (knit_dlat_p_1), as docs/reports/gen2.md reports it (as `make test` built it: 8 cells in parallel on a shared machine) | < 30 s on one core | 209.2 s | `knit-regs bench`, then the P&R s column of docs/reports/gen2.md |
| `dense-every-cell` | library cells with a function (a Liberty function on an output) that the routed knit_dense at 70 % uses fewer than 10 times: Yosys and repair_design choose its cells (today the X1 gates, the two D latches, the write-enable bit, the TG read port and a few buffers), nothing is excluded | 0 cells | 15 cells | `knit-regs block knit_dense` |
| `m2-cmp-latch` | the D latch knit_dlatp_1 over the kit's sky130_fd_sc_hd__dlxtp_1, both extracted by Magic and simulated in one ngspice deck per corner (docs/reports/compare_hd.md): area ratio, and D->Q ratio of the mean of rise and fall at each cell's own FO4 over tt and ss | area <= 0.67x (10.06 um^2) with D->Q <= 1.2x | area 0.69x, D->Q 0.91x | `python -m knit_regs.views.compare` |
