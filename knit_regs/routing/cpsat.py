"""Generator v2 router: li1 and met1 on a layered grid graph, solved by CP-SAT.

The grid has one column at every diffusion contact, gate and pad of the
placement and one row per in-cell met1 row of the template (n, g, p), plus the
rails when a gate is tied to one.  Each grid element (a node, a wire between
two neighbouring nodes, an mcon between li1 and met1) is drawn as a fixed
rectangle, so the design rules become pairwise exclusions computed once from
the rule values in ``tech/rules.py``: two elements closer than the layer's
spacing may not carry different nets, and may carry the same net only where a
wire between them closes the gap.  Each net is one single-commodity flow from
its first terminal to the others, so the solver places all nets together
(no net order, no first fit).  The solver runs on one worker with a fixed seed
and a deterministic time limit: the same placement gives the same routing.
"""
from __future__ import annotations

import itertools
from collections import defaultdict
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from ..placement.rows import Placement2
from ..model import Rect
from .base import RoutingError
from ..tech import layers as L
from ..tech import rules as R
from ..tech import template as T

SUPPLY_Y = {"VGND": 0, "VPWR": T.HEIGHT}
ROW_Y = dict(T.G2_M1_ROWS)                                # n, g, c, p: the in-cell met1 rows
SPACING = {L.LI: R.LI_3.value, L.M1: R.M1_2.value, L.MCON: R.CT_2.value}
EDGE_MARGIN = {L.LI: R.LI_3.value // 2, L.M1: R.M1_2.value // 2, L.MCON: 0}
LI_H = R.LI_1.value // 2                                  # 85: li1 wires at minimum width
CT_H = R.CT_1.value // 2                                  # 85
M1_H = T.G2_M1_HALF                                       # 115: an mcon's met1 cap, met1.4 across the row
M1_PAD_H = T.G2_M1_PAD_HALF                               # 145: and met1.5 along it
M1_W = R.M1_1.value // 2                                  # 70: met1 wires at met1.1, thinner than the caps,
                                                          # so a pin pad clears the next row's wires
PAD_STEP = 40                                             # pad places closer than this add little but elements
SPAN = T.G2_PAD_TO_PAD                                    # a net's wires stay this close to its terminals
# deterministic seconds to shorten the routing kept: this many per 1000 model variables, within
# these bounds (a feasible routing draws more met1 over the cell than a short one, and met1 in a
# cell takes tracks from the block router: the dense block's global routing at 80 % ran into
# congestion with the routings unshortened)
IMPROVE_PER_KVAR = 0.5
SHORT_POLISH = 1.0                                        # deterministic seconds, route(short=True)
IMPROVE_TIME = (1.0, 4.0)
# the search for a first routing may take this much deterministic time per 1000 variables
# of the model (and at least the caller's time_limit): a 12-transistor latch with its pin
# pads (7,500 variables) needs 6 to 12 s where a gate of 2,000 needs under 1 (issue 18)
WORK_PER_KVAR = 2.0
# access points per signal pin: OpenROAD's detailed router asks at least this many of a pin
# in every orientation and offset (tests/test_pin_access.py).  One is the pin's pad; the
# others are free windows, points of the via1 grid where a pad would fit on met1 of the pin
# (issue 18: a pin whose other met1 lay off the grid or beside another net had one point)
ACCESS_POINTS = 2
DEBUG: dict = {}
ALWAYS = "always"                                          # the literal of a shape that is always drawn




@dataclass(frozen=True)
class Elem:
    kind: str            # "node", "wire", "via", "cap" (an mcon's met1)
    layer: str           # L.LI, L.M1, L.MCON
    nodes: tuple         # the grid nodes it touches: ((layer, col, row), ...)
    rect: tuple          # (x0, y0, x1, y1)
    cost: int = 0


@dataclass
class Option:
    shape: Rect | None                   # li1 shape drawn when chosen (None: a rail)
    members: list = field(default_factory=list)   # grid nodes inside it
    sel: object = "always"                # ALWAYS, or the CP-SAT literal that chooses it
    x: int = 0


@dataclass
class Terminal:
    net: str
    options: list[Option]
    group: int | None = None             # index of the pad's gate group


@dataclass
class Routing2:
    rects: list[Rect]
    nets: list[str]
    pads: dict = field(default_factory=dict)     # group index -> chosen pad x
    pin_pads: dict = field(default_factory=dict)  # pin -> its met1 via1 pad (Rect)
    seconds: float = 0.0
    status: str = ""
    work: float = 0.0     # CP-SAT deterministic seconds of the searches (the same on every machine)
    wire: int = 0         # the wire cost of the routing (the elements' costs: length, li1 dearer)
    width: int = 0        # of the placement routed
    used: list = field(default_factory=list)   # (net, element key): a hint for another placement
    values: list = field(default_factory=list, repr=False)   # the model's solution
    model: object = field(default=None, repr=False, compare=False)   # the _Solved it came from


def near_pairs(elems: list[Elem], ids: list[int], spacing: int) -> list[tuple[int, int, float, bool]]:
    """The pairs (i, j, gap, overlap) of elements ``ids`` (ascending) closer than ``spacing``
    that share no grid node, in the order of itertools.combinations(ids, 2), so that the
    model's constraints come in the same order.  A sweep over the elements sorted by left
    edge meets only the pairs whose x extents come within ``spacing``: O(n log n + pairs)
    where comparing every pair was O(n^2)."""
    order = sorted(ids, key=lambda i: elems[i].rect[0])
    out = []
    for k, i in enumerate(order):
        right = elems[i].rect[2] + spacing
        for j in order[k + 1:]:
            if elems[j].rect[0] >= right:
                break
            a, b = (i, j) if i < j else (j, i)
            d, over = _gap(elems[a].rect, elems[b].rect)
            if d < spacing and not set(elems[a].nodes) & set(elems[b].nodes):
                out.append((a, b, d, over))
    return sorted(out)


def _gap(a: tuple, b: tuple) -> tuple[float, bool]:
    """(Euclidean distance, True if the interiors overlap) of two rectangles."""
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    over = b[0] < a[2] and a[0] < b[2] and b[1] < a[3] and a[1] < b[3]
    return (dx * dx + dy * dy) ** 0.5, over


def _pad_rect(net: str, x: int, width: int | None = None) -> Rect:
    """The li1 of a pad at x.  With the cell ``width`` (a pin's pad), the li1 also
    reaches the nearest vertical met1 track line that lies in the cell, so that
    the pin spans two track lines: that one and the horizontal line of the g row
    (issue 9)."""
    x0, x1 = x - T.G2_PAD_LI_HALF, x + T.G2_PAD_LI_HALF
    if width is not None:
        t = _track_x(x, width)
        if t is not None:
            x0, x1 = min(x0, t - CT_H), max(x1, t + CT_H)
    return Rect(L.LI, x0, T.G2_PAD_LI_Y[0], x1, T.G2_PAD_LI_Y[1], net)


def _track_x(x: int, width: int) -> int | None:
    """The vertical met1 track line nearest to x (the left one on a tie) along
    which an mcon stays li.3/2 inside the cell."""
    off, pitch = T.TRACKS_MET1["x"]
    lines = [t for t in range(off, width, pitch)
             if t - CT_H >= EDGE_MARGIN[L.LI] and t + CT_H <= width - EDGE_MARGIN[L.LI]]
    return min(lines, key=lambda t: (abs(t - x), t), default=None)


def _square_gap(a: tuple, b: tuple) -> int:
    """The gap of two rectangles as both DRC engines see it at a corner: the larger of
    the x and y gaps (a square, not a circle, around each corner)."""
    return max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3], 0)


