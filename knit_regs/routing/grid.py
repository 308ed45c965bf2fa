"""The in-cell routing problem: a layered grid of li1 and met1 elements and the design
rules between them, compiled once per placement into tables that the maze router
(maze.py) and the CP-SAT model (cpsat.py) read alike.

The grid has a column at every diffusion contact, gate and gate-pad place of the
placement, and on every vertical met1 track line of the template that keeps half a
pitch from them (a wider cell then has more columns to route in), and one row per
in-cell met1 row of the template (n, g, c, p), plus the rails when a gate is tied to
one.  Each element (a node, a wire between two neighbouring nodes, an mcon between
li1 and met1 with its met1 cap) is drawn as a fixed rectangle, so the design rules
become pairwise relations computed once from the rule values in ``tech/rules.py``:
two elements closer than the layer's spacing may not carry different nets, and may
carry the same net only where a wire between them closes the gap (a notch).
"""
from __future__ import annotations

import itertools
from collections import defaultdict
from dataclasses import dataclass, field

from ..model import Rect
from ..placement.rows import Placement2
from ..tech import layers as L
from ..tech import rules as R
from ..tech import template as T
from .base import RoutingError

SUPPLY_Y = {"VGND": 0, "VPWR": T.HEIGHT}
ROW_Y = dict(T.G2_M1_ROWS)                                # n, g, c, p: the in-cell met1 rows
SPACING = {L.LI: R.LI_3.value, L.M1: R.M1_2.value, L.MCON: R.CT_2.value}
EDGE_MARGIN = {L.LI: R.LI_3.value // 2, L.M1: R.M1_2.value // 2, L.MCON: 0}
WIDTH = {L.LI: R.LI_1.value, L.M1: R.M1_1.value, L.MCON: 0}
LI_H = R.LI_1.value // 2                                  # 85: li1 wires at minimum width
CT_H = R.CT_1.value // 2                                  # 85
M1_H = T.G2_M1_HALF                                       # 115: an mcon's met1 cap, met1.4 across the row
M1_PAD_H = T.G2_M1_PAD_HALF                               # 145: and met1.5 along it
M1_W = R.M1_1.value // 2                                  # 70: met1 wires at met1.1, thinner than the caps,
                                                          # so a pin pad clears the next row's wires
PAD_STEP = 40                                             # pad places closer than this add little but elements
SPAN = T.G2_PAD_TO_PAD                                    # a net's wires stay this close to its terminals
# a track column is added only this far from every other column: nearer, it adds elements
# that conflict with the column beside it and no room
TRACK_CLEARANCE = T.TRACK_PITCH // 2
# access points per signal pin: OpenROAD's detailed router asks at least this many of a pin
# in every orientation and offset (tests/test_pin_access.py).  One is the pin's pad; the
# others are free windows, points of the via1 grid where a pad would fit on met1 of the pin
# (issue 18: a pin whose other met1 lay off the grid or beside another net had one point)
ACCESS_POINTS = 2
# element costs per nm, and of an mcon with its cap: li1 is resistive, but every met1 shape in
# a cell takes a track from the block router (issue 37), so met1 costs more than li1
COST_PER_NM = {L.LI: 2, L.M1: 5}
MCON_COST = 150
RAILS = ("r0", "r1")
BUCKET = 200                                              # nm: the squares of the wire index


@dataclass(frozen=True)
class Elem:
    kind: str            # "node", "wire", "via", "cap" (an mcon's met1)
    layer: str           # L.LI, L.M1, L.MCON
    nodes: tuple         # the grid nodes it touches: ((layer, col, row), ...)
    rect: tuple          # (x0, y0, x1, y1)
    cost: int = 0


@dataclass
class Option:
    """One place of a terminal's li1 shape (a gate pad may take several)."""
    shape: Rect | None                   # li1 shape drawn when chosen (None: a rail)
    members: list = field(default_factory=list)   # grid nodes inside it
    x: int = 0
    id: int = -1                          # index in Problem.options
    always: bool = True                   # the terminal's only option: always drawn


@dataclass
class Terminal:
    net: str
    options: list[Option]
    group: int | None = None             # index of the pad's gate group


@dataclass
class PadSite:
    """A point of the block router's via1 grid where a pin's met1 pad may sit."""
    x: int
    y: int
    joins: dict          # met1 element -> its met1 node: met1 that a pad here joins
    near: list           # met1 elements within met1.2 of the pad (square gap)
    # near met1 not joined -> the wires that close the notch it leaves to the pad (none: the
    # pad may not stand beside it)
    notch: dict = field(default_factory=dict)


@dataclass
class Problem:
    pl: Placement2
    ports: frozenset
    nets: list[str]                       # the nets routed
    by_net: dict[str, list[Terminal]]     # net -> terminals (the first is where its tree starts)
    terms: list[Terminal]                 # every terminal, routed or not
    options: list[Option]                 # every option by id
    owner: list[str]                      # option id -> net
    fixed: list[Rect]                     # supply shapes always drawn
    elems: list[Elem]
    index: dict                           # grid node -> its node element
    cols: list[int]
    allowed: list[list[str]]              # element -> nets that may use it
    # (element, net, option id, bridges, conflict): with the option drawn, the element may
    # not carry the net (conflict), or only with one of the bridge wires (a notch)
    cond: list[tuple]
    near: list[tuple]                     # (layer, i, j, gap, overlap): pairs closer than the spacing
    clash: list[tuple[int, int]]          # options that may not both be drawn
    sites: list[PadSite]
    incident: dict = field(default_factory=dict)   # grid node -> wires and mcons touching it
    _wires: dict = field(default_factory=dict, repr=False)
    _covers: dict = field(default_factory=dict, repr=False)

    def covering(self, layer: str, box: tuple) -> list[int]:
        """Wires of ``layer`` whose rectangle covers ``box`` (they close a notch), by index."""
        key = (layer, box)
        if key not in self._covers:
            x0, y0, x1, y1 = box
            self._covers[key] = [k for k in self._wire_index().get((layer, x0 // BUCKET, y0 // BUCKET), ())
                                 if self.elems[k].rect[0] <= x0 and self.elems[k].rect[1] <= y0
                                 and x1 <= self.elems[k].rect[2] and y1 <= self.elems[k].rect[3]]
        return self._covers[key]

    def _wire_index(self) -> dict:
        """Wires by layer and the BUCKET squares their rectangles meet."""
        if not self._wires:
            for k, e in enumerate(self.elems):
                if e.kind == "wire":
                    x0, y0, x1, y1 = e.rect
                    for bx in range(x0 // BUCKET, x1 // BUCKET + 1):
                        for by in range(y0 // BUCKET, y1 // BUCKET + 1):
                            self._wires.setdefault((e.layer, bx, by), []).append(k)
        return self._wires


# --------------------------------------------------------------------------- geometry
def gap(a: tuple, b: tuple) -> tuple[float, bool]:
    """(Euclidean distance, True if the interiors overlap) of two rectangles."""
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    over = b[0] < a[2] and a[0] < b[2] and b[1] < a[3] and a[1] < b[3]
    return (dx * dx + dy * dy) ** 0.5, over


def square_gap(a: tuple, b: tuple) -> int:
    """The gap of two rectangles as both DRC engines see it at a corner: the larger of
    the x and y gaps (a square, not a circle, around each corner)."""
    return max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3], 0)


def pinch(a: tuple, b: tuple, w: int) -> bool:
    """Do two overlapping rectangles meet only in a corner narrower than w both ways?"""
    ox = min(a[2], b[2]) - max(a[0], b[0])
    oy = min(a[3], b[3]) - max(a[1], b[1])
    return ox < w and oy < w


def gap_box(a: tuple, b: tuple) -> tuple:
    """The rectangle between two rectangles that do not overlap (the notch to fill)."""
    x0, x1 = sorted((max(a[0], b[0]), min(a[2], b[2])))
    y0, y1 = sorted((max(a[1], b[1]), min(a[3], b[3])))
    return (x0, y0, x1, y1)


def near_pairs(elems: list[Elem], ids: list[int], spacing: int) -> list[tuple[int, int, float, bool]]:
    """The pairs (i, j, gap, overlap) of elements ``ids`` (ascending) closer than ``spacing``
    that share no grid node, in the order of itertools.combinations(ids, 2).  A sweep over the
    elements sorted by left edge meets only the pairs whose x extents come within ``spacing``:
    O(n log n + pairs) where comparing every pair was O(n^2)."""
    order = sorted(ids, key=lambda i: elems[i].rect[0])
    out = []
    for k, i in enumerate(order):
        right = elems[i].rect[2] + spacing
        for j in order[k + 1:]:
            if elems[j].rect[0] >= right:
                break
            a, b = (i, j) if i < j else (j, i)
            d, over = gap(elems[a].rect, elems[b].rect)
            if d < spacing and not set(elems[a].nodes) & set(elems[b].nodes):
                out.append((a, b, d, over))
    return sorted(out)


# --------------------------------------------------------------------------- terminals
def pin_pad(net: str, cx: int, cy: int) -> Rect:
    """A pin's met1 pad, where the block router lands via1, centred on (cx, cy)."""
    hx, hy = T.G2_PIN_PAD_HALF
    return Rect(L.M1, cx - hx, cy - hy, cx + hx, cy + hy, net)


def pads_clash(a: Rect, b: Rect) -> bool:
    return square_gap((a.x0, a.y0, a.x1, a.y1), (b.x0, b.y0, b.x1, b.y1)) < SPACING[L.M1]


def _track_x(x: int, width: int) -> int | None:
    """The vertical met1 track line nearest to x (the left one on a tie) along
    which an mcon stays li.3/2 inside the cell."""
    off, pitch = T.TRACKS_MET1["x"]
    lines = [t for t in range(off, width, pitch)
             if t - CT_H >= EDGE_MARGIN[L.LI] and t + CT_H <= width - EDGE_MARGIN[L.LI]]
    return min(lines, key=lambda t: (abs(t - x), t), default=None)


def pad_rect(net: str, x: int, width: int | None = None) -> Rect:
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


def pad_choices(pl: Placement2, k: int) -> list[int]:
    """Pad places of group k: over its gate lines, or beyond them on a poly bar in the
    pad row (as far as G2_PAD_TO_LINE from the neighbouring groups' gate lines and
    poly.2 from the cell edge).  Pads of neighbouring groups keep poly.2 to each
    other's pad-row poly (``pad_poly``)."""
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
        terms.append(Terminal(gr.net, [Option(pad_rect(gr.net, x, w), x=x) for x in pad_choices(pl, k)], k))
    for net, y in SUPPLY_Y.items():
        fixed.append(Rect(L.LI, 0, y - T.RAIL_LI_HALF, pl.width, y + T.RAIL_LI_HALF, net))
        fixed.append(Rect(L.M1, 0, y - T.RAIL_M1_HALF, pl.width, y + T.RAIL_M1_HALF, net))
    return terms, fixed


# --------------------------------------------------------------------------- grid
def columns(pl: Placement2) -> list[int]:
    """Every contact, gate and pad place, and the vertical met1 track lines clear of them."""
    xs = {c.x for c in pl.contacts} | set(pl.gates)
    for k in range(len(pl.groups)):
        xs |= set(pad_choices(pl, k))
    off, pitch = T.TRACKS_MET1["x"]
    for t in range(off, pl.width, pitch):
        if all(abs(t - x) >= TRACK_CLEARANCE for x in xs):
            xs.add(t)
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

    for layer in (L.LI, L.M1):
        h = LI_H if layer == L.LI else M1_W
        for ci, x in enumerate(cols):
            for r in rows:
                rect = (x - h, ys[r] - h, x + h, ys[r] + h)
                if r in RAILS:
                    rect = (x - 1, ys[r] - 1, x + 1, ys[r] + 1)   # on the rail: the rail is the shape
                if inside(layer, rect):
                    elems.append(Elem("node", layer, ((layer, ci, r),), rect))
    have = {e.nodes[0] for e in elems}
    for layer in (L.LI, L.M1):
        h = LI_H if layer == L.LI else M1_W
        w = COST_PER_NM[layer]
        for r in rows:
            if r in RAILS:
                continue
            y = ys[r]
            for ci in range(len(cols) - 1):
                a, b = (layer, ci, r), (layer, ci + 1, r)
                if a in have and b in have:
                    rect = (cols[ci] - h, y - h, cols[ci + 1] + h, y + h)
                    elems.append(Elem("wire", layer, (a, b), rect, w * (cols[ci + 1] - cols[ci]) // 10))
        for ci, x in enumerate(cols):
            for r0, r1 in zip(rows, rows[1:]):
                a, b = (layer, ci, r0), (layer, ci, r1)
                if a in have and b in have:
                    y0, y1 = ys[r0], ys[r1]
                    rect = (x - h, y0 - h, x + h, y1 + h)
                    if r0 == "r0":
                        rect = (x - h, y0, x + h, y1 + h)
                    if r1 == "r1":
                        rect = (x - h, y0 - h, x + h, y1)
                    elems.append(Elem("wire", layer, (a, b), rect, w * (y1 - y0) // 10))
    for ci, x in enumerate(cols):
        for r in ROW_Y:
            a, b = (L.LI, ci, r), (L.M1, ci, r)
            if a in have and b in have:
                elems.append(Elem("via", L.MCON, (a, b), (x - CT_H, ys[r] - CT_H, x + CT_H, ys[r] + CT_H), MCON_COST))
                # the mcon's met1 cap (met1.4/met1.5), drawn exactly when the mcon is
                elems.append(Elem("cap", L.M1, (b,), (x - M1_PAD_H, ys[r] - M1_H, x + M1_PAD_H, ys[r] + M1_H)))
    return elems


# --------------------------------------------------------------------------- the rules
def _against_shapes(e: Elem, n: str, shapes, covering):
    """How element e, carrying net n, stands to the shapes that may be drawn:
    None if it can never (a fixed shape of another net, or a notch with a fixed
    supply shape); else a list of (option id or None, bridge wires, is-conflict)."""
    out = []
    for layer, r, net, oid, always in shapes:
        if layer != e.layer:
            continue
        d, over = gap(e.rect, r)
        if d >= SPACING[layer]:
            continue
        if net != n or (over and pinch(e.rect, r, WIDTH[layer])):
            # another net's shape, or a corner overlap narrower than li.1/met1.1
            if always:
                return None
            out.append((oid, [], True))
        elif not over and d > 0:
            br = covering(layer, gap_box(e.rect, r))
            if not br and always:
                return None
            out.append((None if always else oid, br, False))
    return out


def compile_problem(pl: Placement2, ports: frozenset | set = frozenset()) -> Problem:
    """The routing problem of ``pl``: its grid, the nets to route and every rule as a table.  ``ports``: the cell's signal pins, whose gate pads reach a
    vertical track line and which each need a met1 via1 pad (``pad_sites``)."""
    ports = frozenset(ports)
    terms, fixed = terminals(pl, ports)
    by_net: dict[str, list[Terminal]] = defaultdict(list)
    for t in terms:
        by_net[t.net].append(t)
    rail_nets = {n for n in by_net if n in SUPPLY_Y}
    for net in rail_nets:                         # a gate tied to a rail: the rail is a terminal
        by_net[net].insert(0, Terminal(net, [Option(None)]))
    nets = sorted(n for n, ts in by_net.items() if len(ts) > 1 or n in ports)   # a pin needs its pad
    for n, ts in by_net.items():                  # pads of unrouted nets stay where placed
        if n not in nets:
            for t in ts:
                if t.group is not None:
                    t.options = [o for o in t.options if o.x == pl.groups[t.group].pad]
    elems = build_grid(pl, rail_nets)
    index = {e.nodes[0]: i for i, e in enumerate(elems) if e.kind == "node"}
    li_nodes = [e for e in elems if e.kind == "node" and e.layer == L.LI and e.nodes[0][2] in ROW_Y]
    for n in nets:
        for t in by_net[n]:
            for o in t.options:
                if o.shape is None:
                    row = "r0" if n == "VGND" else "r1"
                    o.members = [v for v in index if v[2] == row]
                    continue
                s = o.shape
                o.members = [e.nodes[0] for e in li_nodes if s.x0 <= e.rect[0] and e.rect[2] <= s.x1
                             and s.y0 <= e.rect[1] and e.rect[3] <= s.y1]
            t.options = [o for o in t.options if o.members]
            if not t.options:
                raise RoutingError(f"{pl.cell}: a terminal of net {n} meets no grid node")
    options, owner = [], []
    for t in terms + [ts[0] for n, ts in by_net.items() if n in rail_nets]:
        for o in t.options:
            o.id, o.always = len(options), len(t.options) == 1
            options.append(o)
            owner.append(t.net)
    cols = columns(pl)
    prob = Problem(pl, ports, nets, dict(by_net), terms, options, owner, fixed, elems, index, cols,
                   [], [], [], [], [])
    _allowed(prob)
    _near(prob)
    _clashes(prob)
    prob.sites = pad_sites(prob)
    for v in index:
        prob.incident[v] = []
    for i, e in enumerate(elems):
        if e.kind in ("wire", "via"):
            for v in e.nodes:
                prob.incident[v].append(i)
    return prob


def _allowed(prob: Problem) -> None:
    """The nets each element may carry, and the conditions the drawn shapes set on it."""
    pl, elems = prob.pl, prob.elems
    shapes = [(f.layer, (f.x0, f.y0, f.x1, f.y1), f.net, None, True) for f in prob.fixed]
    for t in prob.terms:
        for o in t.options:
            s = o.shape
            shapes.append((s.layer, (s.x0, s.y0, s.x1, s.y1), t.net, o.id, o.always))
    span = {}
    for n in prob.nets:
        xs = [o.x for t in prob.by_net[n] for o in t.options if o.shape is not None] or [0, pl.width]
        span[n] = (min(xs) - SPAN, max(xs) + SPAN)
    for i, e in enumerate(elems):
        ok = []
        rails = [v[2] for v in e.nodes if v[2] in RAILS]
        for n in prob.nets:
            if rails and any((r == "r0") != (n == "VGND") or (r == "r1") != (n == "VPWR") for r in rails):
                continue
            if not (span[n][0] <= e.rect[0] and e.rect[2] <= span[n][1]):
                continue
            res = _against_shapes(e, n, shapes, prob.covering)
            if res is None:
                continue
            prob.cond += [(i, n, oid, br, conflict) for oid, br, conflict in res]
            ok.append(n)
        prob.allowed.append(ok)
    # a wire or mcon needs its nodes, an mcon its cap (which follows it in elems), and a cap
    # is drawn only with its mcon
    for i, e in enumerate(elems):
        if e.kind in ("wire", "via"):
            need = [prob.index.get(v) for v in e.nodes]
            if e.kind == "via":
                need.append(i + 1)
            prob.allowed[i] = [n for n in prob.allowed[i]
                               if all(j is not None and n in prob.allowed[j] for j in need)]
        if e.kind == "cap":
            prob.allowed[i] = list(prob.allowed[i - 1])


def _near(prob: Problem) -> None:
    by_layer = defaultdict(list)
    for i, e in enumerate(prob.elems):
        if prob.allowed[i]:
            by_layer[e.layer].append(i)
    for layer, ids in sorted(by_layer.items()):
        prob.near += [(layer, i, j, d, over) for i, j, d, over in near_pairs(prob.elems, ids, SPACING[layer])]


def _clashes(prob: Problem) -> None:
    """Gate pads of different terminals keep li.3 (a pin's pad may grow to a track line), and
    neighbouring groups keep poly.2 in the pad row, whichever pads they take."""
    pl = prob.pl
    opts = [(t, o) for t in prob.terms if t.group is not None for o in t.options]
    for (ta, oa), (tb, ob) in itertools.combinations(opts, 2):
        if ta is tb:
            continue
        ra, rb = oa.shape, ob.shape
        d, over = gap((ra.x0, ra.y0, ra.x1, ra.y1), (rb.x0, rb.y0, rb.x1, rb.y1))
        if d >= SPACING[L.LI] or (ta.net == tb.net and over):
            continue
        if oa.always and ob.always:
            raise RoutingError(f"{pl.cell}: pads of {ta.net} and {tb.net} too close")
        prob.clash.append((oa.id, ob.id))
    by_group = {t.group: t for t in prob.terms if t.group is not None}
    for k in range(len(pl.groups) - 1):
        for oa in by_group[k].options:
            for ob in by_group[k + 1].options:
                if pad_poly(pl, k + 1, ob.x)[0] - pad_poly(pl, k, oa.x)[1] >= R.POLY_2.value:
                    continue
                if oa.always and ob.always:
                    raise RoutingError(f"{pl.cell}: pads of {by_group[k].net} and {by_group[k + 1].net} too close")
                prob.clash.append((oa.id, ob.id))


def pad_sites(prob: Problem) -> list[PadSite]:
    """Points of the via1 grid (a site centre on the met1 track line of an in-cell row) where
    a pin's met1 pad may sit, with the met1 it would join (overlapping by met1.1 one way: no
    neck) and the met1 within met1.2 of it.  Every pin needs one with met1 of its net to join,
    and ACCESS_POINTS such points in all."""
    hx, hy = T.G2_PIN_PAD_HALF
    m1 = [(i, e) for i, e in enumerate(prob.elems) if e.layer == L.M1]
    sites = []
    for ty in sorted(set(T.G2_PIN_PAD_Y.values())):
        for tx in T.pin_pad_xs(prob.pl.width):
            box = (tx - hx, ty - hy, tx + hx, ty + hy)
            joins = {j: next(v for v in e.nodes if v[0] == L.M1) for j, e in m1
                     if gap(e.rect, box)[1] and not pinch(e.rect, box, R.M1_1.value)}
            near = [i for i, x in m1 if square_gap(x.rect, box) < SPACING[L.M1]]
            notch = {i: tuple(prob.covering(L.M1, gap_box(box, prob.elems[i].rect))) for i in near
                     if i not in joins and not gap(prob.elems[i].rect, box)[1]}
            notch.update({i: () for i in near if i not in joins and i not in notch})   # a corner overlap
            sites.append(PadSite(tx, ty, joins, near, notch))
    for n in sorted(prob.ports & set(prob.nets)):
        can = [s for s in sites if any(n in prob.allowed[j] for j in s.joins)]
        if not can:
            raise RoutingError(f"{prob.pl.cell}: pin {n} has no place for a met1 pad")
        if len(can) < ACCESS_POINTS:
            raise RoutingError(f"{prob.pl.cell}: pin {n} has {len(can)} places for an access point "
                               f"(it needs {ACCESS_POINTS})")
    return sites
