"""In-cell routing on li1 and met1.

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
from collections import defaultdict
from dataclasses import dataclass, field

from ..placement.placer import SUPPLY, Placement
from ..tech import rules as R
from ..tech import template as T

ROWS = ("n", "p", "g")     # trunks keep off the gate-contact row, where the input pins are
RAIL_Y = {"VGND": 0, "VPWR": T.HEIGHT}


class RoutingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = ""

    def spaced(self, o: "Rect", s: int) -> bool:
        """True if the two rectangles are at least s apart (Euclidean)."""
        dx = max(o.x0 - self.x1, self.x0 - o.x1, 0)
        dy = max(o.y0 - self.y1, self.y0 - o.y1, 0)
        return dx * dx + dy * dy >= s * s


@dataclass(frozen=True)
class Terminal:
    net: str
    row: str      # "n", "p", "g", or "x" (an li1 stripe crossing all rows)
    x: int
    xs: tuple[int, ...] = ()   # other places the mcon may take (along a gate pad)

    def options(self) -> list["Terminal"]:
        return [self] + [Terminal(self.net, self.row, x) for x in self.xs if x != self.x]


@dataclass
class Routing:
    crossing: set[int] = field(default_factory=set)     # x of li1 stripes that cross the gap
    m1: list[Rect] = field(default_factory=list)
    mcon: list[Rect] = field(default_factory=list)
    rows: dict[str, str] = field(default_factory=dict)   # net -> trunk row


def terminals(pl: Placement) -> tuple[dict[str, list[Terminal]], set[int]]:
    by_net: dict[str, list[Terminal]] = defaultdict(list)
    cols: dict[tuple[str, int], set[str]] = defaultdict(set)
    for c in pl.contacts:
        cols[(c.net, c.x)].add(c.kind)
    crossing = set()
    for (net, x), kinds in sorted(cols.items()):
        if net in SUPPLY.values():
            if kinds != {k for k, s in SUPPLY.items() if s == net}:
                raise RoutingError(f"{pl.cell}: {net} contact on the wrong diffusion at x={x}")
            continue
        if kinds == {"n", "p"} and _clear_of_pads(pl, x):
            crossing.add(x)
            by_net[net].append(Terminal(net, "x", x))
        else:
            by_net[net].extend(Terminal(net, k, x) for k in sorted(kinds))
    reach = T.GATE_LI_HALF - R.CT_1.value // 2           # an mcon may sit anywhere on the pad
    for net, xs in gate_groups(pl):                      # one group is joined in poly/li1
        by_net[net].append(Terminal(net, "g", xs[0], (xs[0], xs[0] - reach, xs[-1] + reach)))
    return dict(by_net), crossing


def gate_groups(pl: Placement) -> list[tuple[str, list[int]]]:
    """Runs of neighbouring gates on one net: drawn as one poly/li1 bar in the contact row."""
    groups: list[tuple[str, list[int]]] = []
    for s, gx in zip(pl.slots, pl.gates):
        net = s.gate_nets[0]
        if groups and groups[-1][0] == net:
            groups[-1][1].append(gx)
        else:
            groups.append((net, [gx]))
    return groups


def _clear_of_pads(pl: Placement, x: int) -> bool:
    return all(abs(x - g) >= T.CROSS_TO_GATE for g in pl.gates)


def _mcon(x: int, y: int, net: str) -> Rect:
    h = R.CT_1.value // 2
    return Rect("mcon", x - h, y - h, x + h, y + h, net)


def _net_shapes(net: str, terms: list[Terminal], row: str) -> tuple[list[Rect], list[Rect]]:
    """met1 and mcon shapes that join ``terms`` on a trunk at ``row``."""
    ty = T.M1_ROWS[row]
    # branches: met1.4 at the sides, met1.5 along; trunks: met1.5 across, met1.4 at the ends
    a, e = T.M1_HALF, T.M1_HALF + R.M1_5.value - R.M1_4.value
    ta = e
    m1, vias = [], []
    if net in RAIL_Y:                                  # a gate tied to a rail
        for t in terms:
            y0, y1 = sorted((T.M1_ROWS[t.row], RAIL_Y[net]))
            m1.append(Rect("m1", t.x - a, y0 - e, t.x + a, y1 + e, net))
            vias.append(_mcon(t.x, T.M1_ROWS[t.row], net))
        return m1, vias
    xs = [t.x for t in terms]
    x0, x1 = min(xs), max(xs)
    need = -(-R.M1_6.value // (2 * ta))               # met1.6 minimum area, as a trunk length
    if x1 - x0 + 2 * a < need:
        x1 = x0 + -(-(need - 2 * a) // 5) * 5           # stay on the 5 nm grid
    m1.append(Rect("m1", x0 - a, ty - ta, x1 + a, ty + ta, net))
    for t in terms:
        if t.row in (row, "x"):
            vias.append(_mcon(t.x, ty, net))
            continue
        y = T.M1_ROWS[t.row]
        y0, y1 = sorted((y, ty))
        m1.append(Rect("m1", t.x - a, y0 - e, t.x + a, y1 + e, net))
        vias.append(_mcon(t.x, y, net))
    return m1, vias


def _clash(shapes: list[Rect], others: list[Rect]) -> bool:
    return any(o.net != s.net and not s.spaced(o, R.M1_2.value) for s in shapes for o in others)


def _vias_clash(vias: list[Rect], others: list[Rect]) -> bool:
    return any(not v.spaced(o, R.CT_2.value) for v in vias for o in others if o != v)


def route(pl: Placement) -> Routing:
    """Depth-first search over (trunk row, mcon places) per net; first fit wins."""
    by_net, crossing = terminals(pl)
    todo = {n: t for n, t in by_net.items() if _needs_metal(n, t)}
    nets = sorted(todo, key=lambda n: (max(t.x for t in todo[n]) - min(t.x for t in todo[n]), n))
    rails = [Rect("m1", 0, y - T.RAIL_M1_HALF, pl.width, y + T.RAIL_M1_HALF, net) for net, y in RAIL_Y.items()]
    choices = {n: [(row, terms) for terms in itertools.product(*(t.options() for t in todo[n]))
                   for row in ROWS] for n in nets}
    found = _search(nets, choices, list(rails), [], {})
    if found is None:
        raise RoutingError(f"{pl.cell}: no met1 row assignment joins nets {', '.join(nets)} without a short")
    m1, vias, rows = found
    return Routing(crossing, m1[len(rails):], vias, rows)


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


def _needs_metal(net: str, terms: list[Terminal]) -> bool:
    if net in RAIL_Y:
        return True
    return len(terms) > 1
