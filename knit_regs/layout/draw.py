"""Layout: turn a placement and its routing into Magic layers, labels and
properties on the row template.  Pure geometry; magic.py writes it out.
"""
from __future__ import annotations

from ..model import Label, Layout, Rect
from ..placement.placer import Placement
from ..routing.base import Routing
from ..routing.base import gate_groups
from ..schematic.netlist import Circuit
from ..tech import layers as L
from ..tech import pins as P
from ..tech import rules as R
from ..tech import template as T

H = T.HEIGHT
HALF_LICON = R.LICON_1.value // 2


# --------------------------------------------------------------------------- frame
def frame(name: str, width: int, implants: bool = True) -> Layout:
    """Rails, wells, implant and areaid hints common to every cell of the row."""
    lay = Layout(name, width)
    for net, y in sorted(P.RAIL_Y.items()):
        lay.add(L.LI, 0, y - T.RAIL_LI_HALF, width, y + T.RAIL_LI_HALF, net)
        lay.add(L.M1, 0, y - T.RAIL_M1_HALF, width, y + T.RAIL_M1_HALF, net)
        for x in range(T.RAIL_MCON_X0, width, T.RAIL_MCON_PITCH):
            lay.add(L.MCON, x - HALF_LICON, y - HALF_LICON, x + HALF_LICON, y + HALF_LICON, net)
    lay.add(L.NWELL, -T.NWELL_OVER_SIDE, T.NWELL_Y, width + T.NWELL_OVER_SIDE, H + T.NWELL_OVER_TOP, P.VPB)
    lay.add(L.PWELL, 0, 0, width, T.NWELL_Y - R.DIFFTAP_9.value // 2, P.VNB)
    lay.hints[L.HINT_STDCELL] = [(0, 0, width, H)]
    if implants:
        o = T.IMPLANT_OVER_RAIL
        lay.hints[L.HINT_NSDM] = [(0, -o, width, T.IMPLANT_Y)]
        lay.hints[L.HINT_PSDM] = [(0, T.IMPLANT_Y, width, H + o)]
        lay.hints[L.HINT_HVTP] = [(0, T.NWELL_Y, width, H + o)]
    return lay


def power_labels(lay: Layout, ports: list[str]) -> None:
    shapes = {P.VGND: Rect(L.M1, 0, -T.RAIL_M1_HALF, lay.width, T.RAIL_M1_HALF),
              P.VPWR: Rect(L.M1, 0, H - T.RAIL_M1_HALF, lay.width, H + T.RAIL_M1_HALF),
              P.VPB: Rect(L.NWELL, 0, T.NWELL_Y, lay.width, H + T.NWELL_OVER_TOP),
              P.VNB: Rect(L.PWELL, 0, 0, lay.width, T.NWELL_Y - R.DIFFTAP_9.value // 2)}
    for p in ports:
        if p in shapes:
            r = shapes[p]
            lay.labels.append(Label(p, r.layer, r, ports.index(p) + 1, "inout", P.MAGIC_USE[p]))


# --------------------------------------------------------------------------- logic cells
def draw(circ: Circuit, pl: Placement, rt: Routing) -> Layout:
    lay = frame(circ.name, pl.width)
    _diffusion(lay, pl)
    _gates(lay, pl, rt, circ.signal_ports)
    pins = _contacts(lay, pl, rt)
    for r in rt.m1 + rt.mcon:
        lay.rects.append(r)
    _port_labels(lay, circ, pins)
    power_labels(lay, circ.ports)
    return lay


def _diffusion(lay: Layout, pl: Placement) -> None:
    for kind, x0, x1, w in pl.diffs:
        y0, y1 = _diff_y(kind, w)
        lay.add(L.NDIFF if kind == "n" else L.PDIFF, x0, y0, x1, y1)


def _diff_y(kind: str, w: int) -> tuple[int, int]:
    return (T.N_DIFF_TOP - w, T.N_DIFF_TOP) if kind == "n" else (T.P_DIFF_BOT, T.P_DIFF_BOT + w)


def _gates(lay: Layout, pl: Placement, rt: Routing, ports: list[str]) -> None:
    hg = R.POLY_1A.value // 2
    for s, g in zip(pl.slots, pl.gates):
        ny = _diff_y("n", s.n.w) if s.n else None
        py = _diff_y("p", s.p.w) if s.p else None
        y0 = ny[0] - R.POLY_8.value if ny else T.GATE_POLY_Y[0]
        y1 = py[1] + R.POLY_8.value if py else T.GATE_POLY_Y[1]
        net = s.gate_nets[0]
        lay.add(L.POLY, g - hg, y0, g + hg, y1, net)
        lay.add(L.POLY, g - T.GATE_POLY_HALF, T.GATE_POLY_Y[0], g + T.GATE_POLY_HALF, T.GATE_POLY_Y[1], net)
        lay.add(L.POLYC, g - HALF_LICON, T.GATE_LICON_BOT, g + HALF_LICON, T.GATE_LICON_TOP, net)
        if ny:
            lay.add(L.NGATE, g - hg, ny[0], g + hg, ny[1])
        if py:
            lay.add(L.PGATE, g - hg, py[0], g + hg, py[1])
    for net, xs in gate_groups(pl):          # neighbouring gates of one net share a bar
        if len(xs) > 1:
            lay.add(L.POLY, xs[0], T.GATE_POLY_Y[0], xs[-1], T.GATE_POLY_Y[1], net)
    for r in gate_pads(pl, rt, ports):
        lay.rects.append(r)


def gate_pads(pl: Placement, rt: Routing, ports: list[str]) -> list[Rect]:
    """li1 of the gate-contact row.  Pads of input ports grow into free room
    (li.3 from other pads, crossing stripes and the cell edge), and send tabs
    into the n and p rows between the contact stripes, so that a router finds
    more than one track on which to land."""
    pads = [[net, xs[0] - T.GATE_LI_HALF, xs[-1] + T.GATE_LI_HALF] for net, xs in gate_groups(pl)]
    half, s = R.LI_1.value // 2, R.LI_3.value
    fixed = [(x - half, x + half) for x in sorted(rt.crossing)]
    for p in pads:
        if p[0] not in ports:
            continue
        others = fixed + [(q[1], q[2]) for q in pads if q is not p]
        left = max([b + s for a, b in others if b <= p[1]] + [s // 2])
        right = min([a - s for a, b in others if a >= p[2]] + [pl.width - s // 2])
        p[1], p[2] = min(p[1], left), max(p[2], right)
    out = [Rect(L.LI, a, T.GATE_LI[0], b, T.GATE_LI[1], net) for net, a, b in pads]
    stripes = [(c.x - half, c.x + half) for c in pl.contacts]
    for net, a, b in pads:
        if net not in ports:
            continue
        for lo, hi in _free(a, b, stripes, s):
            out.append(Rect(L.LI, lo, T.PIN_TAB_Y[0], hi, T.GATE_LI[0], net))
            out.append(Rect(L.LI, lo, T.GATE_LI[1], hi, T.PIN_TAB_Y[1], net))
    return out


def _free(a: int, b: int, blocked: list[tuple[int, int]], space: int) -> list[tuple[int, int]]:
    """Sub-intervals of [a, b] at least li.1 wide and `space` away from every blocked interval."""
    cuts = sorted((lo - space, hi + space) for lo, hi in blocked)
    out, x = [], a
    for lo, hi in cuts:
        if lo > x and min(lo, b) - x >= R.LI_1.value:
            out.append((x, min(lo, b)))
        x = max(x, hi)
    if b - x >= R.LI_1.value:
        out.append((x, b))
    return out


def _contacts(lay: Layout, pl: Placement, rt: Routing) -> dict[str, list[Rect]]:
    """Diffusion contacts and their li1 stripes; returns li1 shapes per net (pins)."""
    li: dict[str, list[Rect]] = {}
    for r in lay.rects:
        if r.layer == L.LI and r.net and r.net not in P.RAILS:
            li.setdefault(r.net, []).append(r)
    for c in pl.contacts:
        licon = T.N_LICON if c.kind == "n" else T.P_LICON
        lay.add(L.NDC if c.kind == "n" else L.PDC, c.x - HALF_LICON, licon[0], c.x + HALF_LICON, licon[1], c.net)
        if c.net == P.SUPPLY[c.kind]:
            y0, y1 = (0, T.N_LI[1]) if c.kind == "n" else (T.P_LI[0], H)
        elif c.x in rt.crossing:
            if c.kind == "p":
                continue            # drawn once, with the n contact
            y0, y1 = T.N_LI[0], T.P_LI[1]
        else:
            y0, y1 = T.N_LI if c.kind == "n" else T.P_LI
        r = lay.add(L.LI, c.x - R.LI_1.value // 2, y0, c.x + R.LI_1.value // 2, y1, c.net)
        if c.net not in P.RAILS:
            li.setdefault(c.net, []).append(r)
    return li


def _port_labels(lay: Layout, circ: Circuit, pins: dict[str, list[Rect]]) -> None:
    cls = {"I": "input", "O": "output", "B": "inout"}
    for p in circ.signal_ports:
        shapes = pins.get(p)
        if not shapes:
            raise ValueError(f"{circ.source}: port {p} reaches no li1 shape in the layout")
        big = max(shapes, key=lambda r: ((r.x1 - r.x0) * (r.y1 - r.y0), -r.x0))
        lay.labels.append(Label(p, L.LI, big, circ.ports.index(p) + 1,
                                cls.get(circ.directions.get(p, "B"), "inout"), "signal"))
