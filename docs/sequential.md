# Latches, tri-state outputs and muxes: recognition, characterization, views, checks

Status: the machinery runs on the **pre-layout** netlists of the Milestone-2 schematics in
`cells_m2/` (staged outside `cells/` until generator v2 can draw them).  When the layouts
arrive, the same code runs on the extraction: `measure.characterize(cell_dir, corner, view)`
takes `view="pex"` (Magic's `<cell>_pex.spice`) or `view="sch"` (the schematic's
`<cell>_sch.spice`, written by `build.prelayout`); `auto` takes the extraction when present.

```
knit-regs characterize --schematics cells_m2 --lib-dir build/m2lib -j 8   # pre-layout Liberty
python -m pytest -q tests/test_m2_prelayout.py
```

## Cells in cells_m2/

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
- `three_state_disable`: the output is held at VDD/2 through 1 ohm; delay from the disabling
  edge (50 %) to the driver current falling to 10 % of its value before the edge.  Load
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

## Checks (tests/test_m2_prelayout.py)

Recognition of every family; OpenSTA reads the three corners with no warning and times a
latch -> tri-state -> mux path; Verilog compiles with and without USE_POWER_PINS; benches in
Icarus and ngspice at tt and ss (latch follows/holds, DE blocks a write, two 2-port read cells
read two bits at once, two 1-port cells on one bitline with only the selected one driving and
the bitline Z when none is); every combinational cell and the mux over all input combinations;
an independent deck per cell (data arc, enable arc, and the setup value bracketed within
+/-10 %); D and GATE swapped in a copy of the schematic fails the latch bench, naming the cell;
OpenSTA `report_power` on a toggling chain within 10 % of ngspice's supply energy.

Not yet: setup/hold of DE against the clock (the enable latches' DE has pin capacitance but no
constraint arcs), hidden power (D toggling while closed), the comparison with dlxtp_1/buf_4
(needs the layouts), double-height drivers.
