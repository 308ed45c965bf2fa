# Unmet figures

The one list of figures that the project has set itself and not yet met. Each row
names the figure, the goal, the value measured now and the command that measures it.
`.ci/run` prints this list; `tests/test_unmet.py` re-measures every row and fails when a
figure has been met (remove its row) or its measured value has changed (update it).
No release is cut while a row is listed (`make release`).

| id | figure | goal | measured | command |
|---|---|---|---|---|
| `case-mux4-tg` | generator v2 on the 4:1 TG mux (tests/cases/mux4_tg.sch): DRC 0 in both engines, LVS match | clean | RoutingError | `knit-regs build --cases knit_mux4_tg_1` |
| `case-dlat-p-en` | generator v2 on the positive clocked-inverter latch with enable (tests/cases/dlat_p_en.sch) | clean | RoutingError | `knit-regs build --cases knit_dlat_p_en_1` |
| `width-buf1` | width of knit_buf_1 as the library draws it (generator 1; v2 draws it in 4 sites) | <= 3 sites | 5 sites | `knit-regs build knit_buf_1` |
| `width-inv2` | width of knit_inv_2 as the library draws it (generator 1; v2 draws it in 3 sites) | <= 3 sites | 4 sites | `knit-regs build knit_inv_2` |
| `pin-tracks-v2` | signal pins of the library's logic cells, drawn by generator v2, reachable on fewer than two met1 tracks (with them OpenROAD finds no access point for some in blocks/knit_demo, DRT-0073; so the library stays on generator 1) | 0 pins | 6 pins on one track | `knit-regs unmet --measure` |
| `area-wlatch-bit` | area of the write-enable latch bit (knit_wlatch_bit_1) | <= 6 um^2 | 6.57 um^2 | `knit-regs build --cases knit_wlatch_bit_1` |
| `pr-time-latch` | generator v2 place-and-route time of the 12-transistor D latch (knit_dlat_p_1), as docs/reports/gen2.md reports it (measured with 5 cells building in parallel; every case's time is there) | < 30 s on one core | 75.1 s | `knit-regs build --cases -j 5`, then seconds.place_route in its result.json |
