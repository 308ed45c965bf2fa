# Latches, tri-state outputs and muxes: recognition, characterization, views, checks

Status: generator v2 draws nine of the Milestone-2 families to every check of the library (Magic DRC 0 and KLayout DRC 0
between taps and in the abutment array, netgen LVS match); their schematics are in `cells/` and
`make` builds, characterizes (on Magic's extraction with parasitics, three corners) and writes
their LEF, Liberty, Verilog, CDL and datasheets like every Milestone-1 cell.  The other families
stay in `cells_m2/` until the generator draws them clean; the same code runs on their
**pre-layout** netlists: `measure.characterize(cell_dir, corner, view)` takes `view="pex"`
(Magic's `<cell>_pex.spice`) or `view="sch"` (the schematic's `<cell>_sch.spice`, written by
`build.prelayout`); `auto` takes the extraction when present.

```
make                                                                      # library cells
knit-regs characterize --schematics cells_m2 --lib-dir build/m2lib -j 8   # staged: pre-layout Liberty
python -m pytest -q tests/test_m2.py
```

## Library cells (cells/)

Sites of 0.46 um on the 2.04 um row; delay at tt_025C_1v80, input slew 0.1225 ns, 5 fF load
(the datasheet index's point; the rows of knit_rdt1_1, knit_nand2_2, knit_nor2_1 and the four
cells below are from build/datasheets/index.md and lib/ as `make` wrote them for issue 36).
knit_rdt1_1's enable (RWL->RBL, Z to 1 / Z to 0) at that point: 0.2500 / 0.1062 ns; disable
(0 to Z / 1 to Z): 0.0081 / 0.1156 ns.

| cell | kind | sites | area um^2 | main arc | tt rise / fall ns |
|---|---|---:|---:|---|---|
| knit_rdt1_1 | tristate | 6 | 5.630 | A->RBL | 0.2811 / 0.1104 |
| knit_wldrv_1 | logic | 4 | 3.754 | A->X | 0.1634 / 0.1665 |
| knit_wldrv_2 | logic | 5 | 4.692 | A->X | 0.1379 / 0.1720 |
| knit_wldrv_4 | logic | 7 | 6.569 | A->X | 0.1088 / 0.1447 |
| knit_wldrv_8 | logic | 12 | 11.26 | A->X | 0.1288 / 0.1527 |
| knit_nand2_1 | logic | 4 | 3.754 | A->Y | 0.1600 / 0.1098 |
| knit_nand2_2 | logic | 6 | 5.630 | A->Y | 0.1133 / 0.0755 |
| knit_nor2_1 | logic | 6 | 5.630 | A->Y | 0.1815 / 0.0999 |
| knit_nor2_2 | logic | 9 | 8.446 | A->Y | 0.1297 / 0.0775 |
| knit_and2_1 | logic | 5 | 4.692 | A->X | 0.1911 / 0.1696 |
| knit_and2_2 | logic | 6 | 5.630 | A->X | 0.1725 / 0.1764 |

Every signal pin of every library cell drawn by the generator (the cells above and below,
the inverters, buffers and tie cells) has a met1 via1 pad and two access windows
(docs/template.md, pin access; `# access: met1` in lib/knit_regs.lef), knit_rdt1_1's A, RWL
and RBL included.  The one signal pin without met1 is the antenna diode's DIODE
(knit_diode_2, `# access: li1`: an li1 stripe, layout/diode.py).  `knit-regs pin-access`
finds at least 3 OpenROAD access points on every signal pin in every orientation and offset
(docs/reports/pin_access.md).
knit_rdt1_1 is 6 sites (it was 7) and knit_nand2_2 7 (it was 6) since the windows.
Since issue 36 (the width searched downward from a routing) knit_nand2_2 and knit_rdtg1_1 are 6
sites and knit_webit_1 9 (they were 7, 7 and 10).

The four cells issue 18 brought in (tt_025C_1v80; delays at input slew 0.1225 ns and 5 fF as
above; setup and hold at the middle point of their tables, clock and data slew 0.1225 ns;
pulse width at clock slew 0.01 ns; the TG port's enable and disable at the same point):

| cell | kind | sites | area um^2 | main arc | tt rise / fall ns | setup rise / fall ns | hold rise / fall ns | min pulse ns |
|---|---|---:|---:|---|---|---|---|---|
| knit_dlatp_1 | latch | 11 | 10.32 | D->Q | 0.2327 / 0.3622 | 0.1647 / 0.1843 | -0.1638 / -0.1835 | 0.2217 |
| knit_dlatn_1 | latch | 11 | 10.32 | D->Q | 0.2331 / 0.3595 | 0.0929 / 0.3304 | -0.0920 / -0.3296 | 0.2305 |
| knit_webit_1 | latch | 9 | 8.446 | WBL->Q | 0.2309 / 0.3034 | 0.1476 / 0.1356 | -0.1467 / -0.1348 | 0.1798 |
| knit_rdtg1_1 | tristate | 6 | 5.630 | A->RBL | 0.0726 / 0.0659 | enable 0.1066 / 0.0768 | disable 0.0714 / 0.0758 | - |

## Staged in cells_m2/ (not in the library yet)

`knit-regs build --staged` draws them with a via1 pad on every pin, as library cells, and the
whole check builds them (tests/test_cases_signoff.py).  With issue 37's router (a maze router,
CP-SAT completing what it leaves), at the commit of issue 37:

| schematic | transistors | generator v2 |
|---|---:|---|
| nand3 | 6 | clean: knit_nand3_1 10 sites, knit_nand3_2 11 |
| rdtg2 | 8 | RoutingError (57 placements; CP-SAT on every net of the closest: UNKNOWN at its 20 deterministic-second limit) |
| rdt2 | 12 | RoutingError (57 placements; the same, UNKNOWN at 20) |
| dlatpe | 18 | clean: 18 sites |
| dlatne | 20 | RoutingError (59 placements; CP-SAT on every net of the closest: INFEASIBLE) |
| mux4 | 20 | RoutingError (59 placements; the same, INFEASIBLE) |

The rows `staged-*` of docs/unmet.md list the four that are not clean; joining the library is
issue 27.  Before issue 18 each ended in a RoutingError after 56 placements (nand3 after 40).

Issue 18 moved dlatp, dlatn, webit and rdtg1 into cells/.  What had stopped them: dlatp's D
and webit's WBL reached one met1 track; dlatn had two met1 holes below m1.7; rdtg1 a met1
wire below met1.6.  With the pads the library requires, the router's first search now
stops at 2 deterministic seconds per 1000 model variables instead of a flat 4 s (the
latches' models have 7,500): all four route with their pads and access windows
(docs/template.md, pin access), clean in both engines.

## The Milestone-2 schematics

| schematic | kind | drives | what |
|---|---|---|---|
| dlatp, dlatn | latch | X1 | D latch, clocked-inverter input and feedback, storage mb/m, output inverter |
| dlatpe, dlatne | latch | X1 | the same, the clock gated with DE (`knit_clock` names the clock pin) |
| webit | latch | X1 | write-enable bit: WBL written while WE; storage sb/Q cross-coupled, no buffer; Q is the read output |
| rdt1, rdt2 | tristate | X1 | 1/2-port tri-state read port: RBLn = !A while RWLn, Z otherwise |
| rdtg1, rdtg2 | tristate | X1 | 1/2-port transmission-gate read port: RBLn = A while RWLn, Z otherwise |
| mux4 | mux | X1 | 4:1 TG tree (S0 then S1), two-inverter output |
| wldrv | logic | X1, X2, X4, X8 | wordline driver, two inverters |
| nand2, nor2, nand3, and2 | logic | X1, X2 | decode gates |

## Recognition (knit_regs/schematic/behaviour.py)

Switch-level evaluation as before, plus: a conducting group that reaches no rail or input
*floats* (keeps its charge, reported Z), and every self-consistent state of the undetermined
nodes is found (a state that only rests on charge where another state drives the same nodes is
dropped: the tie cell).  One state with an output floating: a Z row (`three_state` = the
minimized Z rows; the function is minimized with them as don't-cares).  Two states that differ
on an output: a storage row.  A latch: the rows where it is transparent form a product of
literals (the enable); the clock is that literal, or the `knit_clock` pin; the other literals
become part of `data_in` with IQ (`(!DE&IQ) | (D&DE)`).  The Milestone-1 records are
unchanged (tested).  Expressions are two-level minimized (Quine-McCluskey, `logic.py`).

## Characterization (knit_regs/characterize/seqdeck.py), one ngspice process per cell and corner

- Data arcs (D->Q while open, A->RBL while enabled): as the combinational deck.
- Opening-edge arcs (GATE->Q `rising_edge`/`falling_edge`, RWL->RBL `three_state_enable`):
  the output is held (latch) or floats (tri-state) at 0, the data moves while closed, the
  enable opens; the second period gives the falling output.  50 % delays, 20-80 % transitions,
  5x5 (enable slew x load).
- `three_state_disable`: the output is held at the opposite rail through 1 ohm (at 0 while the
  driver gives 1, at VDD while it gives 0), as another driver of the bus holds it; delay from the
  disabling edge (50 %) to the driver current falling to 10 % of its value before the edge.  Held
  at VDD/2, the transmission gate of knit_rdtg1_1 (source of each device at VDD/2) turned off
  before the enable reached 50 %: -0.17 ns at 1.5 ns slew at ss.  Load
  independent (the kit's ebufn tables are too); cell_rise = 0->Z, cell_fall = 1->Z, transitions
  scalar 0 as in the kit.
- Setup and hold, by bisection inside ngspice (`while` loop, `alterparam`, `reset`, `tran`,
  `meas`): 12 halvings of a 3.5 ns bracket, transient steps of at most 5 ps (at 50 ps the capture
  point moved by ~10 ps, which the independent check caught).  Pass: 3 ns after the closing edge Q is within
  10 % of VDD of the value it must keep (the new data for setup, the old for hold).  3x3
  (clock slew x data slew), data rising (`rise_constraint`) and falling.
- Minimum pulse width of the open phase: bisection on the pulse width (50 %-50 %); pass when Q
  ends within 10 % of the new value 1.5 ns after the pulse; the larger of both data directions.
  A pulse narrower than its own ramp never reaches the rail, so the search starts at the slew
  (at 1.5 ns slew the value is that bound).
- Latch leakage: per state a 1 us transient (gear) that first writes, then averages the supply
  current over the last 100 ns (floating stack nodes need that long; an `op` of a holding latch
  may land on its metastable point).
- Internal power, every cell: supply energy of the edge window minus leakage, and on the rising
  output minus C V^2.  OpenSTA's switching power adds 1/2 C V^2 per transition, so the total per
  cycle is unchanged; fall_power no longer goes to -1/2 C V^2 at large loads.  Note: the kit's
  own sky130_fd_sc_hd Liberty *does* carry negative fall_power (inv_1 at tt: -0.294 pJ at
  0.18 pF), i.e. the +/- 1/2 C V^2 split; the new split is what issue 10 asked for.
  Small negative values (about -0.1 to -0.3 fJ) remain at fast inputs and small loads where the
  input's edge couples charge back into VDD.

## Views

Liberty: `latch ("IQ","IQN") { enable; data_in }`, `clock : true` on the clock pin,
`setup_falling/hold_falling` (or `_rising`) with `constraint_3x3` tables on the data pin,
`min_pulse_width` (`constraint_3`) on the clock, `three_state` and the enable/disable arcs.
Verilog: `always @* if (enable) IQ = data_in;`, tri-state as `assign O = (cond) ? 1'bz : f;`,
specify with edge paths, six-delay enable paths, `$setuphold` and `$width`.

## Checks (tests/test_m2.py)

Library cells on their extraction with parasitics and the committed Liberty (three corners);
staged cells on their pre-layout netlists and a Liberty of each of the three corners
characterized in a temp folder.  Recognition of every family; OpenSTA reads the three corners
with no warning and times a latch -> tri-state -> mux path at each of them (the mux still
staged); Verilog compiles with and without USE_POWER_PINS; benches in
Icarus and ngspice at tt and ss (latch follows/holds, DE blocks a write, two 2-port read cells
read two bits at once, two 1-port cells on one bitline with only the selected one driving and
the bitline Z when none is; every latch and tri-state cell is in a bench); every staged
combinational cell and the mux over all input combinations (library logic cells: tests/test_vectors.py,
on the extraction); an independent deck per cell (data arc, enable arc, and the setup value
bracketed within +/-10 %); D and GATE swapped in a copy of knit_dlatp_1 (its schematic while
staged; its layout labels, extracted again, once it is a library cell: then LVS must fail too)
fails the latch bench, naming the cell;
OpenSTA `report_power` on a toggling chain within 10 % of ngspice's supply energy at each
corner.

knit_dlatp_1 beside the kit's sky130_fd_sc_hd__dlxtp_1 (and the buffers beside buf_4), both
extracted by Magic and simulated by the same ngspice deck at tt and ss, each at its own FO4
and at 10 fF: area, D->Q, G->Q, setup (bisected in the deck) and energy per D cycle
(docs/reports/compare_hd.md, knit_regs/views/side_by_side.py; tests/test_compare_hd.py
holds the deck's kit values to the kit's Liberty).  Its goal, area <= 0.67x with D->Q
<= 1.2x, is unmet on area (docs/unmet.md, `brief-m2-cmp-latch`).

Not yet: setup/hold of DE against the clock (the enable latches' DE has pin capacitance but no
constraint arcs), hidden power (D toggling while closed), double-height drivers, the staged cells.
