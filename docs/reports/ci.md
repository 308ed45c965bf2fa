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
| bench report | 4 | 0 | 0.0 | 4 | 0 | 0.0 |
| block P&R + signoff | 5 | 0 | 1331.7 | 5 | 0 | 614.8 |
| extracted vs kit (deck) | 7 | 0 | 297.7 | 7 | 0 | 278.9 |
| damaged copies | 42 | 0 | 19.3 | 42 | 0 | 19.9 |
| datasheets | 3 | 0 | 14.1 | 3 | 0 | 13.3 |
| dense block P&R + signoff | 14 | 0 | 1507.2 | 14 | 0 | 700.3 |
| placement | 19 | 0 | 1.4 | 19 | 0 | 1.9 |
| INWE sweep | 2 | 0 | 6.1 | 2 | 0 | 7.1 |
| kit lookup | 5 | 0 | 6.1 | 5 | 0 | 8.6 |
| Liberty, OpenSTA | 13 | 0 | 771.0 | 13 | 0 | 296.8 |
| site + tracks | 2 | 0 | 0.4 | 2 | 0 | 0.2 |
| ORFS flow + signoff | 6 | 0 | 77.1 | 6 | 0 | 78.9 |
| pin access (OpenROAD) | 8 | 0 | 41.7 | 8 | 0 | 35.6 |
| pin access | 49 | 0 | 0.1 | 49 | 0 | 0.1 |
| placement/routing | 44 | 0 | 0.1 | 44 | 0 | 0.0 |
| ORFS platform | 6 | 0 | 6.1 | 6 | 0 | 4.7 |
| fill after routing | 14 | 0 | 0.0 | 14 | 0 | 0.0 |
| register file | 9 | 0 | 1.3 | 9 | 0 | 1.0 |
| rules vs kit | 55 | 0 | 0.0 | 55 | 0 | 0.0 |
| schematic errors | 19 | 0 | 2.4 | 19 | 0 | 1.4 |
| build, DRC, LVS | 39 | 0 | 0.3 | 39 | 0 | 0.3 |
| template | 2 | 0 | 3.5 | 2 | 0 | 3.5 |
| Verilog vs SPICE | 169 | 0 | 35.5 | 169 | 0 | 13.9 |
| views (LEF, Verilog) | 3 | 0 | 20.5 | 3 | 0 | 15.2 |
| XOR vs kit | 2 | 0 | 10.1 | 2 | 0 | 10.1 |
| generator test circuits | 20 | 0 | 1121.0 | 20 | 0 | 46.9 |
| generator v2 | 49 | 0 | 64.1 | 49 | 0 | 73.3 |
| M2 cells (latch, tri-state, mux) | 5 | 37 | 2.0 | 42 | 0 | 71.2 |
| unmet figures | 35 | 0 | 1.3 | 35 | 0 | 1.7 |
| total | 657 | 37 | 5342.2 | 694 | 0 | 2299.8 |
| background: cases | - | - | 5275.0 | - | - | 2153.8 |
| background: gen2_circuits | - | - | 1948.9 | - | - | 623.7 |
| background: m2_staged | - | - | 4300.1 | - | - | 972.6 |
| wall clock | - | - | 5345.6 | - | - | 2302.0 |
