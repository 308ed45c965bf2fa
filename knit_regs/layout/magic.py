"""Write a Layout as a Magic Tcl script (tools/magic.py runs it).

One Magic session per cell paints the cell, saves the .mag, runs full DRC,
extracts (LVS netlist and a netlist with parasitic capacitance) and writes the
GDS, so the kit's tech file is loaded once per cell.
"""
from __future__ import annotations

from ..model import Layout
from ..tech import layers as L
from ..tech import template as T
from ..tools.magic import DRC_PROC

UNIT = T.GRID   # nm per Magic internal unit (magscale 1 2 on sky130A)


def _um(v: int) -> str:
    return f"{v / 1000:.3f}um"


def _box(x0, y0, x1, y1) -> str:
    return f"box {_um(x0)} {_um(y0)} {_um(x1)} {_um(y1)}"


def paint_script(lay: Layout) -> list[str]:
    # the standard-cell transistor types (scnfet, scpfethvt) are locked in the tech file
    out = [f"load {lay.name} -silent", "drc off", "tech unlock *", "snap internal", "select top cell"]
    for layer in L.PAINT_ORDER:
        for r in lay.rects:
            if r.layer == layer:
                out.append(f"{_box(r.x0, r.y0, r.x1, r.y1)}; paint {layer}")
    off = [r for r in lay.rects if any(v % UNIT for v in (r.x0, r.y0, r.x1, r.y1))]
    if off:      # Magic would snap them silently and the LEF would disagree with the GDS
        raise ValueError(f"{lay.name}: shapes off the {UNIT} nm grid: {off[:3]}")
    unknown = {r.layer for r in lay.rects} - set(L.PAINT_ORDER)
    if unknown:
        raise ValueError(f"{lay.name}: unknown layers {sorted(unknown)}")
    for lb in sorted(lay.labels, key=lambda l: l.port):
        r = lb.rect
        out += [f"{_box(r.x0, r.y0, r.x1, r.y1)}",
                f"label {lb.text} FreeSans 0 0 0 0 center {lb.layer}",
                f"port make {lb.port}", f"port class {lb.cls}", f"port use {lb.use}"]
    out.append(f'property FIXED_BBOX "0 0 {lay.width // UNIT} {lay.height // UNIT}"')
    for layer, boxes in sorted(lay.hints.items()):
        vals = " ".join(f"{x0 // UNIT} {y0 // UNIT} {x1 // UNIT} {y1 // UNIT}" for x0, y0, x1, y1 in boxes)
        out.append(f"property MASKHINTS_{layer} {vals}")    # separate words, .mag units
    out += [f'property LEFclass "{lay.lef_class}"', f'property LEFsite {T.SITE_NAME}', 'property LEFsymmetry "X Y"']
    return out


def check_script(name: str, lvs_spice: str, pex_spice: str, gds: str) -> list[str]:
    return [DRC_PROC, "knit_drc",
            "select top cell", "extract do local", "extract all",
            "ext2spice lvs", f"ext2spice -o {lvs_spice}",
            "ext2spice lvs", "ext2spice cthresh 0", f"ext2spice -o {pex_spice}",
            f"gds write {gds}"]
