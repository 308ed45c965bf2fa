# Unmet figures

The one list of figures that the project has set itself and not yet met. Each row
names the figure, the goal, the value measured now and the command that measures it.
`.ci/run` prints this list; `tests/test_unmet.py` re-measures every row and fails when a
figure has been met (remove its row) or its measured value has changed (update it).
No release is cut while a row is listed (`make release`).

| id | figure | goal | measured | command |
|---|---|---|---|---|
| `route-mux2-tg` | in-cell routing of the 2:1 transmission-gate mux (tests/cases/mux2_tg.spice) | routes | RoutingError | `knit-regs unmet --measure` |
| `route-tinv-en-inv` | in-cell routing of the tri-state inverter with its own enable inverter (tests/cases/tinv_en_inv.spice) | routes | RoutingError | `knit-regs unmet --measure` |
