# knit-regs

Memory-oriented standard cells for SKY130 (sky130A) on a **2.04 um (6-track) row**,
shorter than the 2.72 um row of `sky130_fd_sc_hd`. Every cell is generated from an
xschem schematic: placement by Euler paths, routing on li1 and met1, a Magic layout
written in batch, and checks by Magic DRC, the kit's KLayout deck and netgen LVS.

## Set-up (fresh machine of kind `chip`)

Two commands; each installs what it needs first (`pip install -e '.[test]'`, again whenever
pyproject.toml changes):

```
make           # build the library: cells + DRC/LVS, Liberty (3 corners), views, ORFS platform, datasheets
make test      # the whole check (pytest); .ci/run calls exactly this
```

Python dependencies (pyproject.toml): matplotlib, numpy, ortools (pinned to one version: the
layouts follow the solver's search, so the committed LEF regenerates byte for byte only with
it), and pytest for the tests.  The EDA tools the tests start (make, magic, netgen, klayout,
xschem, ngspice, openroad, sta, yosys, iverilog, vvp) are already on the machine; `.ci/run`
checks each of them and names the one that is missing.  The kit is at `$PDK_ROOT` (default
`/opt/pdk`), OpenROAD-flow-scripts at `$FLOW_HOME` (default `/opt/orfs/flow`).  No Debian
package is needed beyond those tools.

