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
make           # build the library: every cell, DRC in place, LVS, abutment array -> build/
make test      # the whole check (pytest); .ci/run calls exactly this
```

## The flow, by folder

| stage | folder | what |
|---|---|---|
| source | `cells/*.sch` | xschem schematics; drives in the `knit_drives` attribute of the K block |
| rules, template | `knit_regs/tech/` | kit rule values (`rules.py`, each named by its rule ID and tested against the kit's files), the row template (`template.py`), the paper's height derivation (`derivation.py`) |
| schematic | `knit_regs/schematic/` | xschem batch netlisting, netlist -> transistor graph, input errors |
| placement | `knit_regs/placement/` | finger folding, Euler-path ordering over the N and P diffusion graphs |
| routing | `knit_regs/routing/` | li1 stripes and pads, met1 trunks and branches |
| layout | `knit_regs/layout/` | geometry on the template, Magic Tcl writer, tap and fill cells |
| checks | `knit_regs/checks/` | KLayout deck, netgen LVS, in-place and abutment-array DRC |
| views | `knit_regs/views/`, `lib/` | SITE LEF and tracks (committed in `lib/`) |

Commands: `knit-regs template [--json]`, `knit-regs build [CELL ...] [-j N]`,
`knit-regs techfiles`, `knit-regs inwe`, `knit-regs bench`.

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

## Documents

- `docs/template.md`: the row-height derivation and every template value with its reason.
- `docs/reports/inwe.md`: the inverse-narrow-width check (ngspice).
- `docs/references/`: the reference papers, copied by `make references`.
