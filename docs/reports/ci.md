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
| background stages | 3 | 0 | 4.3 | 3 | 0 | 3.2 |
| bench report | 4 | 0 | 0.0 | 4 | 0 | 0.0 |
| block P&R + signoff | 5 | 0 | 712.2 | 5 | 0 | 368.3 |
| extracted vs kit (deck) | 6 | 1 | 334.1 | 7 | 0 | 341.5 |
| damaged copies | 41 | 1 | 21.0 | 42 | 0 | 21.4 |
| datasheets | 3 | 0 | 10.5 | 3 | 0 | 14.5 |
| dense block P&R + signoff | 7 | 0 | 593.7 | 7 | 0 | 365.5 |
| placement | 19 | 0 | 1.8 | 19 | 0 | 2.7 |
| INWE sweep | 2 | 0 | 6.8 | 2 | 0 | 7.8 |
| kit lookup | 5 | 0 | 7.5 | 5 | 0 | 8.3 |
| Liberty, OpenSTA | 18 | 0 | 930.6 | 18 | 0 | 419.2 |
| site + tracks | 2 | 0 | 0.2 | 2 | 0 | 0.3 |
| ORFS flow + signoff | 6 | 0 | 111.5 | 6 | 0 | 104.9 |
| pin access (OpenROAD) | 7 | 1 | 47.8 | 8 | 0 | 47.4 |
| pin access | 49 | 0 | 0.2 | 49 | 0 | 0.1 |
| placement/routing | 44 | 0 | 0.1 | 44 | 0 | 0.1 |
| ORFS platform | 6 | 0 | 6.3 | 6 | 0 | 6.3 |
| fill after routing | 14 | 0 | 0.0 | 14 | 0 | 0.1 |
| register file | 9 | 0 | 1.6 | 9 | 0 | 1.7 |
| test_router | 15 | 0 | 52.1 | 15 | 0 | 58.4 |
| rules vs kit | 55 | 0 | 0.0 | 55 | 0 | 0.0 |
| schematic errors | 19 | 0 | 2.4 | 19 | 0 | 2.2 |
| build, DRC, LVS | 39 | 0 | 0.3 | 39 | 0 | 0.3 |
| template | 2 | 0 | 3.3 | 2 | 0 | 6.4 |
| Verilog vs SPICE | 169 | 0 | 40.4 | 169 | 0 | 19.7 |
| views (LEF, Verilog) | 3 | 0 | 12.9 | 3 | 0 | 11.3 |
| XOR vs kit | 2 | 0 | 11.8 | 2 | 0 | 13.2 |
| generator test circuits | 29 | 0 | 1314.1 | 29 | 0 | 0.0 |
| generator v2 | 58 | 0 | 14.5 | 58 | 0 | 10.9 |
| M2 cells (latch, tri-state, mux) | 42 | 0 | 105.7 | 42 | 0 | 81.8 |
| unmet figures | 54 | 2 | 2163.4 | 56 | 0 | 1169.8 |
| total | 744 | 5 | 6511.1 | 749 | 0 | 3087.5 |
| background: cases | - | - | 3383.6 | - | - | 1590.1 |
| background: staged | - | - | 4254.3 | - | - | 1712.6 |
| background: gen2_circuits | - | - | 499.3 | - | - | 251.4 |
| background: m2_staged | - | - | 3919.9 | - | - | 1567.6 |
| wall clock | - | - | 6541.3 | - | - | 3117.6 |

The runs (issue 37), each a clean clone with `HOME=$(mktemp -d)`, both at the same time:
- 2 cores: af4cd07, `taskset -c 0,1 bash .ci/run`, 6551 s wall, 744 passed and 5 failed. The five were docs/reports/compare_hd.md and pin_access.md stale on the new layouts, their rows of docs/unmet.md (brief-m2-cmp-latch, brief-m2-rf-block), and test_damage's inner-net cut, whose netgen report now ends in the pin matching that follows the net mismatch. a7022fc fixed all five.
- 6 cores: a7022fc, `taskset -c 2-7 bash .ci/run`, 3131 s wall, 749 passed, none failed.

The 2-core run is 11 minutes inside the 120 minutes after which CI stops a run. It was 77 minutes at c0b0f1c. The new background stage that builds the staged schematics (4254 s on 2 cores) makes most of the difference, and the other run shared the machine.