def _pads_clash(a: Rect, b: Rect) -> bool:
    return _square_gap((a.x0, a.y0, a.x1, a.y1), (b.x0, b.y0, b.x1, b.y1)) < SPACING[L.M1]


def pin_pad(net: str, cx: int, cy: int) -> Rect:
    """A pin's met1 pad, where the block router lands via1, centred on (cx, cy)."""
    hx, hy = T.G2_PIN_PAD_HALF
    return Rect(L.M1, cx - hx, cy - hy, cx + hx, cy + hy, net)


def pin_access(pl: Placement2, m, elems, allowed, use, ports) -> tuple[dict, dict]:
    """Each signal pin gets one met1 pad centred on the block router's via1 grid (a site
    centre on a met1 track line, ``T.G2_PIN_PAD_Y``) that overlaps met1 of its net, with no
    other net's met1 within met1.2 of it.  The routing's flow reaches the pad through the
    met1 it overlaps, so the pad is connected.  Besides its pad, a pin keeps free windows:
    points of the grid where a pad would overlap its met1 with no other net's met1 or pad
    within met1.2, ACCESS_POINTS of them with the pad's own.  Returns (pads, windows), each
    pin -> [(literal, x, y, [(element, its met1 node)])]."""
    hx, hy = T.G2_PIN_PAD_HALF
    m1 = [(i, e) for i, e in enumerate(elems) if e.layer == L.M1]
    access, windows = defaultdict(list), defaultdict(list)
    for ty in sorted(set(T.G2_PIN_PAD_Y.values())):
        for tx in T.pin_pad_xs(pl.width):
            box = (tx - hx, ty - hy, tx + hx, ty + hy)
            # met1 the pad joins: overlapping it by at least met1.1 one way (no neck)
            joins = {j: next(v for v in e.nodes if v[0] == L.M1) for j, e in m1
                     if _gap(e.rect, box)[1] and not _pinch(e.rect, box, R.M1_1.value)}
            near = [i for i, x in m1 if _square_gap(x.rect, box) < SPACING[L.M1]]
            for n in sorted(ports):
                att = [(j, v) for j, v in joins.items() if n in allowed[j]]
                if not att:
                    continue
                f = m.NewBoolVar(f"pad_{n}_{tx}_{ty}")
                w = m.NewBoolVar(f"window_{n}_{tx}_{ty}")
                m.AddImplication(f, w)
                m.AddBoolOr([w.Not()] + [use[(n, j)] for j, _ in att])
                for i in near:
                    for n2 in allowed[i]:
                        if n2 != n:
                            m.AddImplication(w, use[(n2, i)].Not())
                        elif i not in joins:     # an own shape this close but not joined leaves a notch
                            m.AddImplication(f, use[(n2, i)].Not())
                access[n].append((f, tx, ty, att))
                windows[n].append((w, tx, ty, att))
    for n in sorted(ports):
        if not access[n]:
            raise RoutingError(f"{pl.cell}: pin {n} has no place for a met1 pad")
        m.AddExactlyOne([a[0] for a in access[n]])
        if len(windows[n]) < ACCESS_POINTS:
            raise RoutingError(f"{pl.cell}: pin {n} has {len(windows[n])} places for an access point "
                               f"(it needs {ACCESS_POINTS})")
        m.Add(sum(a[0] for a in windows[n]) == ACCESS_POINTS)
    pads = [(n, a, b) for n in sorted(access) for a, b in zip(access[n], windows[n])]
    for (na, fa, wa), (nb, fb, wb) in itertools.combinations(pads, 2):
        if na != nb and _pads_clash(pin_pad(na, *fa[1:3]), pin_pad(nb, *fb[1:3])):
            m.AddBoolOr([fa[0].Not(), fb[0].Not()])          # two pins' pads keep met1.2
            m.AddBoolOr([fa[0].Not(), wb[0].Not()])          # and a pad keeps another pin's window free
            m.AddBoolOr([wa[0].Not(), fb[0].Not()])
    return access, windows


