"""Generator v2 geometry: a Placement2 and its Routing2 as a Layout on the row template."""
from __future__ import annotations

from ..placement.rows import Placement2
from ..routing.cpsat import SUPPLY_Y, Routing2
from ..model import Rect
from ..schematic.netlist import Circuit
from ..tech import layers as L
from ..tech import rules as R
from ..tech import template as T
from ..model import Label, Layout
from .draw import frame, power_labels

HL = R.LICON_1.value // 2
HG = R.POLY_1A.value // 2


def _diff_y(kind: str, w: int) -> tuple[int, int]:
    return (T.N_DIFF_TOP - w, T.N_DIFF_TOP) if kind == "n" else (T.P_DIFF_BOT, T.P_DIFF_BOT + w)


def draw(circ: Circuit, pl: Placement2, rt: Routing2) -> Layout:
    lay = frame(circ.name, pl.width)
    for kind, x0, x1, w in pl.diffs:
        y0, y1 = _diff_y(kind, w)
        lay.add(L.NDIFF if kind == "n" else L.PDIFF, x0, y0, x1, y1)
    pins: dict[str, list[Rect]] = {}
    # gates: lines, bars, pads
    for s, g in zip(pl.slots, pl.gates):
        net = (s.n or s.p).gate
        ny = _diff_y("n", s.n.w) if s.n else None
        py = _diff_y("p", s.p.w) if s.p else None
        y0 = ny[0] - R.POLY_8.value if ny else T.G2_PAD_Y[0]
        y1 = py[1] + R.POLY_8.value if py else T.G2_PAD_Y[1]
        lay.add(L.POLY, g - HG, y0, g + HG, y1, net)
        if ny:
            lay.add(L.NGATE, g - HG, ny[0], g + HG, ny[1])
        if py:
            lay.add(L.PGATE, g - HG, py[0], g + HG, py[1])
    for k, gr in enumerate(pl.groups):
        xs = [pl.gates[i] for i in gr.slots]
        pad = rt.pads.get(k, gr.pad)
        if len(xs) > 1 or abs(pad - xs[0]) > T.G2_PAD_POLY_HALF - HG:
            # the bar joins the gate lines and a pad that stands beyond them
            x0, x1 = min(xs[0], pad), max(xs[-1], pad)
            lay.add(L.POLY, x0 - HG, T.G2_PAD_Y[0], x1 + HG, T.G2_PAD_Y[1], gr.net)
        lay.add(L.POLY, pad - T.G2_PAD_POLY_HALF, T.G2_PAD_Y[0], pad + T.G2_PAD_POLY_HALF, T.G2_PAD_Y[1], gr.net)
        lay.add(L.POLYC, pad - HL, T.GATE_LICON_BOT, pad + HL, T.GATE_LICON_TOP, gr.net)
        r = lay.add(L.LI, pad - T.G2_PAD_LI_HALF, T.G2_PAD_LI_Y[0], pad + T.G2_PAD_LI_HALF, T.G2_PAD_LI_Y[1], gr.net)
        pins.setdefault(gr.net, []).append(r)
    # diffusion contacts and their stripes
    half = R.LI_1.value // 2
    for c in pl.contacts:
        licon = T.N_LICON if c.kind == "n" else T.P_LICON
        lay.add(L.NDC if c.kind == "n" else L.PDC, c.x - HL, licon[0], c.x + HL, licon[1], c.net)
        if c.net in SUPPLY_Y:
            y0, y1 = (0, T.N_LI[1]) if c.kind == "n" else (T.G2_P_LI[0], T.HEIGHT)
        else:
            y0, y1 = T.N_LI if c.kind == "n" else T.G2_P_LI
        r = lay.add(L.LI, c.x - half, y0, c.x + half, y1, c.net)
        if c.net not in SUPPLY_Y:
            pins.setdefault(c.net, []).append(r)
    for r in rt.rects:
        lay.rects.append(r)
        if r.layer == L.LI:
            pins.setdefault(r.net, []).append(r)
    cls = {"I": "input", "O": "output", "B": "inout"}
    for p in circ.signal_ports:
        shapes = pins.get(p)
        if not shapes:
            raise ValueError(f"{circ.name}: port {p} reaches no li1 shape in the layout")
        # on the pin's via1 pad where it has one (the LEF pin is what joins it on li1/met1)
        big = rt.pin_pads.get(p) or max(shapes, key=lambda r: ((r.x1 - r.x0) * (r.y1 - r.y0), -r.x0, -r.y0))
        lay.labels.append(Label(p, big.layer, big, circ.ports.index(p) + 1,
                                cls.get(circ.directions.get(p, "B"), "inout"), "signal"))
    power_labels(lay, circ.ports)
    return lay