`make test` rebuilds everything it checks from source (749 tests: 52 min on 6 cores at a7022fc,
109 min on 2 cores at af4cd07, with 5 failures that a7022fc fixed; docs/reports/ci.md) and ends with a table of stages (cells,
passed, failed, seconds, the stages that ran in the background beside them, and the wall
clock), also written to `build/test_summary.md`; docs/reports/ci.md keeps that table for a
run pinned to 2 cores and for one on 6 (`knit-regs bench --ci`).  The long stages that need nothing the session builds
(the generator test circuits, the staged cells' characterization, the generator-v2 circuits)
start in the background, each in its own niced process and run folder, and fill the cores the
foreground leaves idle.  `make` leaves `git status` clean: the committed `lib/knit_regs.lef`
and `lib/knit_regs__*.lib` equal what it regenerates (LEF coordinates have 3 decimals on the
5 nm grid, every Liberty number 4 significant digits), and run times go to build/, never into
a committed file.

## The flow, by folder

| stage | folder | what |
|---|---|---|
| source | `cells/*.sch` (`cells_m2/*.sch`: staged, not built) | xschem schematics; drives in the `knit_drives` attribute of the K block, the family in `knit_family` when it is not the file's name, the kind (`logic`, `latch`, `tristate`, `mux`, `tie`, `decap`, `tap`, `fill`, `diode`) in `knit_kind`, a latch's clock pin in `knit_clock` when the recognition cannot tell |
| rules, template | `knit_regs/tech/` | kit rule values (`rules.py`, each named by its rule ID and tested against the kit's files), the row template (`template.py`: frame, tracks, grid), the layer table (`layers.py`), the corners (`corners.py`), the power pins (`pins.py`), the kit's files (`kit.py`), the paper's height derivation (`derivation.py`) |
| shared | `knit_regs/paths.py`, `knit_regs/model.py` | where every file lives and which cells are built; the geometry (`Rect`, `Label`, `Layout`) and the typed record of a built cell (`CellRecord`, its `cell.json`) that later stages read |
| tools | `knit_regs/tools/` | the one place an external tool is started: a module per tool (magic, netgen with its verdict reader, klayout, ngspice, xschem, iverilog, openroad) |
| schematic | `knit_regs/schematic/` | xschem netlisting, netlist -> transistor graph, input errors, the switch-level function |
| placement | `knit_regs/placement/` | finger folding, Euler-path ordering over the N and P diffusion graphs; generator v2 (`rows.py`): the order search also pairs fingers and staggers split gates, exact x by CP-SAT |
| routing | `knit_regs/routing/` | `base.py`: the `Router` interface over one `RoutingProblem`; `rows.py`: li1 stripes and pads, met1 trunks on three rows; generator v2: `grid.py` the li1/met1 grid and its design rules as tables of element pairs, `maze.py` a negotiated-congestion (PathFinder) maze router over it, `solution.py` the rule check of a routing and its rectangles, `cpsat.py` the router's entry: the maze, then CP-SAT (one flow per net) on what it leaves |
| layout | `knit_regs/layout/` | geometry on the template, Magic Tcl writer, tap and fill cells |
| checks | `knit_regs/checks/` | KLayout deck, netgen LVS, in-place and abutment-array DRC, Verilog against SPICE, LEF against layout, XOR against the kit |
| characterization | `knit_regs/characterize/` | the ngspice deck (`deck.py`) and its run and measures (`measure.py`), one process per cell and corner; the INWE sweep |
| Liberty | `knit_regs/liberty/` | the Liberty writer and a reader |
| views | `knit_regs/views/`, `lib/` | SITE LEF, tracks, cell LEF with antenna areas (`antenna.py`) and Liberty (committed in `lib/`); Verilog with specify, SPICE, CDL, datasheets (build/) |
| platform | `platform/knit130/`, `knit_regs/views/platform.py` | the library as an OpenROAD-flow-scripts platform, written to `build/platform/knit130/` |
| blocks | `knit_regs/blocks/`, `blocks/`, `designs/knit130/` | OpenROAD place and route of a demo block, of the dense synthesized block `knit_dense` (Yosys onto our cells, `synth.py`, `dense.py`) and of the register file `rf8x8_1w2r` (`regfile.py`, `rf.py`); OpenROAD's pin access of every cell (`pin_access.py`); a design through ORFS on the platform (`orfs.py`); merged-GDS DRC and LVS |

Commands: `knit-regs template [--json]`, `knit-regs build [CELL ...] [-j N]`,
`knit-regs characterize`, `knit-regs views`, `knit-regs datasheets`, `knit-regs block [DESIGN]`,
`knit-regs pin-access [--report]` (OpenROAD's access points of every cell pin in every orientation and
offset, into `docs/reports/pin_access.md`),
`knit-regs platform`, `knit-regs orfs [DESIGN]`,
`knit-regs techfiles`, `knit-regs inwe`, `knit-regs bench` (times into `docs/reports/bench.md`; `--generator`: the generator alone, into `docs/reports/generator.md`),
`knit-regs unmet [--measure]` (the list of figures not yet met).

## The release set

| cell | drives | what the size means |
|---|---|---|
| `knit_inv_N` | 1, 2, 4 | nfet 0.42/0.84/1.68 um, pfet 0.55/1.1/2.2 um (fingers of at most 0.42 / 0.555 um) |
| `knit_buf_N` | 1, 2, 4 | two stages; the output stage as the inverter of the same drive |
| `knit_tie_N` | 1, 2, 4 | cross-coupled tie, both `HI` and `LO`; N = device width in units of 0.42 um |
| `knit_tap_N` | 1, 2, 4 | width in sites (0.46 um); one p-tap (VGND) and one n-tap (VPWR) per site |
| `knit_fill_N` | 1, 2, 4 | width in sites |
| `knit_decap_N` | 2, 4, 6, 9 | width in sites; li1 only below the rails, so a flow may insert it after routing. X2 (`cells/decap_n.sch`) is one nfet with an end-cap-only gate; X4-X9 an nfet and a pfet. One site cannot hold a transistor (docs/template.md) |
| `knit_diode_2` | 2 | width in sites; one `sky130_fd_pr__diode_pw2nd_05v5` (0.64 x 0.42 um) on `DIODE`, LEF class CORE ANTENNACELL |
| `knit_rdt1_1` | 1 | 1-port tri-state read port: RBL = !A while RWL is high, Z otherwise (`three_state`, enable and disable arcs) |
| `knit_rdtg1_1` | 1 | 1-port transmission-gate read port: RBL = A while RWL is high, Z otherwise (`three_state`) |
| `knit_dlatp_1`, `knit_dlatn_1` | 1 | D latch, transparent while GATE is high (dlatp) or GATE_N low (dlatn); Liberty `latch` group, setup, hold, minimum pulse width |
| `knit_webit_1` | 1 | write-enable bit: WBL written while WE is high; Q is the storage node (no output buffer) |
| `knit_wldrv_N` | 1, 2, 4, 8 | wordline driver, two inverters; N = drive of the output inverter as `knit_inv_N` |
| `knit_nand2_N`, `knit_nor2_N`, `knit_and2_N` | 1, 2 | decode gates; N = drive of the output stage |

Power pins use the kit's names: `VPWR`, `VGND`, `VPB` (nwell), `VNB` (p-substrate).
The tap cell ties the wells to the rails, so it has `VPWR` and `VGND` only.
Fill, decap, tap and diode cells carry no met1 outside the two rail bands (`tests/test_post_route.py`).

## Dense block knit_dense

`knit-regs block knit_dense [--utilization 0.7]` synthesizes `blocks/knit_dense/knit_dense.v` (a
5-to-32 decoder with enable, an 8-bit magnitude comparator and two zero flags behind a two-phase
latch pipeline on `le`: positive-level operand latches, negative-level result latches; and a
4 x 8 latch memory read through a tri-state bus) with Yosys onto our tt Liberty (no logic cell
excluded; `synth.py`: `tribuf` and `knit_tbuf_map.v` put the read bus on `knit_rdtg1_1`, and
`dfflibmap` runs per module so that the memory's latches become `knit_webit_1` and the others
`knit_dlatp_1`/`knit_dlatn_1`), places it with OpenROAD at the utilisation asked (cells, taps
and row ends over the core; global placement spreads them uniformly), lets `repair_design`
buffer and size it, routes it, signs off the merged GDS (Magic DRC, the kit's KLayout deck,
netgen LVS) and simulates the routed netlist against the RTL in Icarus (a step changes data or a
latch enable, never both).  `tests/test_dense.py` signs it off at 70 %: the global router plans met1 at
half its tracks (blocks/knit_cells.tcl) and the detailed router has 30 iterations
(blocks/knit_dense/config.tcl).  80 % converged in 22 until issue 36 narrowed knit_webit_1 and
knit_rdtg1_1; it is the row `dense-utilisation` of docs/unmet.md now.  Pin pads stand on the router's via1 grid (site
centre, met1 track line; docs/template.md): pads off that grid left the detailed router
met1 jogs between the cells' own wires, and the decoder never routed clean.

## Register file rf8x8_1w2r

`knit-regs block rf8x8_1w2r` writes the 8 x 8 latch register file (1 write, 2 asynchronous read
ports) from our cells (`regfile.KNIT`: `knit_webit_1` storage, two `knit_rdt1_1` read ports per
bit, NAND2/NOR2 decode, `knit_wldrv` word lines), places and routes it with the same OpenROAD script
as the sky130_fd_sc_hd comparison block (`--library hd`), signs off the merged GDS, reports pin
access, STA at tt and ss on the extracted parasitics and simulates the routed netlist against the
Python model; `--report` writes `docs/reports/rf8x8.md`. Every cell of its set is a library cell
since issue 18; detailed placement found no room at the floorplan's 80 % (DPL-0036) until issue 36
made knit_webit_1 one site narrower; it is placed now, and its routing (which ran longer than the
flow's 1200 s guard on 2 cores), sign-off, STA and simulation are issue 21's (docs/unmet.md `brief-m2-rf-block`).

## OpenROAD-flow-scripts platform

`make` (or `knit-regs platform`) writes `build/platform/knit130/`: `config.mk` (flat, sectioned as the
kit platform's), the kit's tech LEF by reference, `lef/knit_regs_merged.lef` (the SITE and every cell),
Liberty per corner, one GDS of every cell, `tapcell.tcl`, `pdn.tcl` (met1 follow-pins on the 0.37 um
rails, met4/met5 straps), `make_tracks.tcl`, `setRC.tcl`, `fastroute.tcl`. Committed sources are in
`platform/knit130/`. A user's design (an ORFS `config.mk` with `PLATFORM = knit130`) runs with:

```
make -C $FLOW_HOME DESIGN_CONFIG=/abs/path/to/config.mk PLATFORM_HOME=$PWD/build/platform WORK_HOME=$PWD/build/orfs/<design>
```

`make orfs` runs `designs/knit130/knit_lines` (delay lines, inverting ports and tie constants, ~300
logic cells) through synth, floorplan, place, CTS, route and finish, then signs off the final GDS with
Magic DRC, the kit's KLayout deck, netgen LVS and `check_antennas`; `tests/test_orfs.py` runs the same.

## Generator v2

`knit_regs/gen2.py` places the cells with OR-Tools CP-SAT and routes them with a
maze router of its own, CP-SAT completing what the maze leaves (one worker, fixed seed,
limits by count and deterministic time: the same schematic gives the same layout).
Split gates (n and p gate on different nets) are staggered into two half columns, each
with its own upright pad (docs/template.md, "Split gates").  The maze router
(`routing/maze.py`, PathFinder: every net routed, then the nets that share routed again
with the shared elements dearer, until none share) routes the placements from the
narrowest width up, and the first width at which one routes stands; where at most two nets
still break a rule, CP-SAT routes those nets and their neighbours with the others fixed.
Each width below it then gets a search of the whole cell by CP-SAT from the placement
whose maze routing came closest (`cpsat.exact`), while one routes.  Placements that differ
only by the names of their nets are routed once (issue 36).  A cell it cannot route fails with the cell and the net
named, and nothing is written. v2 draws the library: every signal pin gets a met1 pad of
via.1a with its via.4a/via.5a enclosures (it meets met1.6 alone), kept met1.2 and
mcon.2 clear of other nets, so that a block router lands via1 on it without a patch;
the cell LEF lists the mcons as obstructions. `knit-regs build --gen 1` draws with
generator 1 for comparison.
The test circuits are drawn by v2; `knit-regs build --cases` builds the generator test
circuits of `tests/cases/*.sch` (TG muxes, latches, read ports, gates, ROM and
CAM bits, written by `tests/cases/make_cases.py`). Figures not yet reached are
rows of `docs/unmet.md`; solver times are in `docs/reports/gen2.md` and `docs/reports/generator.md`.

## Unmet figures

`docs/unmet.md` is the one list of figures the project has set itself and not yet met
(for example the circuits generator v2 cannot route yet). Each row
gives the goal, the value measured now and the command that measures it; `.ci/run` prints it,
`tests/test_unmet.py` re-measures it, and `make release VERSION=x.y.z` refuses while it holds a row.
Nothing in the tests is skipped or xfailed.

The Milestone-2 schematics not yet in the library (the latches with enable, the 2-port read
ports, the 4:1 mux, NAND3) are staged in `cells_m2/`: `knit-regs build --staged` draws them
with their pins' pads as library cells (the whole check builds them; those that do not come
out clean are rows `staged-*` of docs/unmet.md), and they are checked on their pre-layout
netlists (docs/sequential.md); they are not in lib/.  The D latches,
the write-enable bit and the TG read port are library cells since issue 18.

## Documents

- `docs/template.md`: the row-height derivation and every template value with its reason.
- `docs/reports/inwe.md`: the inverse-narrow-width check (ngspice).
- `docs/reports/generator.md`: generator v2's wall and CP-SAT deterministic seconds per cell, how the routing kept was found and the met1 share of each cell, one cell after another on one core (`knit-regs bench --generator`); `docs/reports/make.md`: `make` on a fresh clone pinned to 2 cores.
- `docs/reports/bench.md`: build, check and characterization times (`knit-regs bench`); `docs/reports/characterization.md`: the characterization method; `docs/reports/ci.md`: the whole check's stage table on 2 and on 8 cores.
- `docs/reports/compare_hd.md`: INV/BUF against sky130_fd_sc_hd at one stated point (Liberty), and buf_4 and the D latch against the kit's cells, both extracted and simulated by one deck.
- `docs/references/`: the reference papers, copied by `make references`.