def pad_choices(pl: Placement2, k: int) -> list[int]:
    """Pad places of group k: over its gate lines, or beyond them on a poly bar in the
    pad row (as far as G2_PAD_TO_LINE from the neighbouring groups' gate lines and
    poly.2 from the cell edge).  Pads of neighbouring groups keep poly.2 to each
    other's pad-row poly (``pad_poly``) by exclusions in ``route``."""
    gr = pl.groups[k]
    lo, hi = T.G2_PAD_EDGE, pl.width - T.G2_PAD_EDGE
    if k:
        lo = max(lo, pl.gates[pl.groups[k - 1].slots[-1]] + T.G2_PAD_TO_LINE)
    if k + 1 < len(pl.groups):
        hi = min(hi, pl.gates[pl.groups[k + 1].slots[0]] - T.G2_PAD_TO_LINE)
    xs = [gr.pad]
    inner = {pl.gates[i] for i in gr.slots}
    for x in sorted({lo, hi} | inner | {lo + PAD_STEP * i for i in range(1, 3)} | {hi - PAD_STEP * i for i in range(1, 3)}):
        if lo <= x <= hi and all(abs(x - y) >= PAD_STEP for y in xs):
            xs.append(x)
    return sorted(xs)


def pad_poly(pl: Placement2, k: int, x: int) -> tuple[int, int]:
    """x extent of group k's poly in the pad row with its pad at x (gate lines, bar, pad)."""
    gr = pl.groups[k]
    half = R.POLY_1A.value // 2
    return (min(x - T.G2_PAD_POLY_HALF, pl.gates[gr.slots[0]] - half),
            max(x + T.G2_PAD_POLY_HALF, pl.gates[gr.slots[-1]] + half))


def terminals(pl: Placement2, ports: frozenset = frozenset()) -> tuple[list[Terminal], list[Rect]]:
    """Signal terminals (contact stripes, gate pads with their possible places;
    pads of the cell's pins reach a vertical track line) and the fixed supply
    shapes (stripes into the rails, the rails)."""
    terms, fixed = [], []
    for c in pl.contacts:
        if c.net in SUPPLY_Y:
            y0, y1 = (0, T.N_LI[1]) if c.kind == "n" else (T.G2_P_LI[0], T.HEIGHT)
            fixed.append(Rect(L.LI, c.x - LI_H, y0, c.x + LI_H, y1, c.net))
        else:
            y0, y1 = T.N_LI if c.kind == "n" else T.G2_P_LI
            terms.append(Terminal(c.net, [Option(Rect(L.LI, c.x - LI_H, y0, c.x + LI_H, y1, c.net), x=c.x)]))
    for k, gr in enumerate(pl.groups):
        w = pl.width if gr.net in ports else None
        terms.append(Terminal(gr.net, [Option(_pad_rect(gr.net, x, w), x=x) for x in pad_choices(pl, k)], k))
    for net, y in SUPPLY_Y.items():
        fixed.append(Rect(L.LI, 0, y - T.RAIL_LI_HALF, pl.width, y + T.RAIL_LI_HALF, net))
        fixed.append(Rect(L.M1, 0, y - T.RAIL_M1_HALF, pl.width, y + T.RAIL_M1_HALF, net))
    return terms, fixed


def columns(pl: Placement2) -> list[int]:
    xs = {c.x for c in pl.contacts} | set(pl.gates)
    for k in range(len(pl.groups)):
        xs |= set(pad_choices(pl, k))
    return sorted(xs)


