# knit-regs

Memory-oriented standard cells for SKY130 (sky130A) on a **2.04 um (6-track) row**,
shorter than the 2.72 um row of `sky130_fd_sc_hd`. Every cell is generated from an
xschem schematic: placement by Euler paths, routing on li1 and met1, a Magic layout
written in batch, and checks by Magic DRC, the kit's KLayout deck and netgen LVS.

## Set-up (fresh machine of kind `chip`)

The EDA tools (Magic, netgen, KLayout, xschem, ngspice, OpenROAD) and the kit at
`$PDK_ROOT` (default `/opt/pdk`) are already on the machine.

```
make setup     # pip install -e '.[test]'  (Python deps: matplotlib, numpy, pytest)
make           # build the library: cells + DRC/LVS, Liberty (3 corners), views, datasheets
make test      # the whole check (pytest); .ci/run calls exactly this
```

`make test` rebuilds everything it checks from source (about 7 minutes on 2 cores) and
ends with a table of stages (cells, passed, failed, seconds), also written to
`build/test_summary.md`. The committed `lib/knit_regs.lef` and `lib/knit_regs__*.lib` must
equal what `make` regenerates: LEF coordinates have 3 decimals on the 5 nm grid, every
Liberty number 4 significant digits, so a rerun is byte-identical.

## The flow, by folder

| stage | folder | what |
|---|---|---|
| source | `cells/*.sch` | xschem schematics; drives in the `knit_drives` attribute of the K block |
| rules, template | `knit_regs/tech/` | kit rule values (`rules.py`, each named by its rule ID and tested against the kit's files), the row template (`template.py`), the paper's height derivation (`derivation.py`) |
| schematic | `knit_regs/schematic/` | xschem batch netlisting, netlist -> transistor graph, input errors |
| placement | `knit_regs/placement/` | finger folding, Euler-path ordering over the N and P diffusion graphs; v2 (`rows.py`): the order search also pairs fingers and staggers split gates, exact x by CP-SAT |
| routing | `knit_regs/routing/` | v1 (`router.py`): li1 stripes and pads, met1 trunks and branches; v2 (`cpsat.py`): li1/met1 grid router solved by CP-SAT, design rules as pairwise exclusions, one flow per net |
| layout | `knit_regs/layout/` | geometry on the template, Magic Tcl writer, tap and fill cells |
| checks | `knit_regs/checks/` | KLayout deck, netgen LVS, in-place and abutment-array DRC |
| characterization | `knit_regs/characterize/` | Liberty per corner from ngspice on Magic's extraction (one process per cell and corner); the INWE sweep |
| views | `knit_regs/views/`, `lib/` | SITE LEF, tracks, cell LEF and Liberty (committed in `lib/`); Verilog with specify, SPICE, CDL, datasheets (build/) |
| blocks | `knit_regs/blocks/`, `blocks/` | OpenROAD place and route of a demo block, merged-GDS DRC and LVS |

Commands: `knit-regs template [--json]`, `knit-regs build [CELL ...] [-j N]`,
`knit-regs characterize`, `knit-regs views`, `knit-regs datasheets`, `knit-regs block`,
`knit-regs techfiles`, `knit-regs inwe`, `knit-regs bench` (times into `docs/reports/bench.md`).

## The release set

| cell | drives | what the size means |
|---|---|---|
| `knit_inv_N` | 1, 2, 4 | nfet 0.42/0.84/1.68 um, pfet 0.55/1.1/2.2 um (fingers of at most 0.42 / 0.555 um) |
| `knit_buf_N` | 1, 2, 4 | two stages; the output stage as the inverter of the same drive |
| `knit_tie_N` | 1, 2, 4 | cross-coupled tie, both `HI` and `LO`; N = device width in units of 0.42 um |
| `knit_tap_N` | 1, 2, 4 | width in sites (0.46 um); one p-tap (VGND) and one n-tap (VPWR) per site |
| `knit_fill_N` | 1, 2, 4 | width in sites |
| `knit_decap_N` | 4, 6, 9 | width in sites; the smallest decap needs 4 sites (see docs/template.md) |

Power pins use the kit's names: `VPWR`, `VGND`, `VPB` (nwell), `VNB` (p-substrate).
The tap cell ties the wells to the rails, so it has `VPWR` and `VGND` only.

## Generator v2

`knit_regs/gen2.py` places and routes a cell with OR-Tools CP-SAT (one worker,
fixed seed, deterministic time limits, so the same schematic gives the same
layout). Split gates (n and p gate on different nets) are staggered into two
half columns, each with its own upright pad (docs/template.md, "Split gates").
It tries the best slot orders at the narrowest width first and widens a cell a
site at a time; a cell it cannot route fails with the cell and the net named,
and nothing is written. `knit-regs build --gen 1|2` picks the generator
(environment `KNIT_GEN`), `knit-regs build --cases` builds the generator test
circuits of `tests/cases/*.sch` (TG muxes, latches, read ports, gates, ROM and
CAM bits; written by `tests/cases/make_cases.py`). Figures not yet reached are
listed in `docs/unmet.md`.

## Known limits

- DECAP comes in 4, 6 and 9 sites (its drive is its width); generator v2 could
  draw it in 3 sites, a 1- or 2-site decap does not fit (docs/unmet.md).
- Generator v2 does not yet route every test circuit (4:1 TG mux, positive latch
  with enable) and is slower than its 30 s target on the larger cells; the
  figures are in docs/unmet.md.  Generator v1 (`--gen 1`) is kept for
  comparison; it cannot route a 2:1 TG mux or a tri-state inverter with its own
  enable inverter.

## Documents

- `docs/template.md`: the row-height derivation and every template value with its reason.
- `docs/reports/inwe.md`: the inverse-narrow-width check (ngspice).
- `docs/reports/bench.md`, `docs/reports/characterization.md`: build, check and characterization times.
- `docs/reports/compare_hd.md`: INV/BUF against sky130_fd_sc_hd at one stated point.
- `docs/references/`: the reference papers, copied by `make references`.
