# knit row template (SKY130A, 2.04 um, 6 tracks)

This document fixes the row template of the knit cells: the cell height, the
site, and every coordinate a cell may rely on (rails, diffusion bands, the gate
contact row, wells, implants, taps, pin tracks).  All numbers below are the
output of

    knit-regs template          # text tables
    knit-regs template --json   # the same, machine-readable

which evaluate `knit_regs/tech/derivation.py` (the height bounds) and
`knit_regs/tech/template.py` (the template constants), both built on the rule
values in `knit_regs/tech/rules.py` (checked against the kit's own rule files by
`tests/test_rules.py`).  Lengths are in um; in-cell y is measured from the VGND
rail centre (y = 0) to the VPWR rail centre (y = 2.04), in R0 orientation.

The minimum-height method is the one of the reference paper
(`docs/references/000_821663b5eb7a1284.txt`, Sec. II.A and II.C, eqs. 1-5),
applied to sky130A rules; the sections below only give the numbers it yields
here and where this library has to depart from it.

## 1. Height derivation

Output of `knit-regs template` (derivation part), unedited:

```
term                                    rule                                                          value (um)  sum (um)
--------------------------------------  ------------------------------------------------------------  ----------  --------
2 EN_p (psdm over p-diff)               psd.5a                                                        0.250
2 EN_n (nsdm over n-diff)               nsd.5a                                                        0.250
W_n (nfet_01v8 in areaid.standardc)     diff/tap.2                                                    0.360
W_p (pfet_01v8_hvt minimum)             pfet_01v8_hvt wmin                                            0.420
H_min,FEOL                                                                                                        1.280
4 S (li1 spacing)                       li.3                                                          0.680
3 CE (li1 pad over licon)               licon.1 + 2x0 (li.5 along the row)                            0.510
W (li1 rail, minimum width)             li.1                                                          0.170
H_min,BEOL li1                                                                                                    1.360
4 S (met1 spacing)                      met1.2                                                        0.560
3 CE (met1 pad over mcon)               mcon.1 + 2 met1.4                                             0.690
W (met1 rail, minimum width)            met1.1                                                        0.140
H_min,BEOL met1                                                                                                   1.390
2 x half poly spacing across the rails  poly.2 / 2                                                    0.210
2 x gate end-cap                        poly.8                                                        0.260
W_n                                     diff/tap.2                                                    0.360
W_p                                     pfet_01v8_hvt wmin                                            0.420
diffusion gap                           max(licon.14+licon.1+licon.9/psdm.5a, diff/tap.9+diff/tap.8)  0.595
H_min,drawn                                                                                                       1.845

binding BEOL layer: H_min,BEOL met1
paper: n = 5 tracks -> 1.70 um, width budget Wn+Wp <= 1.20 um
drawn: n = 6 tracks -> 2.04 um
```

The same bounds, term by term:

**H_min,FEOL** = 1.280 um

| term | rule | value (um) |
|---|---|---:|
| 2 EN_p (psdm over p-diff) | psd.5a | 0.250 |
| 2 EN_n (nsdm over n-diff) | nsd.5a | 0.250 |
| W_n (nfet_01v8 in areaid.standardc) | diff/tap.2 | 0.360 |
| W_p (pfet_01v8_hvt minimum) | pfet_01v8_hvt wmin | 0.420 |
| **sum** | | **1.280** |

**H_min,BEOL li1** = 1.360 um

| term | rule | value (um) |
|---|---|---:|
| 4 S (li1 spacing) | li.3 | 0.680 |
| 3 CE (li1 pad over licon) | licon.1 + 2x0 (li.5 along the row) | 0.510 |
| W (li1 rail, minimum width) | li.1 | 0.170 |
| **sum** | | **1.360** |

**H_min,BEOL met1** = 1.390 um

| term | rule | value (um) |
|---|---|---:|
| 4 S (met1 spacing) | met1.2 | 0.560 |
| 3 CE (met1 pad over mcon) | mcon.1 + 2 met1.4 | 0.690 |
| W (met1 rail, minimum width) | met1.1 | 0.140 |
| **sum** | | **1.390** |

