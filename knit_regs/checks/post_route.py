"""Cells that a flow may insert after routing (fill, decap, tap, antenna diode)
must carry no met1 (nor mcon or anything above) outside the two rail bands:
otherwise a filler placed under a routed wire shorts it to a supply.

Two readers of the same rule: the Magic layout of a built cell (what goes into
the GDS) and the library LEF (what the router sees).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..tech import layers as L
from ..tech import template as T

# LEF classes a flow inserts after routing, and the name parts that mark such cells
CLASSES = ("CORE SPACER", "CORE WELLTAP", "CORE ANTENNACELL")
KINDS = ("fill", "decap", "tap", "diode")
MAG_LAYERS, LEF_LAYERS = L.ABOVE_LI_MAG, L.ABOVE_LI_LEF    # mcon and above
MAG_UNIT = T.GRID      # nm per .mag unit (magscale 1 2)


@dataclass(frozen=True)
class Shape:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int    # nm


def bands() -> tuple[tuple[int, int], tuple[int, int]]:
    h = T.RAIL_M1_HALF
    return (-h, h), (T.HEIGHT - h, T.HEIGHT + h)


def outside_rails(shapes: list[Shape]) -> list[Shape]:
    """Shapes not wholly inside one rail band (y); x is free along a rail."""
    return [s for s in shapes if not any(lo <= s.y0 and s.y1 <= hi for lo, hi in bands())]


def is_insertable(name: str, lef_class: str) -> bool:
    return lef_class in CLASSES or any(f"_{k}_" in name or name.endswith(f"_{k}") for k in KINDS)


def mag_shapes(mag: Path) -> list[Shape]:
    out, layer = [], None
    for ln in Path(mag).read_text().splitlines():
        m = re.match(r"<< (\S+) >>", ln)
        if m:
            layer = m.group(1)
            continue
        t = ln.split()
        if layer in MAG_LAYERS and t and t[0] == "rect":
            x0, y0, x1, y1 = (int(v) * MAG_UNIT for v in t[1:5])
            out.append(Shape(layer, x0, y0, x1, y1))
    return out


def mag_class(mag: Path) -> str:
    m = re.search(r'string LEFclass "?([^"\n]+)"?', Path(mag).read_text())
    return m.group(1).strip() if m else ""


def lef_macros(text: str) -> dict[str, tuple[str, list[Shape]]]:
    """{macro: (CLASS, shapes on mcon and above)} from a LEF library (pins and OBS alike)."""
    out: dict[str, tuple[str, list[Shape]]] = {}
    name, cls, layer = None, "", None
    for ln in text.splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0] == "MACRO":
            name, cls, layer = t[1], "", None
            out[name] = ("", [])
        elif name and t[0] == "CLASS":
            cls = " ".join(t[1:]).rstrip(" ;")
            out[name] = (cls, out[name][1])
        elif name and t[0] == "LAYER":
            layer = t[1]
        elif name and t[0] == "RECT" and layer in LEF_LAYERS:
            x0, y0, x1, y1 = (int(round(float(v) * 1000)) for v in t[1:5])
            out[name][1].append(Shape(layer, x0, y0, x1, y1))
        elif name and t[0] == "END" and len(t) > 1 and t[1] == name:
            name = None
    return out


def check_lef(text: str) -> dict[str, list[Shape]]:
    """{macro: offending shapes} for every insertable macro of a LEF library."""
    bad = {}
    for name, (cls, shapes) in lef_macros(text).items():
        if is_insertable(name, cls):
            out = outside_rails(shapes)
            if out:
                bad[name] = out
    return bad


def check_mag(mag: Path) -> list[Shape]:
    return outside_rails(mag_shapes(mag)) if is_insertable(Path(mag).stem, mag_class(mag)) else []
