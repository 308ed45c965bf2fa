"""LEF against layout: every li1/met1 RECT of a macro's PINs and OBS lies on the
cell's drawn shapes, and every signal pin holds its label.

The layout is the cell's Magic .mag.  A LEF layer is covered by the union of the
.mag rects of every Magic type that carries it: li1 by locali and by the
contacts drawn with li1 on top (viali, ndiffc, pdiffc, polycont, psubdiffcont,
nsubdiffcont); met1 by metal1 and by the contacts that carry met1 (viali, via1).
A pin with a label must moreover lie on the shapes joined to its label (on
li1/met1 and through viali), so a pin moved onto another net's shape is caught.

    compare(lef_text, mag_path) -> list[str]     # problems; empty when they agree

lef_text may be one macro or a whole library LEF: the macro named as the .mag
(its stem) is compared.
"""
from __future__ import annotations

import re
from fractions import Fraction
from pathlib import Path

from ..tech import layers as L

COVER = L.MAG_CARRIES          # Magic type -> LEF layers it carries
LABEL_LAYER = L.MAG_LABEL_LEF
CHECKED = tuple(L.LEF_LAYER[n] for n in L.ROUTING)

Box = tuple[int, int, int, int]     # .mag units


# ------------------------------------------------------------------ .mag
def read_mag(path: Path) -> tuple[Fraction, dict[str, list[Box]], list[dict]]:
    """(um per .mag unit, LEF layer -> rects, labels) of a flat .mag; key '_joins'
    lists the contacts that join li1 to met1."""
    unit = Fraction(1, 100)                  # sky130A lambda 0.01 um before magscale
    shapes: dict[str, list[Box]] = {l: [] for l in CHECKED}
    labels: list[dict] = []
    joins: list[Box] = []          # contacts that join li1 and met1 (viali)
    layer = None
    for ln in path.read_text().splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0] == "magscale":
            unit = Fraction(1, 100) * int(t[1]) / int(t[2])
        elif t[0] == "<<":
            layer = t[1]
        elif t[0] == "rect" and layer in COVER:
            r = tuple(int(v) for v in t[1:5])
            for lef in COVER[layer]:
                shapes[lef].append(r)
            if len(COVER[layer]) > 1:
                joins.append(r)
        elif t[0] in ("rlabel", "flabel"):
            labels.append({"layer": t[1], "rect": tuple(int(v) for v in t[2:6]), "text": t[-1],
                           "cls": None})
        elif t[0] == "port" and labels and len(t) >= 4:
            labels[-1]["cls"] = t[3]                 # port <n> <sides> <class> <use>
    shapes["_joins"] = joins
    return unit, shapes, labels


# ------------------------------------------------------------------ LEF
def macro_text(lef_text: str, cell: str) -> str | None:
    m = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                  lef_text, re.M | re.S)
    return m.group(1) if m else None


def read_macro(body: str) -> tuple[dict[str, dict], list[str]]:
    """Pins -> {use, rects: [(layer, (x0, y0, x1, y1) um)]}, with OBS as pin 'OBS'; and
    geometry statements this check cannot read."""
    pins: dict[str, dict] = {}
    unread: list[str] = []
    cur = None
    layer = None
    stack: list[str] = []
    for ln in body.splitlines():
        t = ln.replace(";", " ;").split()
        if not t:
            continue
        k = t[0]
        if k == "PIN" and not stack:
            cur = pins.setdefault(t[1], {"use": "SIGNAL", "rects": []})
            stack.append("PIN")
        elif k == "OBS" and not stack:
            cur = pins.setdefault("OBS", {"use": "OBS", "rects": []})
            stack.append("OBS")
        elif k == "PORT":
            stack.append("PORT")
        elif k == "END":
            if stack:
                stack.pop()
            if not stack:
                cur, layer = None, None
        elif cur is None:
            continue
        elif k == "USE":
            cur["use"] = t[1]
        elif k == "LAYER":
            layer = t[1]
        elif k == "RECT":
            nums = [float(v) for v in t[1:] if v not in (";", "MASK")][-4:]
            x0, y0, x1, y1 = nums
            cur["rects"].append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
        elif k in ("POLYGON", "PATH", "VIA") and layer in CHECKED:
            unread.append(f"{k} on {layer}")
    return pins, unread


# ------------------------------------------------------------------ geometry
def uncovered(target: Box, cover: list[Box]) -> list[Box]:
    """Parts of target not in the union of cover (as grid cells of the compressed plane)."""
    x0, y0, x1, y1 = target
    clip = [(max(a, x0), max(b, y0), min(c, x1), min(d, y1)) for a, b, c, d in cover]
    clip = [r for r in clip if r[0] < r[2] and r[1] < r[3]]
    xs = sorted({x0, x1, *(v for r in clip for v in (r[0], r[2]))})
    ys = sorted({y0, y1, *(v for r in clip for v in (r[1], r[3]))})
    out = []
    for xa, xb in zip(xs, xs[1:]):
        for ya, yb in zip(ys, ys[1:]):
            if not any(r[0] <= xa and xb <= r[2] and r[1] <= ya and yb <= r[3] for r in clip):
                out.append((xa, ya, xb, yb))
    return out


