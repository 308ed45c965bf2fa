# The whole check: seconds per stage

Written by `knit-regs bench --ci` from the stage tables that `make test` prints and writes to
build/test_summary.md (tests/conftest.py), one per run: a clean clone, `.ci/run` with HOME set
to an empty folder, pinned to the cores named (`taskset`).  A stage's seconds are the sum of its
tests' times, the fixtures they start included (the library build is counted in the first stage
that needs it); the background stages run beside the foreground, so they are not in the total;
the wall clock is the whole check's.

| stage | passed (2 cores) | failed (2 cores) | s (2 cores) | passed (6 cores) | failed (6 cores) | s (6 cores) |
|---|---:|---:|---:|---:|---:|---:|
| antenna views | 7 | 0 | 0.0 | 7 | 0 | 0.0 |
| background stages | 3 | 0 | 3.1 | 3 | 0 | 3.0 |
| bench report | 4 | 0 | 0.0 | 4 | 0 | 0.0 |
| block P&R + signoff | 5 | 0 | 648.5 | 5 | 0 | 339.8 |
| extracted vs kit (deck) | 7 | 0 | 211.7 | 7 | 0 | 212.0 |
| damaged copies | 42 | 0 | 13.0 | 42 | 0 | 14.7 |
| datasheets | 3 | 0 | 9.5 | 3 | 0 | 10.4 |
| dense block P&R + signoff | 7 | 0 | 341.5 | 7 | 0 | 216.3 |
| placement | 19 | 0 | 1.4 | 19 | 0 | 1.0 |
| INWE sweep | 2 | 0 | 5.9 | 2 | 0 | 4.5 |
| kit lookup | 5 | 0 | 5.6 | 5 | 0 | 4.7 |
| Liberty, OpenSTA | 12 | 1 | 631.9 | 18 | 0 | 216.9 |
| site + tracks | 2 | 0 | 0.2 | 2 | 0 | 0.2 |
| ORFS flow + signoff | 6 | 0 | 67.4 | 6 | 0 | 66.5 |
| pin access (OpenROAD) | 8 | 0 | 27.9 | 8 | 0 | 30.4 |
| pin access | 49 | 0 | 0.1 | 49 | 0 | 0.1 |
| placement/routing | 44 | 0 | 0.1 | 44 | 0 | 0.1 |
| ORFS platform | 6 | 0 | 4.8 | 6 | 0 | 5.8 |
| fill after routing | 14 | 0 | 0.0 | 14 | 0 | 0.0 |
| register file | 9 | 0 | 1.2 | 9 | 0 | 1.2 |
| rules vs kit | 55 | 0 | 0.0 | 55 | 0 | 0.0 |
| schematic errors | 19 | 0 | 1.7 | 19 | 0 | 1.4 |
| build, DRC, LVS | 39 | 0 | 0.2 | 39 | 0 | 0.2 |
| template | 2 | 0 | 2.6 | 2 | 0 | 2.9 |
| Verilog vs SPICE | 169 | 0 | 32.5 | 169 | 0 | 10.7 |
| views (LEF, Verilog) | 3 | 0 | 15.6 | 3 | 0 | 20.6 |
| XOR vs kit | 2 | 0 | 6.4 | 2 | 0 | 7.9 |
| generator test circuits | 20 | 0 | 793.7 | 20 | 0 | 0.0 |
| generator v2 | 58 | 0 | 28.1 | 58 | 0 | 32.6 |
| M2 cells (latch, tri-state, mux) | 42 | 0 | 61.2 | 42 | 0 | 49.6 |
| unmet figures | 46 | 1 | 1712.5 | 48 | 0 | 1284.8 |
| total | 709 | 2 | 4628.4 | 717 | 0 | 2538.5 |
| background: cases | - | - | 2826.9 | - | - | 1087.4 |
| background: gen2_circuits | - | - | 799.5 | - | - | 381.6 |
| background: m2_staged | - | - | 2507.1 | - | - | 631.9 |
| wall clock | - | - | 4630.2 | - | - | 2541.5 |

The runs (issue 36): the 2-core run is c0b0f1c (`taskset -c 0,1`, 4636 s wall; 2 failed: the
Liberty bound that ba1d901 turned into the row early-delays, and the register file's row, whose
measurement routed the block and hit the flow's 1200 s guard; a9c49c5 stops that measurement
before routing).  The 6-core run is ba1d901 (`taskset -c 2-7`, 2549 s wall, 717 passed), with
other jobs on cores 0 and 1 for part of it.
