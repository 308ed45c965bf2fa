# rf8x8_1w2r: the register file from our cells against sky130_fd_sc_hd

8 words x 8 bits, one write port (WA, WD, WE as write strobe), two asynchronous
read ports (RA0 -> RD0, RA1 -> RD1). The netlist is written by `knit_regs/blocks/regfile.py`;
both blocks go through the same OpenROAD script (`knit_regs/blocks/flow.tcl`: utilisation
floorplan, taps, global and detailed placement, fillers, global and detailed route, RC
extraction); the floorplans are `blocks/rf8x8_1w2r/config_knit.tcl` and `config_hd.tcl`.
Written by `knit-regs block rf8x8_1w2r --report`.

## Cells

- ours (decoder `predecode`): knit_rdt1_1 x128, knit_webit_1 x64, knit_nor2_1 x24, knit_inv_2 x17, knit_wldrv_4 x16, knit_nand2_1 x14, knit_wldrv_2 x8
- hd (decoder `nand3`): sky130_fd_sc_hd__ebufn_2 x128, sky130_fd_sc_hd__dlxtp_1 x64, sky130_fd_sc_hd__nand3_1 x24, sky130_fd_sc_hd__buf_4 x24, sky130_fd_sc_hd__inv_1 x10, sky130_fd_sc_hd__nor2_1 x8

Ours: NAND2 predecode of the two low address bits (and of the high bit with WE for the
write), NOR2 word selects (active high), wordline drivers (X4 read, X2 write); the
write-enable latch bit `knit_webit_1` stores !WD (WD is inverted once per bit) and two
one-port tri-state read ports `knit_rdt1_1` per bit (RBL = !A while RWL is high) invert it
back onto RD0/RD1. hd: per-word NAND3 decode, NOR2 write gate, buf_4 wordline drivers,
dlxtp_1 storage, two ebufn_2 per bit.

## Our block does not route yet

Measured with `knit_webit_1` built (DRC and LVS clean, characterized at tt and ss) from
`cells_m2/webit.sch` by the library's generator in a work tree; the Milestone-2 branch has since
staged it in cells_m2/ for this same pin-access failure (docs/sequential.md), so from a fresh
clone `knit-regs block rf8x8_1w2r` stops one step earlier: `knit_webit_1` is not in lib/
(docs/unmet.md `brief-m2-rf-block`). tests/test_regfile.py then takes its views pre-layout.

OpenROAD's detailed router stops in pin access: no access point for `knit_webit_1/WBL` (DRT-0073, 4 messages, the first:
`[ERROR DRT-0073] No access point for bit0_0/WBL (knit_webit_1).`). The pin is an li1 pad without a met1 via1 pad (docs/reports/gen2.md,
unmet row `pin-pads`) under the cell's own met1 of another net, so no mcon with its met1
landing fits on it.
The floorplan (core area at the configured utilisation) is measured; every routed figure
waits for that pin (docs/unmet.md, `brief-m2-rf-block`). Before routing, our netlist reads back
every word with our Verilog models and is timed by OpenSTA with our Liberty
(tests/test_regfile.py).

## Comparison

| figure | ours | hd | ours/hd |
|---|---:|---:|---:|
| core area (um^2), ours: floorplan | 1931.2 | 3337.0 | 0.58 |
| core um^2 per bit | 30.18 | 52.14 | 0.58 |
| cell area (um^2, logic cells) | 1639.4 | 2770.2 | 0.59 |
| utilisation (logic cells / core) | 84.9 % | 83.0 % |  |
| logic cells | 271 | 258 |  |
| detailed-route violations | stopped: DRT-0073 | 0 |  |
| pin access: fewest access points of a signal pin | 0 | 8 |  |
| pin access: signal pins with < 2 access points | knit_webit_1/WBL | 0 |  |
| worst read path RA -> RD at tt_025C_1v80 (ns) | not routed | 1.010 |  |
| worst read path RA -> RD at ss_100C_1v60 (ns) | not routed | 1.740 |  |
| write path (WA/WD/WE to a latch) at tt_025C_1v80 (ns) | not routed | 0.690 |  |
| write path (WA/WD/WE to a latch) at ss_100C_1v60 (ns) | not routed | 1.286 |  |
| routed wirelength (um) | not routed | 7055 |  |
| gate-level simulation mismatches (routed netlist) | not routed | 0 |  |

Goals (issue 11): core um^2 per bit <= 0.5x hd's: 0.58x (not met, docs/unmet.md); the logic cells alone take 25.62 um^2 per bit (0.49x hd's core per bit).
Worst read path <= 1.2x hd's: not measured after routing (our block is not routed); before routing 1.18x at the worse corner (table below).

Timing: OpenSTA on the routed logic netlist with the SPEF of OpenROAD's RC extraction
(`extract_parasitics`, the sky130hd platform's rules), inputs 0.1 ns slew, outputs 5 fF;
read = the worst path from RA0/RA1 to RD0/RD1, write = the worst path from WA/WD/WE to a
storage cell's data or gate pin.

Before routing (the generated netlists, no wire parasitics, same SDC), for both libraries:

| corner | read ours (ns) | read hd (ns) | ours/hd | write ours (ns) | write hd (ns) |
|---|---:|---:|---:|---:|---:|
| tt_025C_1v80 | 0.754 | 0.641 | 1.18 | 0.661 | 0.417 |
| ss_100C_1v60 | 1.204 | 1.112 | 1.08 | 1.051 | 0.753 |

- tt_025C_1v80: hd read `RA0[1] -> RD0[3]`, write `WA[1] -> bit1_0/GATE`
- ss_100C_1v60: hd read `RA0[1] -> RD0[3]`, write `WA[1] -> bit1_0/GATE`

## Pin access

Access points found by OpenROAD's detailed router (pin-access analysis) per master pin;
a signal pin with fewer than 2 fails.
Ours: the router stops at the pins it cannot reach; those are listed with 0 (the other
pins get their count once it routes).

| library | cell | pin | access points |
|---|---|---|---:|
| ours | knit_webit_1 | WBL | 0 |
| hd | sky130_fd_sc_hd__buf_4 | A | 16 |
| hd | sky130_fd_sc_hd__buf_4 | X | 8 |
| hd | sky130_fd_sc_hd__dlxtp_1 | D | 36 |
| hd | sky130_fd_sc_hd__dlxtp_1 | GATE | 18 |
| hd | sky130_fd_sc_hd__dlxtp_1 | Q | 8 |
| hd | sky130_fd_sc_hd__ebufn_2 | A | 40 |
| hd | sky130_fd_sc_hd__ebufn_2 | TE_B | 16 |
| hd | sky130_fd_sc_hd__ebufn_2 | Z | 22 |
| hd | sky130_fd_sc_hd__inv_1 | A | 64 |
| hd | sky130_fd_sc_hd__inv_1 | Y | 12 |
| hd | sky130_fd_sc_hd__nand3_1 | A | 64 |
| hd | sky130_fd_sc_hd__nand3_1 | B | 16 |
| hd | sky130_fd_sc_hd__nand3_1 | C | 36 |
| hd | sky130_fd_sc_hd__nand3_1 | Y | 16 |
| hd | sky130_fd_sc_hd__nor2_1 | A | 12 |
| hd | sky130_fd_sc_hd__nor2_1 | B | 12 |
| hd | sky130_fd_sc_hd__nor2_1 | Y | 12 |
