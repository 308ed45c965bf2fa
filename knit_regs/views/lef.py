"""LEF abstract of a cell, from the same geometry that Magic painted.

Pins carry every li1 and met1 shape of their net (the router may land on any
of them); the li1 and met1 of internal nets become OBS.  A comment in each signal
pin names its access layer (``access_layer``; docs/template.md, pin access).  Numbers are printed
with three decimals (nm grid, 5 nm steps), rectangles sorted, so a regenerated
LEF equals the committed one byte for byte.
"""
from __future__ import annotations

from pathlib import Path

from ..model import CellRecord, Layout
from ..tech import layers as L
from ..tech import pins as P
from ..tech import template as T


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def _rect(r) -> str:
    return f"        RECT {_um(r.x0)} {_um(r.y0)} {_um(r.x1)} {_um(r.y1)} ;"


def _layers(rects, layers=L.ROUTING) -> list[str]:
    out = []
    for layer in layers:
        rs = sorted({(r.x0, r.y0, r.x1, r.y1): r for r in rects if r.layer == layer}.values(),
                    key=lambda r: (r.x0, r.y0, r.x1, r.y1))
        if rs:
            out.append(f"      LAYER {L.LEF_LAYER[layer]} ;")
            out += [_rect(r) for r in rs]
    return out


def _touch(a, b) -> bool:
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def pin_shapes(lay: Layout, pin: str) -> list:
    """The pin's li1/met1 shapes joined to its label on li1 and met1 (through mcons).
    Shapes of the net joined only through poly go to the obstructions: a router must
    not take poly for a wire.  Power pins keep all their shapes."""
    rects = [r for r in lay.rects if r.net == pin and r.layer in L.ROUTING + L.LEF_CUTS]
    seed = [lb.rect for lb in lay.labels if lb.text == pin]
    if pin in P.POWER_PINS or not seed:
        return [r for r in rects if r.layer in L.ROUTING]
    reach = [r for r in rects if r.layer == seed[0].layer and _touch(r, seed[0])]
    todo = list(reach)
    while todo:
        a = todo.pop()
        for b in rects:
            if b in reach or not _touch(a, b):
                continue
            if a.layer == b.layer or L.MCON in (a.layer, b.layer):
                reach.append(b)
                todo.append(b)
    return [r for r in reach if r.layer in L.ROUTING]


def access_layer(shapes: list) -> str:
    """Where a block router lands on a signal pin: met1 (via1 from met2, on the pin's via1
    pads) when the pin has met1, else li1 (an mcon from met1, as the kit's hd cells)."""
    return "met1" if any(r.layer == L.M1 for r in shapes) else "li1"


def macro(lay: Layout, rec: CellRecord) -> str:
    name = lay.name
    lines = [f"MACRO {name}", f"  CLASS {lay.lef_class} ;", "  ORIGIN 0.000 0.000 ;", f"  FOREIGN {name} ;",
             f"  SIZE {_um(lay.width)} BY {_um(T.HEIGHT)} ;", "  SYMMETRY X Y ;", f"  SITE {T.SITE_NAME} ;"]
    shapes = {p: pin_shapes(lay, p) for p in rec.port_names}
    for port in rec.ports:
        p = port.name
        lines += [f"  PIN {p}", f"    DIRECTION {port.direction.upper()} ;", f"    USE {P.LEF_USE.get(p, 'SIGNAL')} ;"]
        if p in P.RAILS:
            lines.append("    SHAPE ABUTMENT ;")
        elif p not in P.WELL_LAYER:
            lines.append(f"    # access: {access_layer(shapes[p])}")
        lines.append("    PORT")
        if p in P.WELL_LAYER:
            well = [lb.rect for lb in lay.labels if lb.text == p]
            lines.append(f"      LAYER {P.WELL_LAYER[p]} ;")
            lines += [_rect(r) for r in well]
        else:
            lines += _layers(shapes[p])
        lines += ["    END", f"  END {p}"]
    joined = {id(r) for rs in shapes.values() for r in rs}
    obs = _layers([r for r in lay.rects if id(r) not in joined and r.net not in P.POWER_PINS])
    obs += _layers(lay.rects, L.LEF_CUTS)
    if obs:
        lines += ["  OBS"] + obs + ["  END"]
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def cell_macro(cell_dir: Path) -> str:
    """The macro of a built cell, from its layout.json and cell.json."""
    return macro(Layout.from_json((cell_dir / "layout.json").read_text()), CellRecord.read(cell_dir))


def library(macros: list[str]) -> str:
    head = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "UNITS", "  DATABASE MICRONS 1000 ;",
            "END UNITS", ""]
    return "\n".join(head) + "\n".join(macros) + "\nEND LIBRARY\n"
