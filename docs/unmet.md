# Unmet figures

The one list of figures that the project has set itself and not yet met. Each row
names the figure, the goal, the value measured now and the command that measures it.
`.ci/run` prints this list; `tests/test_unmet.py` re-measures every row and fails when a
figure has been met (remove its row) or its measured value has changed (update it).
No release is cut while a row is listed (`make release`).

Every item of the brief (../shared/brief.md, by id) is either a row `brief-<id>` here, with
what exists of it now, or built: `BRIEF_CHECKS` in knit_regs/unmet.py names the tests that show
it built.  tests/test_unmet.py fails on an id with neither, on a built item still listed, and on
a named test that does not exist.

| id | figure | goal | measured | command |
|---|---|---|---|---|
| `m2-staged` | Milestone-2 schematics staged in cells_m2/ outside the library (dlatpe, dlatne, rdt2, rdtg2, mux4, nand3): the whole check builds them as library cells (tests/test_cases_signoff.py; those not clean are rows `staged-*`); joining the library is issue 27 | 0 schematics | 6 schematics | `ls cells_m2/*.sch`; `git mv` one to cells/, then `knit-regs build knit_<name>_1` |
| `brief-m2-rf-block` | the 8x8 latch register file (brief m2-rf-block): where OpenROAD stops on the register file rf8x8_1w2r from our cells: cells of its set not in the library yet (staged in cells_m2/), then an error of the flow up to detailed placement (its message ID); once it is placed, its routing, sign-off, STA and gate-level simulation, not built yet (issue 21; the measurement stops before routing, which took longer than the flow's 1200 s guard on 2 cores). It placed from issue 36 until issue 37's layouts: detailed placement now finds no room (DPL-0036) | routed, signed off, timed, simulated | flow stops: DPL-0036 | `knit-regs block rf8x8_1w2r` |
| `rf-area-vs-hd` | core um^2 per bit of rf8x8_1w2r, ours over the sky130_fd_sc_hd block, both as the flow floorplans them now (each library's config at its utilisation) | <= 0.5x | 0.58x | `knit-regs unmet --measure rf-area-vs-hd` |
| `case-mux4-tg` | generator v2 on the 4:1 TG mux (tests/cases/mux4_tg.sch): DRC 0 in both engines, LVS match | clean | RoutingError | `knit-regs build --cases knit_mux4_tg_1` |
| `staged-dlatne` | generator v2 on the negative latch with enable (20 transistors), staged in cells_m2/dlatne.sch, with a via1 pad on every pin as a library cell: DRC 0 in both engines, LVS match | clean | RoutingError | `knit-regs build --staged knit_dlatne_1` |
| `staged-mux4` | generator v2 on the 4:1 read mux (20 transistors), staged in cells_m2/mux4.sch, with a via1 pad on every pin as a library cell: DRC 0 in both engines, LVS match | clean | RoutingError | `knit-regs build --staged knit_mux4_1` |
| `staged-rdt2` | generator v2 on the 2-port tri-state read port (12 transistors), staged in cells_m2/rdt2.sch, with a via1 pad on every pin as a library cell: DRC 0 in both engines, LVS match | clean | RoutingError | `knit-regs build --staged knit_rdt2_1` |
| `staged-rdtg2` | generator v2 on the 2-port transmission-gate read port (8 transistors), staged in cells_m2/rdtg2.sch, with a via1 pad on every pin as a library cell: DRC 0 in both engines, LVS match | clean | RoutingError | `knit-regs build --staged knit_rdtg2_1` |
| `width-buf1` | width of knit_buf_1 (generator v2, with via1 pads on its pins) | <= 3 sites | 4 sites | `knit-regs build knit_buf_1` |
| `width-vs-hd` | cells generator v2 draws (library cells and test circuits, as built now) wider than the sky130_fd_sc_hd cell of the same function and devices | 0 cells | 6 cells | `knit-regs build`, `knit-regs build --cases`, then `knit-regs unmet --measure width-vs-hd` |
| `width-vs-before` | cells generator v2 draws (library cells and test circuits, as built now) wider than at c0b0f1c, before issue 37 replaced its router (unmet.SITES_BEFORE_MAZE), or no longer clean: the maze routes no placement of the 12-transistor latch test circuit knit_dlat_n_1 at 9 sites, and the search of the whole cell by CP-SAT finds no routing of the three placements there whose maze routings came closest (issue 36's search routed another) | 0 cells | 1 cells (knit_dlat_n_1 10 sites, 9 before) | `knit-regs build`, `knit-regs build --cases`, then `knit-regs unmet --measure width-vs-before` |
| `pin-pads` | cells generator v2 draws (library cells and test circuits, as built now) without a met1 via1 pad on every signal pin (a test circuit is routed without pads first at each width and has its pads only where the maze also routes them at that width; their pins are li1, which a block router may fail to reach past the cell's met1) | 0 cells | 8 cells | `knit-regs build --cases`, then `knit-regs unmet --measure pin-pads` |
| `area-wlatch-bit` | area of the write-enable latch bit (knit_wlatch_bit_1) | <= 6 um^2 | 7.51 um^2 | `knit-regs build --cases knit_wlatch_bit_1` |
| `gen-seconds-2-6` | wall seconds generator v2 spends on its slowest 2-6 transistor cell (library cells, test circuits and staged schematics, every placement tried), one cell after another on one core, from docs/reports/generator.md (the run it names), and that cell (issue 37) | <= 2 s | 119.8 s (knit_nand3_1) | `knit-regs bench --generator`, then `knit-regs unmet --measure gen-seconds-2-6` |
| `gen-seconds-12-14` | wall seconds generator v2 spends on its slowest 12-14 transistor cell (the latches and the write-enable bit), as gen-seconds-2-6 | <= 15 s | RoutingError (knit_rdt2_1) | `knit-regs bench --generator`, then `knit-regs unmet --measure gen-seconds-12-14` |
| `gen-seconds-16-20` | the 16-20 transistor cells (the latches with enable and the 4:1 muxes of tests/cases and cells_m2/): each routes, in at most 60 s, as gen-seconds-2-6; a cell that does not route is named | <= 60 s | RoutingError (knit_dlatne_1, knit_mux4_1, knit_mux4_tg_1) | `knit-regs bench --generator`, then `knit-regs unmet --measure gen-seconds-16-20` |
| `gen-seconds-library` | wall seconds generator v2 spends on the whole library, one cell after another on one core, from docs/reports/generator.md | <= 180 s | 326 s | `knit-regs bench --generator`, then `knit-regs unmet --measure gen-seconds-library` |
| `make-2-cores` | seconds of `make` on a fresh clone pinned to 2 cores, from docs/reports/make.md (the run it names) | <= 300 s | 1157 s | `git clone`, then `taskset -c 0,1 make`; `knit-regs unmet --measure make-2-cores` |
| `early-delays` | Liberty delays (cell_rise, cell_fall) of the committed lib/ more negative than -1/10 of their input slew (tests/test_liberty.py holds every other entry to it): a delay may be negative where the output crosses 50 % before a slow input does, and this bound catches an edge measured from the wrong side. knit_rdtg1_1's enable (RWL->RBL, Z to 0) at ff_n40C_1v95, 1.5 ns enable slew and the smallest load is -0.1585 ns with the layout of issue 37's router (-0.1602 ns after issue 36 made the cell one site narrower, -0.1473 ns before; the bound is -0.15 ns) | 0 entries | 1 entry (knit_rdtg1_1 RWL->RBL cell_fall at ff_n40C_1v95) | `knit-regs characterize`, then `knit-regs unmet --measure early-delays` |
| `dense-utilisation` | highest utilisation (synthesized cells, taps and row ends over the core) at which the dense synthesized block knit_dense routes with no detailed-route violation within 30 router iterations (blocks/knit_dense/config.tcl); tests/test_dense.py signs it off at 70 %. 80 % routed clean until issue 36 made knit_webit_1 (32 instances) and knit_rdtg1_1 (32) one site narrower each; the core shrank with them and the routing at 80 % ends with detailed-route violations or global congestion (GRT-0116) | 80 % | 70 % | `knit-regs block knit_dense` |
| `dense-every-cell` | library cells with a function (a Liberty function on an output) that the routed knit_dense at 70 % uses fewer than 10 times: Yosys and repair_design choose its cells (today the X1 gates, the two D latches, the write-enable bit, the TG read port and a few buffers), nothing is excluded | 0 cells | 15 cells | `knit-regs block knit_dense` |
| `brief-m2-cmp-latch` | the D latch knit_dlatp_1 over the kit's sky130_fd_sc_hd__dlxtp_1, both extracted by Magic and simulated in one ngspice deck per corner (docs/reports/compare_hd.md): area ratio, and D->Q ratio of the mean of rise and fall at each cell's own FO4 over tt and ss | area <= 0.67x (10.06 um^2) with D->Q <= 1.2x | area 0.69x, D->Q 0.93x | `python -m knit_regs.views.compare` |
| `brief-m2-dlat-en` | the positive and negative D latches with an enable (brief m2-dlat-en) as library cells in cells/, built and signed off by CI | both in cells/ | dlatpe in cells_m2/; dlatne in cells_m2/ | `ls cells/dlatpe.sch cells/dlatne.sch` |
| `brief-m2-rport-tg` | the transmission-gate read ports, 1 and 2 ports (brief m2-rport-tg), as library cells | both in cells/ | rdtg2 in cells_m2/ | `ls cells/rdtg1.sch cells/rdtg2.sch` |
| `brief-m2-rport-tri` | the tri-state read ports, 1 and 2 ports (brief m2-rport-tri), as library cells | both in cells/ | rdt2 in cells_m2/ | `ls cells/rdt1.sch cells/rdt2.sch` |
| `brief-m2-mux4` | the 4:1 read mux (brief m2-mux4) as a library cell | in cells/ | mux4 in cells_m2/ | `ls cells/mux4.sch` |
| `brief-m3-rom-bit` | ROM bit cells programmed by a single diffusion contact (brief m3-rom-bit) | built and checked | not started (no cells/rom*.sch) | `ls cells/rom*.sch` |
| `brief-m3-precharge` | the precharged bitline cell with a keeper and its keeper-strength and noise-margin tests (brief m3-precharge) | built and checked | not started (no cells/pre*.sch) | `ls cells/pre*.sch` |
| `brief-m3-cam-bit` | the NOR-type CAM bit with XOR compare (brief m3-cam-bit) | built and checked | not started (no cells/cam*.sch) | `ls cells/cam*.sch` |
| `brief-m3-ml` | the match-line precharge and sense cell (brief m3-ml) | built and checked | not started (no cells/ml*.sch) | `ls cells/ml*.sch` |
| `brief-m3-rom-block` | the 16x8 ROM holding a code image the project writes (brief m3-rom-block) | routed, signed off, read back | not started (no blocks/rom*/) | `ls -d blocks/rom*/` |
| `brief-m3-cam-block` | the 4-entry CAM, match outputs checked by ngspice against Python vectors (brief m3-cam-block) | routed, signed off, checked | not started (no blocks/cam*/) | `ls -d blocks/cam*/` |
| `brief-f-rom-contact` | the fault: the contact of a programmed ROM bit removed in a copy, caught (brief f-rom-contact) | caught by a check | not started (no cells/rom*.sch) | `ls cells/rom*.sch` |
| `brief-f-cam-cut` | the fault: the compare node of a CAM bit cut in a copy, caught (brief f-cam-cut) | caught by a check | not started (no cells/cam*.sch) | `ls cells/cam*.sch` |
| `brief-r-lowv` | the low-supply option: the library characterised near the paper's near-threshold point (brief r-lowv); the lowest supply of knit_regs/tech/corners.py | below 1.0 V | lowest corner 1.60 V | `knit-regs unmet --measure brief-r-lowv` |
| `brief-r-6port` | a 6-port register-file variant (brief r-6port) | routed, signed off | not started (no blocks/rf*6*/) | `ls -d blocks/rf*6*/` |
