"""The row router: li1 stripes and pads, met1 trunks on three rows.

li1 carries each diffusion contact as a vertical stripe and each gate as a pad
in the gate-contact row; supply stripes run into the li1 rails.  Where an N and
a P contact of one net share a column far enough from the gate pads, the li1
stripe simply crosses the gap.  Everything else is joined on met1: one
horizontal trunk per net on one of three rows (n, g, p), with vertical branches
from each terminal's row to the trunk.  The router tries row assignments in a
fixed order and keeps the first one whose met1 shapes keep met1.2 to every
other net.
"""
from __future__ import annotations

import itertools

from ..model import Rect
from ..tech import layers as L
from ..tech import pins as P
from ..tech import rules as R
from ..tech import template as T
from .base import Routing, RoutingError, RoutingProblem, Terminal

ROWS = ("n", "p", "g")     # trunks keep off the gate-contact row, where the input pins are


def _mcon(x: int, y: int, net: str) -> Rect:
    h = R.CT_1.value // 2
    return Rect(L.MCON, x - h, y - h, x + h, y + h, net)


def _net_shapes(net: str, terms: list[Terminal], row: str) -> tuple[list[Rect], list[Rect]]:
    """met1 and mcon shapes that join ``terms`` on a trunk at ``row``."""
    ty = T.M1_ROWS[row]
    # branches: met1.4 at the sides, met1.5 along; trunks: met1.5 across, met1.4 at the ends
    a, e = T.M1_HALF, T.M1_HALF + R.M1_5.value - R.M1_4.value
    ta = e
    m1, vias = [], []
    if net in P.RAIL_Y:                                # a gate tied to a rail
        for t in terms:
            y0, y1 = sorted((T.M1_ROWS[t.row], P.RAIL_Y[net]))
            m1.append(Rect(L.M1, t.x - a, y0 - e, t.x + a, y1 + e, net))
            vias.append(_mcon(t.x, T.M1_ROWS[t.row], net))
        return m1, vias
    xs = [t.x for t in terms]
    x0, x1 = min(xs), max(xs)
    need = -(-R.M1_6.value // (2 * ta))               # met1.6 minimum area, as a trunk length
    if x1 - x0 + 2 * a < need:
        x1 = x0 + -(-(need - 2 * a) // T.GRID) * T.GRID   # stay on the grid
    m1.append(Rect(L.M1, x0 - a, ty - ta, x1 + a, ty + ta, net))
    for t in terms:
        if t.row in (row, "x"):
            vias.append(_mcon(t.x, ty, net))
            continue
        y = T.M1_ROWS[t.row]
        y0, y1 = sorted((y, ty))
        m1.append(Rect(L.M1, t.x - a, y0 - e, t.x + a, y1 + e, net))
        vias.append(_mcon(t.x, y, net))
    return m1, vias


def _clash(shapes: list[Rect], others: list[Rect]) -> bool:
    return any(o.net != s.net and not s.spaced(o, R.M1_2.value) for s in shapes for o in others)


def _vias_clash(vias: list[Rect], others: list[Rect]) -> bool:
    return any(not v.spaced(o, R.CT_2.value) for v in vias for o in others if o != v)


class RowRouter:
    """Depth-first search over (trunk row, mcon places) per net; first fit wins."""
    name = "rows"

    def route(self, pr: RoutingProblem) -> Routing:
        todo = pr.nets_to_route()
        nets = sorted(todo, key=lambda n: (max(t.x for t in todo[n]) - min(t.x for t in todo[n]), n))
        choices = {n: [(row, terms) for terms in itertools.product(*(t.options() for t in todo[n]))
                       for row in ROWS] for n in nets}
        found = _search(nets, choices, list(pr.obstructions), [], {})
        if found is None:
            raise RoutingError(f"{pr.cell}: no met1 row assignment joins nets {', '.join(nets)} without a short")
        m1, vias, rows = found
        return Routing(pr.crossing, m1[len(pr.obstructions):], vias, rows)


def _search(nets, choices, m1, vias, rows):
    if not nets:
        return m1, vias, rows
    net = nets[0]
    for row, terms in choices[net]:
        s, v = _net_shapes(net, list(terms), row)
        if _clash(s, m1) or _vias_clash(v, vias):
            continue
        found = _search(nets[1:], choices, m1 + s, vias + v, {**rows, net: row})
        if found:
            return found
    return None