def build_grid(pl: Placement2, rail_nets: set[str]) -> list[Elem]:
    cols = columns(pl)
    rows = list(ROW_Y)
    ys = dict(ROW_Y)
    if "VGND" in rail_nets:
        rows.insert(0, "r0")
        ys["r0"] = 0
    if "VPWR" in rail_nets:
        rows.append("r1")
        ys["r1"] = T.HEIGHT
    W = pl.width
    elems: list[Elem] = []

    def inside(layer, r):
        m = EDGE_MARGIN[layer]
        return r[0] >= m and r[2] <= W - m

    def node_rect(layer, x, y):
        h = LI_H if layer == L.LI else M1_W
        return (x - h, y - h, x + h, y + h)

    for layer in (L.LI, L.M1):
        for ci, x in enumerate(cols):
            for r in rows:
                rect = node_rect(layer, x, ys[r])
                if r in ("r0", "r1"):
                    rect = (x - 1, ys[r] - 1, x + 1, ys[r] + 1)   # on the rail: the rail is the shape
                if inside(layer, rect):
                    elems.append(Elem("node", layer, ((layer, ci, r),), rect))
    have = {e.nodes[0] for e in elems}
    for layer in (L.LI, L.M1):
        h = LI_H if layer == L.LI else M1_W
        hv = h
        w = 3 if layer == L.LI else 2          # li1 is the resistive layer: dearer per nm
        for r in rows:
            if r in ("r0", "r1"):
                continue
            y = ys[r]
            for ci in range(len(cols) - 1):
                a, b = (layer, ci, r), (layer, ci + 1, r)
                if a in have and b in have:
                    # as tall as the mcon pads (which widen along the row only)
                    rect = (cols[ci] - h, y - hv, cols[ci + 1] + h, y + hv)
                    elems.append(Elem("wire", layer, (a, b), rect, w * (cols[ci + 1] - cols[ci]) // 5))
        for ci, x in enumerate(cols):
            for r0, r1 in zip(rows, rows[1:]):
                a, b = (layer, ci, r0), (layer, ci, r1)
                if a in have and b in have:
                    y0, y1 = ys[r0], ys[r1]
                    rect = (x - h, y0 - hv, x + h, y1 + hv)
                    if r0 == "r0":
                        rect = (x - h, y0, x + h, y1 + hv)
                    if r1 == "r1":
                        rect = (x - h, y0 - hv, x + h, y1)
                    elems.append(Elem("wire", layer, (a, b), rect, w * (y1 - y0) // 5))
    for ci, x in enumerate(cols):
        for r in ROW_Y:
            a, b = (L.LI, ci, r), (L.M1, ci, r)
            if a in have and b in have:
                elems.append(Elem("via", L.MCON, (a, b), (x - CT_H, ys[r] - CT_H, x + CT_H, ys[r] + CT_H), 60))
                # the mcon's met1 cap (met1.4/met1.5), drawn exactly when the mcon is
                elems.append(Elem("cap", L.M1, (b,), (x - M1_PAD_H, ys[r] - M1_H, x + M1_PAD_H, ys[r] + M1_H)))
    return elems


def route(pl: Placement2, time_limit: float = 4.0, only: list[str] | None = None,
          blame: bool = True, ports: frozenset | set = frozenset(), scaled: bool = True,
          hint: "Routing2 | None" = None, short: bool = False) -> Routing2:
    """Route ``pl``.  ``ports`` are the cell's signal pins: their gate pads reach a
    vertical track line, and each gets one met1 via1 pad that the routing reaches
    (``pin_access``), an access point for the block router.  The search for a first
    routing stops after ``time_limit`` deterministic seconds, or (``scaled``) WORK_PER_KVAR
    per 1000 variables of the model if that is more.  ``hint``: a routing of another
    placement of the cell, to start the search from (``_add_hint``).  ``short``: the wire
    length is the search's objective (the first routing found, polished, is kept)."""
    import time
    t0 = time.perf_counter()
    ports = frozenset(ports)
    terms, fixed = terminals(pl, ports)
    by_net: dict[str, list[Terminal]] = defaultdict(list)
    for t in terms:
        by_net[t.net].append(t)
    rail_nets = {n for n in by_net if n in SUPPLY_Y}
    for net in rail_nets:                         # a gate tied to a rail: the rail is a terminal
        by_net[net].insert(0, Terminal(net, [Option(None)]))
    nets = sorted(n for n, ts in by_net.items() if len(ts) > 1 or n in ports)   # a pin needs its pad
    if only is not None:
        nets = [n for n in nets if n in only]
    for n, ts in by_net.items():                  # pads of unrouted nets stay where placed
        if n not in nets:
            for t in ts:
                if t.group is not None:
                    t.options = [o for o in t.options if o.x == pl.groups[t.group].pad]
    elems = build_grid(pl, rail_nets)
    index = {e.nodes[0]: i for i, e in enumerate(elems) if e.kind == "node"}
    m = cp_model.CpModel()
    for n in nets:
        for t in by_net[n]:
            for o in t.options:
                if o.shape is None:
                    row = "r0" if n == "VGND" else "r1"
                    o.members = [v for v in index if v[2] == row]
                    continue
                s = o.shape
                o.members = [e.nodes[0] for e in elems if e.kind == "node" and e.layer == L.LI
                             and e.nodes[0][2] in ROW_Y and s.x0 <= e.rect[0] and e.rect[2] <= s.x1
                             and s.y0 <= e.rect[1] and e.rect[3] <= s.y1]
            t.options = [o for o in t.options if o.members]
            if not t.options:
                raise RoutingError(f"{pl.cell}: a terminal of net {n} meets no grid node")
            if len(t.options) > 1:
                for o in t.options:
                    o.sel = m.NewBoolVar(f"sel_{n}_{o.x}")
                m.AddExactlyOne([o.sel for o in t.options])
    # every shape that may be drawn, with the literal that draws it
    shapes = [(f.layer, (f.x0, f.y0, f.x1, f.y1), f.net, (), ALWAYS) for f in fixed]
    for t in terms:
        for o in t.options:
            s = o.shape
            shapes.append((s.layer, (s.x0, s.y0, s.x1, s.y1), t.net, tuple(o.members), o.sel))
    wires_at = defaultdict(list)
    for i, e in enumerate(elems):
        if e.kind == "wire":
            wires_at["all"].append(i)
    cols = columns(pl)
    span = {}
    for n in nets:
        xs = [o.x for t in by_net[n] for o in t.options if o.shape is not None] or [0, pl.width]
        span[n] = (min(xs) - SPAN, max(xs) + SPAN)

    use: dict[tuple[str, int], object] = {}
    allowed: dict[int, list[str]] = {}
    cond: list[tuple[int, str, object, list[int], bool]] = []   # (elem, net, shape literal, bridges, conflict?)
    for i, e in enumerate(elems):
        ok = []
        for n in nets:
            rails = [v[2] for v in e.nodes if v[2] in ("r0", "r1")]
            if rails and any((r == "r0") != (n == "VGND") or (r == "r1") != (n == "VPWR") for r in rails):
                continue
            if not (span[n][0] <= e.rect[0] and e.rect[2] <= span[n][1]):
                continue
            res = _against_shapes(e, n, shapes, elems, wires_at)
            if res is None:
                continue
            for lit, br, conflict in res:
                cond.append((i, n, lit, br, conflict))
            ok.append(n)
        allowed[i] = ok
        for n in ok:
            use[(n, i)] = m.NewBoolVar(f"u_{n}_{i}")
    for i, n, lit, br, conflict in cond:
        u_ = use[(n, i)]
        if conflict:                             # a shape of another net that may be drawn
            m.AddBoolOr([u_.Not(), lit.Not()])
        else:                                    # a notch against an own shape: a wire must close it
            bl = [use[(n, k)] for k in br if (n, k) in use]
            if lit is ALWAYS:
                m.AddBoolOr([u_.Not()] + bl)
            else:
                m.AddBoolOr([u_.Not(), lit.Not()] + bl)
    for i, e in enumerate(elems):
        if len(allowed[i]) > 1:
            m.AddAtMostOne([use[(n, i)] for n in allowed[i]])
        if e.kind != "node":
            for n in allowed[i]:
                for v in e.nodes:
                    j = index.get(v)
                    if j is None or (n, j) not in use:
                        m.Add(use[(n, i)] == 0)
                    else:
                        m.AddImplication(use[(n, i)], use[(n, j)])
    DEBUG.update(elems=elems, allowed=allowed, cols=columns(pl))
    # a node is drawn only under a wire or an mcon of its net
    incident = defaultdict(list)
    for i, e in enumerate(elems):
        if e.kind in ("wire", "via"):
            for v in e.nodes:
                incident[v].append(i)
    # an mcon and its met1 cap are drawn together (the cap follows its via in elems)
    for i, e in enumerate(elems):
        if e.kind == "via":
            for n in allowed[i]:
                if (n, i + 1) in use:
                    m.Add(use[(n, i)] == use[(n, i + 1)])
                else:
                    m.Add(use[(n, i)] == 0)
    for i, e in enumerate(elems):
        if e.kind == "node":
            for n in allowed[i]:
                inc = [use[(n, k)] for k in incident[e.nodes[0]] if (n, k) in use]
                m.AddBoolOr([use[(n, i)].Not()] + inc)
    # a notch between two shapes of one net is closed by any element that covers the gap
    wires_by_layer = defaultdict(list)
    for k, e in enumerate(elems):
        if e.kind == "wire":
            wires_by_layer[e.layer].append(k)

    def covering(g):
        layer, (x0, y0, x1, y1) = g
        return [k for k in wires_by_layer[layer] if elems[k].rect[0] <= x0 and elems[k].rect[1] <= y0
                and x1 <= elems[k].rect[2] and y1 <= elems[k].rect[3]]

    def gap_rect(ra, rb):
        return (layer, _gap_box(ra, rb))
    # gate pads of different nets keep li.3 (a pin's pad may grow to a track line)
    opts = [(t, o) for t in terms if t.group is not None for o in t.options]
    for (ta, oa), (tb, ob) in itertools.combinations(opts, 2):
        if ta is tb:
            continue
        ra, rb = oa.shape, ob.shape
        d, over = _gap((ra.x0, ra.y0, ra.x1, ra.y1), (rb.x0, rb.y0, rb.x1, rb.y1))
        if d >= SPACING[L.LI] or (ta.net == tb.net and over):
            continue
        lits = [x.Not() for x in (oa.sel, ob.sel) if x is not ALWAYS]
        if not lits:
            raise RoutingError(f"{pl.cell}: pads of {ta.net} and {tb.net} too close")
        m.AddBoolOr(lits)
    # neighbouring groups keep poly.2 in the pad row, whichever pads they take
    by_group = {t.group: t for t in terms if t.group is not None}
    for k in range(len(pl.groups) - 1):
        for oa in by_group[k].options:
            for ob in by_group[k + 1].options:
                if pad_poly(pl, k + 1, ob.x)[0] - pad_poly(pl, k, oa.x)[1] >= R.POLY_2.value:
                    continue
                lits = [x.Not() for x in (oa.sel, ob.sel) if x is not ALWAYS]
                if not lits:
                    raise RoutingError(f"{pl.cell}: pads of {by_group[k].net} and {by_group[k + 1].net} too close")
                m.AddBoolOr(lits)
    access, windows = pin_access(pl, m, elems, allowed, use, ports)
    # pairwise rules between grid elements
    bridges: dict[tuple, list[int]] = defaultdict(list)
    for i, e in enumerate(elems):
        if e.kind == "wire":
            a, b = e.nodes
            bridges[(a, b)].append(i)
            bridges[(b, a)].append(i)
    by_layer = defaultdict(list)
    for i, e in enumerate(elems):
        if allowed[i]:
            by_layer[e.layer].append(i)
    for layer, ids in by_layer.items():
        s = SPACING[layer]
        for i, j, d, over in near_pairs(elems, ids, s):
            a, b = elems[i], elems[j]
            for n in allowed[i]:
                others = [use[(k, j)] for k in allowed[j] if k != n]
                if others:
                    m.Add(use[(n, i)] + sum(others) <= 1)
                caps = a.kind == b.kind == "cap"     # a notch between caps of one row: fill_notches closes it
                if n in allowed[j] and not caps and (layer == L.MCON or (not over and d > 0)):
                    br = [] if layer == L.MCON else [use[(n, k)] for k in covering(gap_rect(a.rect, b.rect))
                                                     if (n, k) in use]
                    m.AddBoolOr([use[(n, i)].Not(), use[(n, j)].Not()] + br)
    # connectivity: one flow per net from its first terminal to the others
    cost = []
    for n in nets:
        ts = by_net[n]
        # a pin's pad and each of its windows take one unit: they are reached from the net's
        # first terminal (a flow may circle on a lone wire, which no window may count on)
        k = len(ts) - 1 + (1 + ACCESS_POINTS) * (n in access)
        bal: dict = defaultdict(list)
        for i, e in enumerate(elems):
            if e.kind in ("node", "cap") or (n, i) not in use:
                continue
            cost.append(e.cost * use[(n, i)])
            a, b = e.nodes
            pair = []
            for (u_, v_) in ((a, b), (b, a)):
                f = m.NewIntVar(0, k, "")
                m.Add(f <= k * use[(n, i)])
                bal[u_].append((-1, f))
                bal[v_].append((+1, f))
                pair.append(f)
            m.Add(sum(pair) >= use[(n, i)])          # no wire without flow: no dangling stubs
        for ti, t in enumerate(ts):
            tn = ("T", n, ti)
            for o in t.options:
                for v in o.members:
                    j = index.get(v)
                    if j is None or (n, j) not in use:
                        continue
                    for sgn in (+1, -1):
                        f = m.NewIntVar(0, k, "")
                        m.Add(f <= k * use[(n, j)])
                        if o.sel is not ALWAYS:
                            m.Add(f <= k * o.sel)
                        bal[tn].append((-sgn, f))
                        bal[v].append((sgn, f))
            if not bal[tn]:
                raise RoutingError(f"{pl.cell}: cannot route net {n}: a terminal has no free grid node")
        sinks = {}
        for kind, lit, tx, ty, att in [("P", *a) for a in access.get(n, [])] + [("W", *a) for a in windows.get(n, [])]:
            sinks[(kind, n, tx, ty)] = lit
            for j, v in att:                      # into the pad from any met1 of the net it overlaps
                f = m.NewIntVar(0, k, "")
                m.Add(f <= k * lit)
                m.Add(f <= k * use[(n, j)])
                bal[v].append((-1, f))
                bal[(kind, n, tx, ty)].append((+1, f))
        for v, lst in bal.items():
            net_in = sum(sgn * f for sgn, f in lst)
            if v[0] in ("P", "W"):
                m.Add(net_in == sinks[v])         # a chosen pad or window takes one unit
            elif v[0] == "T":
                m.Add(net_in == (-k if v[2] == 0 else 1))
            else:
                m.Add(net_in == 0)
    if hint is not None:
        _add_hint(m, use, elems, cols, pl.width, hint)
    # any routing, with no objective: the search spends its work on feasibility alone (with
    # the wire length as objective it also worked the bound, and ran out of its limit on
    # placements that route without it: issue 36).  ``short``: the wire length is the
    # objective, the first routing found is kept and polished (the router's search before
    # issue 36, step for step, so that a cell routed so keeps its layout)
    limit = max(time_limit, WORK_PER_KVAR * len(m.Proto().variables) / 1000 if scaled else 0)
    solver = _solver(limit)
    if short:
        m.Minimize(sum(cost))
        solver.parameters.stop_after_first_solution = True
    st = solver.Solve(m)
    work = solver.ResponseProto().deterministic_time
    secs = time.perf_counter() - t0
    if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        bad = _blame(pl, nets, time_limit, ports, scaled) if only is None and blame else ", ".join(nets)
        raise RoutingError(f"{pl.cell}: cannot route net {bad} on li1/met1 "
                           f"({solver.StatusName(st)} after {secs:.1f} s, limit {limit:.1f})", work)
    values = [solver.Value(m.GetIntVarFromProtoIndex(i)) for i in range(len(m.Proto().variables))]
    if short and st == cp_model.FEASIBLE:
        # the default search from the routing found (every variable hinted) for SHORT_POLISH
        # deterministic seconds; if it finds nothing, the routing found stands
        m.ClearHints()
        for i, v in enumerate(values):
            m.AddHint(m.GetIntVarFromProtoIndex(i), v)
        solver.parameters.stop_after_first_solution = False
        solver.parameters.max_deterministic_time = SHORT_POLISH
        polished = solver.Solve(m)
        if polished in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            st = polished
            values = [solver.Value(m.GetIntVarFromProtoIndex(i)) for i in range(len(values))]
        work += solver.ResponseProto().deterministic_time
        secs = time.perf_counter() - t0
    model = _Solved(pl, m, cost, use, elems, terms, fixed, access, windows, nets, ports, cols)
    try:
        return model.routing(values, solver.StatusName(st), work, secs)
    except RoutingError as e:         # a piece that cannot be drawn: the search's work was spent all the same
        raise RoutingError(str(e), work) from None


@dataclass
class _Solved:
    """A routing model with a solution: the routing it draws, and the wire length shortened
    from it (``improve``), which the generator asks only of the routing it keeps."""
    pl: Placement2
    m: cp_model.CpModel
    cost: list
    use: dict
    elems: list
    terms: list
    fixed: list
    access: dict
    windows: dict
    nets: list
    ports: frozenset
    cols: list

    def routing(self, values: list[int], status: str, work: float, secs: float) -> "Routing2":
        def value(lit) -> int:
            return values[lit.Index()] if lit.Index() >= 0 else 1 - values[lit.Not().Index()]
        pl, elems, terms, ports = self.pl, self.elems, self.terms, self.ports
        chosen = {key for key, var in self.use.items() if value(var)}
        wire = sum(elems[i].cost for _, i in chosen)
        anchors = {(t.net, v) for t in terms for o in t.options if o.sel is ALWAYS or value(o.sel) for v in o.members}
        anchors |= {(n, v) for n, free in list(self.access.items()) + list(self.windows.items())
                    for f, _, _, att in free if value(f) for j, _ in att if (n, j) in chosen for v in elems[j].nodes}
        chosen = prune_stubs(elems, chosen, anchors)
        rects = []
        for (n, i) in sorted(chosen, key=lambda k: (k[1], k[0])):
            e = elems[i]
            if e.kind == "node" and any(v[2] in ("r0", "r1") for v in e.nodes):
                continue
            rects.append(Rect(e.layer, *e.rect, n))
        pads = {}
        for t in terms:
            if t.group is not None:
                pads[t.group] = next(o.x for o in t.options if o.sel is ALWAYS or value(o.sel))
        shapes_drawn = [o.shape for t in terms for o in t.options
                        if o.shape is not None and (o.sel is ALWAYS or value(o.sel))]
        rects += [o.shape for t in terms if t.group is not None and t.net in ports for o in t.options
                  if o.sel is ALWAYS or value(o.sel)]          # pin pads grown to a track line
        pin_pads = {}
        for net, free in sorted(self.access.items()):
            cx, cy = next((x, y) for f, x, y, _ in free if value(f))
            pin_pads[net] = pin_pad(net, cx, cy)
            rects.append(pin_pads[net])
        rects += fill_notches(rects + shapes_drawn)
        rects += grow_small(pl, rects + shapes_drawn + self.fixed)
        rects += fill_notches(rects + shapes_drawn)          # a grown piece may face its own net
        rects += close_holes(rects + shapes_drawn)
        used = sorted((n, _key(elems[i], self.cols)) for n, i in chosen)
        return Routing2(_merge(rects), self.nets, pads, pin_pads, round(secs, 3), status, round(work, 3),
                        wire, pl.width, used, values, self)

    def improve(self, rt: "Routing2", seconds: float) -> "Routing2":
        """``rt`` with its wire length shortened in ``seconds`` deterministic seconds by large
        neighbourhood search from it (every variable hinted with it); if the search finds
        nothing shorter, ``rt`` stands."""
        import time
        t0 = time.perf_counter()
        m = self.m
        m.ClearHints()
        for i, v in enumerate(rt.values):
            m.AddHint(m.GetIntVarFromProtoIndex(i), v)
        m.Minimize(sum(self.cost))
        solver = _solver(seconds)
        # neighbourhoods of the routing, re-solved one after another on the one worker (still
        # deterministic): in 3 deterministic seconds this took knit_dlatp_1's wire cost from
        # 12679 to 8515, where the default search from the hint reached 12619 in 4
        solver.parameters.interleave_search = True
        solver.parameters.use_lns_only = True
        st = solver.Solve(m)
        work = rt.work + solver.ResponseProto().deterministic_time
        if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE) or solver.ObjectiveValue() >= rt.wire:
            rt.work = round(work, 3)
            return rt
        values = [solver.Value(m.GetIntVarFromProtoIndex(i)) for i in range(len(rt.values))]
        return self.routing(values, solver.StatusName(st), work, rt.seconds + time.perf_counter() - t0)


def _solver(limit: float) -> cp_model.CpSolver:
    """One worker, a fixed seed and a limit in deterministic seconds: the same model gives the
    same result on every machine."""
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 1
    solver.parameters.max_deterministic_time = limit
    return solver


def improve(rt: "Routing2", seconds: float = 0.0) -> "Routing2":
    """The routing ``rt`` with its wire length shortened (``_Solved.improve``), in IMPROVE_PER_KVAR
    deterministic seconds per 1000 variables of its model (within IMPROVE_TIME) unless told."""
    lo, hi = IMPROVE_TIME
    return rt.model.improve(rt, seconds or min(hi, max(lo, IMPROVE_PER_KVAR * len(rt.values) / 1000)))


def _key(e: Elem, cols: list[int]) -> tuple:
    """An element by its kind, layer and nodes in nm (column x, row): what a routing of
    another placement of the cell can be compared with."""
    return (e.kind, e.layer, tuple((v[0], cols[v[1]], v[2]) for v in e.nodes))


def _add_hint(m: cp_model.CpModel, use: dict, elems: list[Elem], cols: list[int], width: int,
              hint: "Routing2") -> None:
    """Hint the routing ``hint`` of another placement of the cell (a wider one): each of its
    elements moves to the nearest column at x scaled by the widths; every other element is
    hinted unused.  A hint only orders the search: a wrong one costs time, never a result."""
    def col(x: int) -> int:
        return cols[min(range(len(cols)), key=lambda c: (abs(cols[c] - x * width / hint.width), c))]
    moved = {(n, (kind, layer, tuple((v[0], col(v[1]), v[2]) for v in nodes)))
             for n, (kind, layer, nodes) in hint.used}
    for (n, i), var in sorted(use.items()):
        m.AddHint(var, (n, _key(elems[i], cols)) in moved)


def prune_stubs(elems: list[Elem], chosen: set, anchors: set) -> set:
    """``chosen`` (net, element) without dead ends: a wire or mcon whose end node carries
    nothing else and is no terminal or pin pad leads nowhere.  A flow may run up such a
    stub and back, so the solver can leave one when its search stops; the block router
    then lands on the stub and meets its notches (issue 17).  Nodes left without a wire
    or mcon go too, and an mcon's cap goes with it."""
    chosen = set(chosen)
    while True:
        degree: dict = defaultdict(list)
        for n, i in chosen:
            if elems[i].kind in ("wire", "via"):
                for v in elems[i].nodes:
                    degree[(n, v)].append(i)
        dead = {(n, i) for (n, v), ids in degree.items() if len(ids) == 1 and (n, v) not in anchors
                and v[2] not in ("r0", "r1") for i in ids}
        if not dead:
            break
        chosen -= dead
        chosen -= {(n, i + 1) for n, i in dead if elems[i].kind == "via"}
    live = {(n, v) for n, i in chosen if elems[i].kind in ("wire", "via") for v in elems[i].nodes}
    return {(n, i) for n, i in chosen if elems[i].kind != "node" or (n, elems[i].nodes[0]) in live
            or (n, elems[i].nodes[0]) in anchors}


WIDTH = {L.LI: R.LI_1.value, L.M1: R.M1_1.value, L.MCON: 0}


def _pinch(a: tuple, b: tuple, w: int) -> bool:
    """Do two overlapping rectangles meet only in a corner narrower than w both ways?"""
    ox = min(a[2], b[2]) - max(a[0], b[0])
    oy = min(a[3], b[3]) - max(a[1], b[1])
    return ox < w and oy < w


def _gap_box(a: tuple, b: tuple) -> tuple:
    """The rectangle between two rectangles that do not overlap (the notch to fill)."""
    x0, x1 = sorted((max(a[0], b[0]), min(a[2], b[2])))
    y0, y1 = sorted((max(a[1], b[1]), min(a[3], b[3])))
    return (x0, y0, x1, y1)


MIN_AREA = {L.LI: R.LI_6.value, L.M1: R.M1_6.value}
HOLE_AREA = {L.M1: R.M1_7.value}                 # met1 holes below m1.7 are filled


def _polygons(rects: list[Rect]) -> list[list[Rect]]:
    """Same-layer, same-net rectangles grouped into touching sets (one polygon each)."""
    groups: list[list[Rect]] = []
    for r in rects:
        hit = [g for g in groups if any(o.layer == r.layer and o.net == r.net and o.x0 <= r.x1
                                        and r.x0 <= o.x1 and o.y0 <= r.y1 and r.y0 <= o.y1 for o in g)]
        groups = [g for g in groups if not any(g is h for h in hit)] + [[r] + [o for h in hit for o in h]]
    return groups


def _cells(poly: list[Rect]):
    """Coordinate-compressed grid of a polygon: (xs, ys, covered[i][j])."""
    xs = sorted({v for r in poly for v in (r.x0, r.x1)})
    ys = sorted({v for r in poly for v in (r.y0, r.y1)})
    cov = [[any(r.x0 <= xs[i] and xs[i + 1] <= r.x1 and r.y0 <= ys[j] and ys[j + 1] <= r.y1 for r in poly)
            for j in range(len(ys) - 1)] for i in range(len(xs) - 1)]
    return xs, ys, cov


def close_holes(rects: list[Rect]) -> list[Rect]:
    """Fill holes of a polygon that are smaller than the layer's hole-area rule, each hole by
    its own area (a polygon may enclose several).  A hole that small cannot hold a shape of
    another net with its spacing, so the fill touches nothing else."""
    out = []
    for poly in _polygons([r for r in rects if r.layer in HOLE_AREA]):
        xs, ys, cov = _cells(poly)
        nx, ny = len(xs) - 1, len(ys) - 1
        free = {(i, j) for i in range(nx) for j in range(ny) if not cov[i][j]}
        outside = {(i, j) for i, j in free if i in (0, nx - 1) or j in (0, ny - 1)}
        small = set()
        for hole in _components(free, outside):
            if sum((xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j]) for i, j in hole) < HOLE_AREA[poly[0].layer]:
                small |= hole
        out += [Rect(poly[0].layer, xs[i], ys[j], xs[i + 1], ys[j + 1], poly[0].net) for i, j in sorted(small)]
    return out


def _components(free: set, outside: set) -> list[set]:
    """The 4-connected groups of the ``free`` grid cells that do not reach ``outside``."""
    groups, seen = [], set()
    for start in sorted(free):
        if start in seen:
            continue
        group, stack = {start}, [start]
        while stack:
            i, j = stack.pop()
            for nb in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
                if nb in free and nb not in group:
                    group.add(nb)
                    stack.append(nb)
        seen |= group
        if not group & outside:
            groups.append(group)
    return groups


def grow_small(pl: Placement2, rects: list[Rect]) -> list[Rect]:
    """Lengthen a polygon below the layer's minimum area along its widest row
    piece, to the side where the spacing to every other net allows it."""
    out = []
    for poly in _polygons([r for r in rects if r.layer in MIN_AREA and r.net]):
        layer, net = poly[0].layer, poly[0].net
        xs, ys, cov = _cells(poly)
        area = sum((xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j]) for i in range(len(xs) - 1)
                   for j in range(len(ys) - 1) if cov[i][j])
        if area >= MIN_AREA[layer]:
            continue
        base = max(poly, key=lambda r: (r.x1 - r.x0, r.x0, r.y0))
        h = base.y1 - base.y0
        need = -(-(MIN_AREA[layer] - area) // h // 5) * 5 + 5
        others = [o for o in rects if o.layer == layer and o.net != net]
        lo, hi = EDGE_MARGIN[layer], pl.width - EDGE_MARGIN[layer]
        half = -(-need // 10) * 5                  # half the growth each way, on the grid
        for x0, x1 in ((base.x0, base.x1 + need), (base.x0 - need, base.x1), (base.x0 - half, base.x1 + half)):
            cand = Rect(layer, x0, base.y0, x1, base.y1, net)
            if lo <= x0 and x1 <= hi and all(cand.spaced(o, SPACING[layer]) for o in others):
                out.append(cand)
                break
        else:
            raise RoutingError(f"{pl.cell}: net {net}: a {layer} piece below the minimum area has no room to grow")
    return out


def fill_notches(rects: list[Rect]) -> list[Rect]:
    """Rectangles that close the gaps narrower than the spacing between two
    shapes of one net and layer (the model only lets such shapes be drawn when
    a wire joins them): a notch is a spacing error to the rule deck, whatever
    the nets."""
    out = []
    for a, b in itertools.combinations(rects, 2):
        if a.layer != b.layer or a.net != b.net or a.layer not in (L.LI, L.M1):
            continue
        d, over = _gap((a.x0, a.y0, a.x1, a.y1), (b.x0, b.y0, b.x1, b.y1))
        if over or d == 0 or d >= SPACING[a.layer]:
            continue
        x0, x1 = sorted((max(a.x0, b.x0), min(a.x1, b.x1)))
        y0, y1 = sorted((max(a.y0, b.y0), min(a.y1, b.y1)))
        out.append(Rect(a.layer, x0, y0, x1, y1, a.net))
    return out


def _against_shapes(e: Elem, n: str, shapes, elems, wires_at):
    """How element e, carrying net n, stands to the shapes that may be drawn:
    None if it can never (a fixed shape of another net, or a notch with a fixed
    supply shape); else a list of (shape literal, bridge wires, is-conflict)."""
    out = []
    for layer, r, net, members, lit in shapes:
        if layer != e.layer:
            continue
        d, over = _gap(e.rect, r)
        if d >= SPACING[layer]:
            continue
        if net != n:
            if lit is ALWAYS:
                return None
            out.append((lit, [], True))
        elif over and _pinch(e.rect, r, WIDTH[layer]):
            if lit is ALWAYS:                    # a corner overlap would be narrower than li.1/met1.1
                return None
            out.append((lit, [], True))
        elif not over and d > 0:
            g = _gap_box(e.rect, r)
            br = [k for k in wires_at.get("all", []) if elems[k].layer == e.layer
                  and elems[k].rect[0] <= g[0] and elems[k].rect[1] <= g[1]
                  and g[2] <= elems[k].rect[2] and g[3] <= elems[k].rect[3]]
            if not br and lit is ALWAYS:
                return None
            out.append((lit, br, False))
    return out


def _blame(pl: Placement2, nets: list[str], time_limit: float, ports: frozenset = frozenset(),
           scaled: bool = True) -> str:
    """The first net (widest first) whose addition makes the routing infeasible."""
    terms, _ = terminals(pl, ports)
    xs = defaultdict(list)
    for t in terms:
        xs[t.net] += [o.x for o in t.options]
    order = sorted(nets, key=lambda n: (-(max(xs[n], default=0) - min(xs[n], default=0)), n))
    done: list[str] = []
    for n in order:
        try:
            route(pl, time_limit, done + [n], blame=False, ports=ports, scaled=scaled)
        except RoutingError:
            return n
        done.append(n)
    return ", ".join(order)


def _merge(rects: list[Rect]) -> list[Rect]:
    """Drop rectangles that lie inside another of the same layer and net."""
    out = []
    for i, r in enumerate(rects):
        inside = any(j != i and o.layer == r.layer and o.net == r.net and o.x0 <= r.x0 and o.y0 <= r.y0
                     and r.x1 <= o.x1 and r.y1 <= o.y1 and (o != r or j < i) for j, o in enumerate(rects))
        if not inside:
            out.append(r)
    return sorted(set(out), key=lambda r: (r.layer, r.net, r.x0, r.y0, r.x1, r.y1))