def _touch(a: Box, b: Box) -> bool:
    """Magic connectivity: overlap, or a shared edge of positive length (not a corner)."""
    dx = min(a[2], b[2]) - max(a[0], b[0])
    dy = min(a[3], b[3]) - max(a[1], b[1])
    return (dx > 0 and dy >= 0) or (dx >= 0 and dy > 0)


def net_shapes(shapes: dict[str, list[Box]], seeds: list[tuple[str, Fraction, Fraction]]
               ) -> dict[str, list[Box]]:
    """li1/met1 rects electrically joined (on li1, met1 and through viali) to shapes
    under the seed points (layer, x, y in .mag units).  Joins through poly or
    diffusion are not followed."""
    nodes = [(l, r) for l in CHECKED for r in shapes[l]]
    joins = set(shapes.get("_joins", []))
    todo = [i for i, (l, r) in enumerate(nodes)
            if any(l == sl and _inside(x, y, r) for sl, x, y in seeds)]
    seen = set(todo)
    while todo:
        i = todo.pop()
        li, ri = nodes[i]
        for j, (lj, rj) in enumerate(nodes):
            if j in seen:
                continue
            if (lj == li and _touch(ri, rj)) or (lj != li and ri == rj and ri in joins):
                seen.add(j)
                todo.append(j)
    out: dict[str, list[Box]] = {l: [] for l in CHECKED}
    for i in seen:
        out[nodes[i][0]].append(nodes[i][1])
    return out


def _inside(x: Fraction, y: Fraction, r) -> bool:
    return r[0] <= x <= r[2] and r[1] <= y <= r[3]


def _fmt(r) -> str:
    return " ".join(f"{float(v):.3f}" for v in r)


def compare(lef_text: str, mag_path: Path) -> list[str]:
    mag_path = Path(mag_path)
    cell = mag_path.stem
    body = macro_text(lef_text, cell)
    if body is None:
        return [f"{cell}: no MACRO {cell} in the LEF"]
    unit, shapes, labels = read_mag(mag_path)
    pins, unread = read_macro(body)
    problems = [f"{cell}: {u} not checked (only RECT is read)" for u in unread]

    seeds: dict[str, list] = {}
    for lb in labels:
        if lb["layer"] in LABEL_LAYER:
            x0, y0, x1, y1 = lb["rect"]
            seeds.setdefault(lb["text"], []).append(
                (LABEL_LAYER[lb["layer"]], Fraction(x0 + x1, 2), Fraction(y0 + y1, 2)))
    for pin, p in pins.items():
        what = "OBS" if pin == "OBS" else f"pin {pin}"
        net = net_shapes(shapes, seeds[pin]) if pin in seeds else None
        for layer, r in p["rects"]:
            if layer not in CHECKED:
                continue
            g = [Fraction(str(v)) / unit for v in r]
            if any(v.denominator != 1 for v in g):
                problems.append(f"{cell}: {what} RECT {layer} {_fmt(r)} is off the layout grid")
                continue
            miss = uncovered(tuple(int(v) for v in g), shapes[layer])
            if miss:
                area = sum((c - a) * (d - b) for a, b, c, d in miss) * unit * unit
                first = tuple(v * unit for v in miss[0])
                problems.append(f"{cell}: {what} RECT {layer} {_fmt(r)} not covered by the layout's "
                                f"{layer} ({float(area):.4f} um2 uncovered, e.g. {_fmt(first)})")
            elif net is not None and uncovered(tuple(int(v) for v in g), net[layer]):
                problems.append(f"{cell}: {what} RECT {layer} {_fmt(r)} lies (partly) on {layer} "
                                f"not joined to the shape under label {pin}")

    for lb in labels:
        layer = LABEL_LAYER.get(lb["layer"])
        if layer is None:
            continue
        name = lb["text"]
        signal = lb["cls"] in (None, "signal")
        if name not in pins:
            if signal:
                problems.append(f"{cell}: label {name} on {layer} has no PIN in the LEF")
            continue
        x0, y0, x1, y1 = lb["rect"]
        cx, cy = Fraction(x0 + x1, 2) * unit, Fraction(y0 + y1, 2) * unit
        rects = [tuple(Fraction(str(v)) for v in r) for l, r in pins[name]["rects"] if l == layer]
        if not any(_inside(cx, cy, r) for r in rects):
            problems.append(f"{cell}: pin {name} does not contain its label at ({float(cx):.3f}, "
                            f"{float(cy):.3f}) on {layer}; its {layer} RECTs: "
                            + ("; ".join(_fmt(r) for r in rects) or "none"))
    for pin, p in pins.items():
        if pin != "OBS" and p["use"] == "SIGNAL" and not any(
                lb["text"] == pin and lb["layer"] in LABEL_LAYER for lb in labels):
            problems.append(f"{cell}: signal pin {pin} has no li1/met1 label in the layout")
    return problems