**H_min,drawn** = 1.845 um

| term | rule | value (um) |
|---|---|---:|
| 2 x half poly spacing across the rails | poly.2 / 2 | 0.210 |
| 2 x gate end-cap | poly.8 | 0.260 |
| W_n | diff/tap.2 | 0.360 |
| W_p | pfet_01v8_hvt wmin | 0.420 |
| diffusion gap | max(licon.14+licon.1+licon.9/psdm.5a, diff/tap.9+diff/tap.8) | 0.595 |
| **sum** | | **1.845** |

### Which BEOL layer binds

Both candidate first routing layers give the same 4 S + 3 CE + W structure; the
difference is the contact pad (CE).  A met1 pad over an mcon is mcon.1 + 2 x
met1.4 = 0.17 + 2 x 0.03 = **0.23 um** (met1.5 put along the row), while an li1
pad over a licon is just licon.1 = **0.17 um** (li.5 asks for 0.08 um on one pair
of opposite sides only, which is put along the row).  Three pads make that
0.18 um difference, which outweighs li1's larger spacing (li.3 0.17 vs met1.2
0.14 um) and rail width, so **met1 binds: H_min,BEOL = 1.390 um** against
1.360 um for li1.

### The paper's bound

FEOL 1.280 um and BEOL (met1) 1.390 um give n = ceil(1.390 / 0.34) = **5 tracks,
1.70 um**, with a transistor-width budget (eq. 5) of W_n + W_p <= **1.20 um**
(1.70 - 2 x 0.125 - 2 x 0.125).  The minimum widths W_n + W_p = 0.36 + 0.42 =
0.78 um fit that budget, so by the paper's formula a 5-track row would work.

### Why 5 tracks cannot be drawn: the rule-complete bound

The paper's FEOL term counts only the implant enclosures of the two diffusions.
A drawn row also needs:

- **gate end-caps and the mirrored row.**  The poly of every gate runs poly.8
  (0.13 um) past its diffusion, and rows are mirrored about the shared rails, so
  the end-caps of this row and of its neighbour must keep poly.2 (0.21 um)
  apart: 0.13 + 0.105 = 0.235 um between each diffusion and its rail centre,
  twice per cell.
