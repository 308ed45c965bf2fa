"""LEF abstract of a cell, from the same geometry that Magic painted.

Pins carry every li1 and met1 shape of their net (the router may land on any
of them); the li1 and met1 of internal nets become OBS.  Numbers are printed
with three decimals (nm grid, 5 nm steps), rectangles sorted, so a regenerated
LEF equals the committed one byte for byte.
"""
from __future__ import annotations

from ..layout.draw import Layout
from ..schematic.netlist import Circuit
from ..tech import template as T

LEF_LAYER = {"li": "li1", "m1": "met1", "nwell": "nwell", "pwell": "pwell"}
USE = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}
WELL = {"VPB": "nwell", "VNB": "pwell"}


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def _rect(r) -> str:
    return f"        RECT {_um(r.x0)} {_um(r.y0)} {_um(r.x1)} {_um(r.y1)} ;"


def _layers(rects) -> list[str]:
    out = []
    for layer in ("li", "m1"):
        rs = sorted({(r.x0, r.y0, r.x1, r.y1): r for r in rects if r.layer == layer}.values(),
                    key=lambda r: (r.x0, r.y0, r.x1, r.y1))
        if rs:
            out.append(f"      LAYER {LEF_LAYER[layer]} ;")
            out += [_rect(r) for r in rs]
    return out


def macro(lay: Layout, circ: Circuit) -> str:
    name = lay.name
    lines = [f"MACRO {name}", f"  CLASS {lay.lef_class} ;", "  ORIGIN 0.000 0.000 ;", f"  FOREIGN {name} ;",
             f"  SIZE {_um(lay.width)} BY {_um(T.HEIGHT)} ;", "  SYMMETRY X Y ;", f"  SITE {T.SITE_NAME} ;"]
    pin_nets = set(circ.ports)
    for p in circ.ports:
        direction = {"I": "INPUT", "O": "OUTPUT"}.get(circ.directions.get(p), "INOUT")
        lines += [f"  PIN {p}", f"    DIRECTION {direction} ;", f"    USE {USE.get(p, 'SIGNAL')} ;"]
        if p in ("VPWR", "VGND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        if p in WELL:
            well = [lb.rect for lb in lay.labels if lb.text == p]
            lines.append(f"      LAYER {WELL[p]} ;")
            lines += [_rect(r) for r in well]
        else:
            lines += _layers([r for r in lay.rects if r.net == p])
        lines += ["    END", f"  END {p}"]
    obs = _layers([r for r in lay.rects if r.net not in pin_nets])
    if obs:
        lines += ["  OBS"] + obs + ["  END"]
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def library(macros: list[str]) -> str:
    head = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "UNITS", "  DATABASE MICRONS 1000 ;",
            "END UNITS", ""]
    return "\n".join(head) + "\n".join(macros) + "\nEND LIBRARY\n"
