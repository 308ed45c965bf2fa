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
| `decap-sites` | width of the smallest DECAP (the user asked for X1/X2/X4). 1 site: no MOS device fits, 0.46 − 2 × diff/tap.3/2 = 0.19 um of diffusion across the site < diff/tap.2 0.36 (poly along the row) and < poly.7 + poly.1a = 0.40 (poly across). 2 sites: a pfet needs 0.14 + 0.26 (licon.5a+licon.1+licon.11) + 0.15 + 0.26 + 0.14 = 0.95 > 0.92 contacted at both sides, or with an end-cap-only gate (L ≥ diff/tap.2 0.36, Magic) 0.14 + 0.26 + 0.36 + 0.18 (HVTP grown around the gate) = 0.94 > 0.92, or turned 0.26 + 0.36 = 0.62 um of the 0.60 um p band; an nfet with an end-cap-only gate fits (0.14 + 0.26 + 0.38 + 0.14 = 0.92, tests/cases/decap_n.sch, clean, 1.84 fF at tt) but its VPWR reaches a gate only, so it leaks 0 in the models, which tests/test_liberty.py refuses for a cell with transistors; docs/template.md §5 | ≤ 2 sites | 4 sites | `knit-regs unmet --measure` |