- **the n-diff to p-diff gap.**  Between the diffusions the nwell edge must lie
  diff/tap.9 (0.34 um) above the n-diffusion and diff/tap.8 (0.18 um) below the
  p-diffusion: 0.52 um.  With a row of poly contacts between the diffusions (the
  gates' contact row of this template) the gap is licon.14 + licon.1 +
  licon.9/psdm.5a = 0.19 + 0.17 + 0.235 = 0.595 um, the larger of the two.

Even **without** a poly contact between the diffusions, at minimum widths:

    2 x (0.13 + 0.105) + 0.36 + 0.42 + 0.52 = 0.47 + 0.78 + 0.52 = 1.77 um > 1.70 um

so a 5-track (1.70 um) row cannot be drawn DRC-clean with any layout style.  With
the contact row the bound is **H_min,drawn = 1.845 um** (table above), which
rounds up to **6 tracks = 2.04 um**.  The gap between the paper's bound and the
row used here is therefore 2.04 - 1.70 = 0.34 um, exactly one track, caused by
poly.8 + poly.2 (0.47 um in all) and by diff/tap.9 + diff/tap.8 or licon.14 +
licon.1 + licon.9/psdm.5a (0.52 / 0.595 um) that the formula leaves out.  For
comparison, sky130_fd_sc_hd uses 2.72 um (8 tracks).

## Split gates and the generator-v2 template

A **split gate** is a gate column whose n gate and p gate are different nets
(transmission gate, clocked inverter, tri-state inverter).  Generator v1 gives
each column one poly contact in the single gate-contact row; generator v2
(`knit_regs/gen2.py`) needs two, and the rules leave no second position in the
same column:

- Every poly licon lies in y = 0.845 .. 1.015: licon.14 (0.19) above the
  n-diffusion top (0.655) and licon.9 + psdm.5a (0.235) below the p-diffusion
  bottom (1.250) leave exactly licon.1 (0.17).  A poly contact can only move
  along x.
- The p gate's poly must reach poly.8 (0.13) below the p-diffusion, to y = 1.12.
  A pad for the n gate encloses its licon by licon.8 / licon.8a (0.05 / 0.08),
  so it reaches y = 1.065 at least.  If both gates stay in one column, the n pad
  and the p poly are 0.055 apart vertically, so they need
  sqrt(0.21^2 - 0.055^2) = 0.203 um horizontally (poly.2): the pad moves a full
  contacted pitch away.
- A jog of the n poly sideways below the pad row does not help: the jog must keep
  poly.4 (0.075) from the n-diffusion (y >= 0.73) and the p poly's jog poly.4
  below the p-diffusion (y <= 1.175 - 0.15 = 1.025); with poly.2 between the two
  jogs, 0.73 + 0.15 + 0.21 + 0.15 = 1.24 > 1.175.

So v2 **staggers** split gates: the n gate and the p gate become two half
columns, each with its own pad, and the other row's diffusion runs on under the
pad (a pad stays poly.4 clear of it: 0.765 - 0.655 = 0.11 above the n-diffusion,
1.25 - 1.095 = 0.155 below the p-diffusion).  This costs one pad pitch per split
gate, and nothing else; it was drawn and checked on every split-gate cell below
(Magic drc(full) and the kit KLayout deck, both 0).

The v2 constants (`template.py`, section "generator v2"), each from rules.py:

| name | value (um) | rule arithmetic |
|---|---:|---|
| G2_PAD_Y | 0.765 .. 1.095 | licon row 0.845 .. 1.015 +- licon.8a (0.08): the pad stands upright |
| G2_PAD_POLY_HALF | 0.135 | licon.1/2 + licon.8 (0.085 + 0.05) |
| G2_PAD_TO_PAD | 0.48 | 2 x 0.135 + poly.2 (was 0.54 with 0.33-wide lying pads) |
| G2_PAD_TO_LINE | 0.42 | 0.135 + poly.2 + poly.1a/2: a pad beside another net's gate line |
| G2_PAD_LI | 0.17 x 0.33 | li.1 wide, li.5 (0.08) above and below the licon; area = li.6 (0.0561 um^2) |
| G2_CONTACT_TO_GATE | 0.21 | licon.1/2 + licon.11 + poly.1a/2 (was 0.23, rounded to half a site) |
| G2_DIFF_END | 0.125 | licon.1/2 + licon.5a; licon.5c (0.06) holds across the finger: (0.42 - 0.17)/2 = 0.125 |
| G2_BREAK | 0.52 | 2 x 0.125 + diff/tap.3 (0.27), contact to contact |
| G2_DIFF_EDGE | 0.135 | diff/tap.3 / 2 to the cell edge |
| G2_M1_ROWS | 0.47, 0.85, 1.23, 1.60 | four met1 rows: 0.23-tall rows (mcon.1 + 2 met1.4, met1.5 put along the row) at met1.2 apart; 1.60 is met1.2 below the VPWR rail, 0.85 the lowest mcon on a pad |
| G2_P_LI | 1.285 .. 1.685 | p stripes reach the top met1 row; li.3 (0.17) to the VPWR li1 rail holds |
| G2_PIN_PAD_HALF | 0.16 x 0.13 | a pin's met1 pad: via.1a/2 + via.4a + via.5a - via.4a along x, via.1a/2 + via.4a along y: the met1 of the router's via1 (M1M2_PR), which also meets met1.6 |
| G2_PIN_PAD_Y, pin_pad_xs | 0.51, 0.85, 1.19, 1.53; site centres | a pin pad is centred on the block router's via1 grid: x a met2 track (the site is the met2 pitch, its tracks offset half a site), y the met1 track line nearest a row. Rows mirror about the rails and 2.04 = 6 met1 pitches, so the pad stays on both grids in every orientation; each pad keeps met1.2 from the rails and from other nets' met1 |

No rule was loosened.  The upright pad and the 0.21 contact-to-gate pitch are
what bring knit_inv_2 (two fingers) and knit_decap_4 to 3 sites.

Pin pads on the router's grid (issue 17).  A pad centred on an in-cell grid node
(a contact or gate column, row n or c, 40 nm off the met1 track) gave OpenROAD no
via1 on its grids: its on-grid access points fell outside the pad, so the detailed
router reached the pin with a met1 jog to the nearest met2 track, between the
cell's own 0.14 um wires.  In a synthesized decoder at 70 % utilisation that left
85 to 123 met1 shorts and spacing errors at knit_nor2_1, knit_nand2_1, knit_inv_1
and knit_and2_1 after 50 iterations.  The pad now joins the met1 of its net that
it overlaps (by met1.1 at least, so the union has no neck), and dead-end wires the
solver left are pruned, since the router lands on them too.

Pin access in the generator's model (issue 18).  Every signal pin of a cell the
generator draws is on li1 and met1: li1 where the gate pad or the diffusion stripes
are, met1 where the router lands.  The LEF names the access layer in a comment of
each pin (`# access: met1`; li1, an mcon from met1 as the kit's hd cells, for a pin
without met1: in the library only the antenna diode's DIODE, an li1 stripe drawn by
layout/diode.py).  The router's rules (routing/grid.py, `pad_sites`; the maze's
`_pin` and the CP-SAT model's `_pins` keep them, routing/solution.py checks them)
give one pad per pin, and
`ACCESS_POINTS` = 2 free windows per pin, the pad's own included.  A window is a
point of the via1 grid (site centre, met1 track line) where a pad would overlap
met1 of the pin by met1.1 with no other net's met1 or pad within met1.2: there
OpenROAD's via1 fits in every orientation and offset, so each window is an access
point.  A pin with one pad and no second window had one access point in R0 and MX
(knit_rdt1_1's A once it was drawn in 6 sites); `knit-regs pin-access` measures
what OpenROAD finds.

The router (issue 37).  A negotiated-congestion maze router (routing/maze.py,
PathFinder) routes every net over the grid's li1 and met1 elements, dearer the more
other nets use an element or one within spacing of it, and dearer for good where
nets kept sharing; met1 costs 2.5 times li1 per nm and an mcon as 750 nm of li1
(grid.py, COST_PER_NM, MCON_COST), since every met1 shape in a cell takes a track
from the block router.  The grid has a column at every contact, gate and pad place
and on every vertical met1 track line half a pitch clear of them, so a wider cell
has more room.  The maze's routing stands when routing/solution.py's `violations`
finds no rule broken; where at most two nets still break one, CP-SAT routes those
nets and their neighbours with the others fixed (cpsat.complete).  The generator
takes the narrowest width at which the maze routes a placement, then searches the
width below it with CP-SAT on every net (cpsat.exact, 2 deterministic seconds per
1000 model variables within 2 to 20), from the placement whose maze routing came
closest.


## 2. The template

`template.describe()`, as printed by `knit-regs template`:

| name | value | reason |
|---|---|---|
| height | 2.04 um = 6 tracks | rule-complete bound 1.845 um rounded up to 0.34 um tracks |
| site | knit_site 0.46 x 2.04 um | met2 pitch, as unithd |
| rails | met1 0.37 um over li1 0.17 um, mcon every site | shared by mirrored rows; li1 rail lets source stripes join without met1 |
| n diffusion | top at 0.655, widest finger 0.42 um | poly.8 + poly.2/2 from the rail |
| gate contacts | one row, licon centre y=0.930 | licon.14 above n-diff |
| p diffusion | bottom at 1.250, widest finger 0.555 um | licon.9 + psdm.5a above the poly licon |
| nwell | from y=1.030 to 2.23 | diff/tap.9 below, diff/tap.8 above |
| nsdm / psdm | split at y=1.125, full cell width | nsd.5a/psd.5a, licon.9 |
| areaid.standardc | the cell's FIXED_BBOX | Magic derives it from the abutment box |
| li1 pins | gate pads 0.37 x 0.17 in the contact row; diffusion stripes on the columns | li.5, li.6 |
| tap policy | knit TAP cells every 14 um (bound 29.08 um) | LU.2, LU.3 (15 um) |

In detail (constants of `knit_regs/tech/template.py`, values in um):

**Frame and site.**  HEIGHT = TRACKS x 0.34 = 6 x 0.34 = 2.04.  Site
`knit_site` 0.46 x 2.04 (SITE_W = 0.46, the met2 pitch of the kit tech LEF, the
same as unithd); `lib/knit_site.lef` declares it `CLASS CORE`, `SYMMETRY Y`.
Cells are a whole number of sites wide; rows alternate R0 / MX and share rails.

**Rails.**  met1 0.37 wide (RAIL_M1_HALF 0.185; 0.37 so that met1.2 holds to the
in-cell met1 row of the n contacts) over an li1 rail 0.17 wide (li.1), centred
on y = 0 and y = 2.04, with one mcon per site at the site centre (RAIL_MCON_X0 =
0.23, pitch 0.46).  The li1 rail lets source stripes reach the supply without
met1.

**n diffusion.**  DIFF_RAIL_MARGIN = poly.8 + poly.2/2 = 0.13 + 0.105 = 0.235
from the VGND rail centre; n fingers grow down from N_DIFF_TOP = 0.655, at most
N_W_MAX = 0.42 wide.

**Gate-contact row.**  One row of poly contacts for all gates, licon from
GATE_LICON_BOT = 0.845 (licon.14, 0.19 above the n-diffusion) to GATE_LICON_TOP
= 1.015, centre GATE_Y = 0.930.  Poly pad y 0.795 .. 1.065 (licon.8), half width
GATE_POLY_HALF = 0.165 (licon.1/2 + licon.8a); li1 pad half width GATE_LI_HALF =
0.185, i.e. a 0.37 x 0.17 um li1 pad.  Neighbouring gates with pads sit at least PAD_TO_PAD = 0.54 apart
(max(2 x 0.185 + li.3, 2 x 0.165 + poly.2)).

**p diffusion.**  P_DIFF_BOT = GATE_LICON_TOP + licon.9/psdm.5a = 1.015 + 0.235 =
1.250; p fingers at most P_W_MAX = 2.04 - 0.235 - 1.250 = 0.555 wide.  Together
N_W_MAX + P_W_MAX = 0.975 >= the minimum 0.36 + 0.42.

**nwell.**  From NWELL_Y = 1.030 (>= 0.655 + diff/tap.9 = 0.995 and <= 1.250 -
diff/tap.8 = 1.070) to 2.04 + 0.19 = 2.23 (NWELL_OVER_TOP), and 0.19 past the
cell sides (NWELL_OVER_SIDE) so diff/tap.8 holds at a row end.  In a mirrored
pair the nwells of the two rows merge across the shared VPWR rail.

**Implants.**  nsdm below, psdm above the split IMPLANT_Y = GATE_LICON_TOP + 0.11
= 1.125 (= P_DIFF_BOT - psd.5a, so psd.5a holds and licon.9 keeps psdm off the
poly licon), over the full cell width.  Both bands run IMPLANT_OVER_RAIL = 0.19
(nsdm.1 / 2) past the rails, so the bands of mirrored rows overlap and never meet
a neighbour's band only at a corner.

**Diffusion contacts.**  One licon per column at a fixed height: n at y 0.385 ..
0.555 (inside the narrowest finger with licon.5a), p at 1.290 .. 1.460
(P_DIFF_BOT + licon.5a); their li1 extends li.5 (0.08) along the column (n li1
0.305 .. 0.635, p li1 1.210 .. 1.540), keeping li.3 to the gate pads and the li1
rail.  Horizontally: DIFF_EDGE_MARGIN 0.14 (half of diff/tap.3 to a neighbour
cell), licon centre to gate centre CONTACT_TO_GATE 0.23, DIFF_SPACE 0.27
(diff/tap.3) at a diffusion break, DIFF_END 0.145 past an end contact, an li1
stripe passing a gate pad at CROSS_TO_GATE 0.44.

**In-cell met1 rows.**  Straps joining n and p contacts run at y 0.470 (n),
0.930 (gate), 1.375 (p); met1 half width M1_HALF = 0.115 (mcon.1/2 + met1.4).

**Tap cell implant layout.**  The tap cell (`knit_regs/layout/cells.py`) places
one p-tap (to VGND) and one n-tap (to VPWR) per site at the site centre.  psdm
runs from y = -0.19 to TAP_PSDM_TOP = IMPLANT_Y - nsdm.1 = 0.745, nsdm from 0.745
to 2.04 + 0.19; beside a logic cell the same layers then overlap or keep
nsdm.1/psdm.1 apart, never meet at a corner.  p-tap diffusion y 0.190 .. 0.620
(kept out of the mirrored row's nsdm, psd.5a below 0.745, diff/tap.11 below the
nwell), licon 0.320 .. 0.490; n-tap licon 1.375 .. 1.545 with the diffusion 0.125
beyond it along the column (licon.7, nsd.10b area), i.e. 1.250 .. 1.670, inside
the nwell by diff/tap.10.

**Pin tracks.**  li1: x offset 0.23 pitch 0.46, y offset 0.17 pitch 0.34; met1:
x and y offset 0.17 pitch 0.34 (as the kit's hd tracks); met2..met5 on the kit's
grids (`lib/knit_tracks.tcl`, from `knit-regs techfiles`).  li1 pins are the gate
pads in the contact row and the diffusion stripes on the columns.

**Tap policy.**  LU.2 / LU.3 allow 15 um from any diffusion to its tap, so taps
may be at most TAP_MAX_PITCH = 2 x 15 - 2 x 0.46 = 29.08 um apart; blocks use
TAP_PITCH = 14 um, as hd does.

## 3. Minimum transistor widths

The derivation uses W_n = 0.36 um (diff/tap.2 inside areaid.standardc) and W_p =
0.42 um (pfet_01v8_hvt minimum), because those are the geometric limits.  The
cells themselves use **W_n >= 0.42 um**: the `sky130_fd_pr__nfet_01v8` model
bins stop at W = 0.42 um at L = 0.15 um, and a 0.36 um nfet_01v8 does not
simulate (the 0.36 um nfets in sky130_fd_sc_hd are the separate
`special_nfet_01v8` model); see `docs/reports/inwe.md`.  The pfet minimum is
0.42 um (`pfet_01v8_hvt`).

## 4. Pictures

`knit_inv_2` (`build/cells/knit_inv_2/knit_inv_2.gds`), kit layer colours: the
rails at top and bottom, n diffusion below and p diffusion above the single row
of gate contacts, nwell from y = 1.03 up past the VPWR rail.

![knit_inv_2](template_inv2.png)

A window (x 27.5 .. 41.5 um, y -0.4 .. 8.56 um) of the abutment test
`build/array/knit_array.gds` (top `knit_array`, from `knit-regs build -j 8`):
mirrored rows sharing rails, cells abutting on the site grid, tap cells among
them.

![knit_array window](template_array.png)

Both were rendered with `knit_regs.views.render.render_png` (KLayout batch,
`$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp`, all hierarchy levels):

```python
render_png(Path("build/cells/knit_inv_2/knit_inv_2.gds"), "knit_inv_2", Path("docs/template_inv2.png"), 600)
render_png(Path("build/array/knit_array.gds"), "knit_array", Path("docs/template_array.png"), 1000,
           box=(27.5, -0.4, 41.5, 8.56))
```

## 5. Deviations

- **Height**: 2.04 um (6 tracks) instead of the paper's 1.70 um (5 tracks), for
  the rules listed in section 1.
- **DECAP comes in 4, 6 and 9 sites** (`knit_decap_4/6/9`), not 1 or 2.  They hold
  an n-gate tied to VPWR and a p-gate tied to VGND; their two gate contacts sit
  PAD_TO_PAD = 0.54 um apart in the single contact row, which with the diffusions
  and contacts does not fit in 2 sites.  A decap of one device was tried for 2
  sites (0.92 um).  Along the row, in um (DIFF_EDGE_MARGIN 0.14 is diff/tap.3 / 2
  on the 5 nm grid; a contacted source/drain strip is licon.5a + licon.1 + licon.11
  = 0.04 + 0.17 + 0.05 = 0.26, more than poly.7 0.25):

  | device | terms | sum |
  |---|---|---|
  | gate contacted at both sides | 0.14 + 0.26 + poly.1a 0.15 + 0.26 + 0.14 | 0.95 > 0.92 |
  | pfet, gate with one source/drain strip and three poly end-caps | 0.14 + 0.26 + L 0.36 + 0.18 | 0.94 > 0.92 |
  | nfet, the same gate | 0.14 + 0.26 + L 0.38 + 0.14 | 0.92 |

  Magic measures an end-cap edge's depth into a standard-cell gate as a width, so
  such a gate needs L >= diff/tap.2 = 0.36.  A pfet_01v8_hvt gate must also stay
  0.18 um (the HVTP that Magic grows around it) from the cell's side: drawn
  0.04 um closer, the hvtp ran into the neighbour and broke hvtp.2 in placed
  blocks.  Turned so that its poly runs along the row, the device needs
  0.26 + 0.15 + 0.26 = 0.67 um of height (0.26 + 0.36 = 0.62 with one strip),
  where the p band holds 0.60 (P_DIFF_BOT = 1.25 up to 1.85, where a mirrored
  tap's nsdm begins, IMPLANT_OVER_RAIL = 0.19 below VPWR) and the n band 0.42.
  The nfet fits: `tests/cases/decap_n.sch` (W = 0.42, L = 0.38, the poly running on
  to the cell's right edge, where it merges with its own mirror image; every other
  cell keeps its poly POLY_EDGE_MIN = 0.35 um >= poly.2 from its edge) is clean in
  both DRC engines and the abutment array, matches in LVS and gives 1.84 fF between
  the rails at tt, 0.92 fF per site (`knit_decap_4`: 2.05 fF, 0.51 fF per site);
  tests/test_signoff.py builds it.  It stays out of the release set because its
  VPWR reaches a gate only: the models give it exactly zero leakage, and
  tests/test_liberty.py holds that every cell with transistors leaks.  docs/unmet.md
  keeps the `decap-sites` row.

  **One site (0.46 um) cannot hold any MOS device.**  A neighbour's diffusion may
  come to DIFF_EDGE_MARGIN = 0.14 um from the shared edge and a diffusion of the
  cell itself to the mirror-image distance at the other side, so diff/tap.3
  (0.27) leaves at most 0.46 - 2 x 0.135 = 0.19 um of diffusion across the site.
  A transistor's diffusion is wider than that along the row in either orientation:
  with its poly running along the row, the gate's width W lies along the row and
  W >= diff/tap.2 = 0.36 um (the models start at 0.42); with its poly crossing the
  row, as in every cell, the diffusion spans at least one source/drain overhang
  poly.7 = 0.25 plus the gate length poly.1a = 0.15, i.e. 0.40 um (0.41 with a
  licon, licon.5a + licon.1 + licon.11 = 0.26; 0.26 + 0.36 = 0.62 for the
  end-cap-only gate of tests/cases/decap_n.sch).  min(0.36, 0.40) = 0.36 > 0.19, so no 1-site DECAP can be
  drawn from nfet_01v8 / pfet_01v8_hvt in this row.
- **The tap cell's X1, X2, X4 are widths in sites** (`knit_tap_1` 0.46 um, and 2
  and 4 sites), not drive strengths: one p-tap and one n-tap per site.
