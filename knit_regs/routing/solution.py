"""A routing of a grid problem (grid.py), whichever router found it: the check of every rule
of the problem against it, and the rectangles it draws.

``violations`` is the one statement of what a legal routing is, besides the CP-SAT model
that encodes the same rules as constraints: the maze router (maze.py) stops when it finds
none, and gives the nets it names to CP-SAT (cpsat.py) to complete.
"""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field

from ..model import Rect
from ..tech import layers as L
from ..tech import rules as R
from .base import RoutingError
from .grid import (ACCESS_POINTS, EDGE_MARGIN, RAILS, SPACING, Elem, Problem, gap, gap_box, pads_clash,
                   pin_pad)

MIN_AREA = {L.LI: R.LI_6.value, L.M1: R.M1_6.value}
HOLE_AREA = {L.M1: R.M1_7.value}                 # met1 holes below m1.7 are filled


@dataclass
class Solution:
    use: set                     # (net, element) pairs drawn
    chosen: set                  # option ids drawn (the always-drawn ones too)
    pads: dict = field(default_factory=dict)      # pin -> site index of its via1 pad
    windows: dict = field(default_factory=dict)   # pin -> site indices of its access points (the pad's too)


@dataclass
class Routing2:
    rects: list[Rect]
    nets: list[str]
    pads: dict = field(default_factory=dict)     # group index -> chosen pad x
    pin_pads: dict = field(default_factory=dict)  # pin -> its met1 via1 pad (Rect)
    seconds: float = 0.0
    status: str = ""      # "maze" (the maze alone) or CP-SAT's status of the completion
    work: float = 0.0     # CP-SAT deterministic seconds of the completion (the same on every machine)
    wire: int = 0         # the wire cost of the routing (the elements' costs)
    width: int = 0        # of the placement routed
    maze: int = 0         # the maze router's rounds (PathFinder iterations)


# --------------------------------------------------------------------------- the check
def violations(prob: Problem, sol: Solution, islands: bool = True) -> list[tuple[str, frozenset]]:
    """Every rule of the problem that ``sol`` breaks, as (what, the nets involved).  ``islands``:
    an element of a net off the tree of its terminals breaks a rule too (CP-SAT's flows may
    circle on a lone wire, which the drawing prunes: prune_stubs)."""
    out: list[tuple[str, frozenset]] = []
    elems = prob.elems
    by_elem = defaultdict(set)
    for n, i in sol.use:
        by_elem[i].add(n)
    used = set(sol.use)
    for i, ns in sorted(by_elem.items()):
        if len(ns) > 1:
            out.append((f"element {i} shared", frozenset(ns)))
        for n in sorted(ns - set(prob.allowed[i])):
            out.append((f"element {i} not allowed for {n}", frozenset([n])))
        e = elems[i]
        for n in sorted(ns):
            if e.kind in ("wire", "via"):
                need = [prob.index.get(v) for v in e.nodes] + ([i + 1] if e.kind == "via" else [])
                if any(j is None or (n, j) not in used for j in need):
                    out.append((f"element {i} of {n} without its nodes", frozenset([n])))
            elif e.kind == "cap" and (n, i - 1) not in used:
                out.append((f"cap {i} of {n} without its mcon", frozenset([n])))
            elif e.kind == "node" and not any((n, k) in used for k in prob.incident.get(e.nodes[0], [])):
                out.append((f"node {i} of {n} under no wire", frozenset([n])))
    for layer, i, j, d, over in prob.near:
        for a in by_elem.get(i, ()):
            for b in by_elem.get(j, ()):
                if a != b:
                    out.append((f"{layer} {i} and {j} too close", frozenset([a, b])))
                elif layer == L.MCON:
                    out.append((f"mcons {i} and {j} too close", frozenset([a])))
                elif not over and d > 0 and not elems[i].kind == elems[j].kind == "cap" \
                        and not any((a, k) in used for k in prob.covering(layer, gap_box(elems[i].rect, elems[j].rect))):
                    out.append((f"notch between {i} and {j}", frozenset([a])))
    for i, n, oid, br, conflict in prob.cond:
        if (n, i) in used and (oid is None or oid in sol.chosen):
            if conflict:
                out.append((f"element {i} of {n} against option {oid}", frozenset([n, prob.owner[oid]])))
            elif not any((n, k) in used for k in br):
                out.append((f"notch of element {i} of {n} to option {oid}", frozenset([n])))
    for a, b in prob.clash:
        if a in sol.chosen and b in sol.chosen:
            out.append((f"options {a} and {b} clash", frozenset([prob.owner[a], prob.owner[b]])))
    out += _unconnected(prob, sol, islands)
    out += _pin_access(prob, sol, by_elem)
    return out


def _unconnected(prob: Problem, sol: Solution, islands: bool) -> list:
    """Each net's terminals joined by its elements, one option of each terminal drawn, and no
    element of the net off that tree."""
    out = []
    parent: dict = {}

    def find(v):
        while parent.setdefault(v, v) != v:
            parent[v] = parent[parent[v]]
            v = parent[v]
        return v

    def join(a, b):
        parent[find(a)] = find(b)
    for n, i in sol.use:
        e = prob.elems[i]
        for v in e.nodes:
            join((n, e.nodes[0]), (n, v))
    for n in prob.nets:
        reached = []
        for k, t in enumerate(prob.by_net[n]):
            drawn = [o for o in t.options if o.id in sol.chosen]
            if len(drawn) != 1:
                out.append((f"terminal {k} of {n} has {len(drawn)} options drawn", frozenset([n])))
                continue
            members = [v for v in drawn[0].members if (n, prob.index[v]) in sol.use]
            if not members:
                out.append((f"terminal {k} of {n} not reached", frozenset([n])))
                continue
            for v in members[1:]:
                join((n, members[0]), (n, v))     # the terminal's shape joins its nodes
            reached.append(members[0])
        roots = {find((n, v)) for v in reached}   # once every terminal has joined its nodes
        if islands:
            roots |= {find((n, prob.elems[i].nodes[0])) for m, i in sol.use if m == n}
        if len(roots) > 1:
            out.append((f"net {n} in {len(roots)} pieces", frozenset([n])))
    return out


def _pin_access(prob: Problem, sol: Solution, by_elem: dict) -> list:
    """Each pin's pad joins met1 of its net with no other met1 within met1.2 (and no own met1
    so close that it leaves a notch); ACCESS_POINTS places in all, each joining met1 of the pin
    with no other net's met1 within met1.2; two pins' pads keep met1.2, as do a pad and
    another pin's places."""
    out = []
    pins = sorted(prob.ports & set(prob.nets))
    for n in pins:
        if n not in sol.pads or len(set(sol.windows.get(n, []))) != ACCESS_POINTS \
                or sol.pads[n] not in sol.windows[n]:
            out.append((f"pin {n} without its pad and {ACCESS_POINTS} access points", frozenset([n])))
            continue
        for s in sol.windows[n]:
            site = prob.sites[s]
            if not any(n in by_elem.get(j, ()) for j in site.joins):
                out.append((f"access point {s} of {n} joins no met1 of it", frozenset([n])))
            for i in site.near:
                others = by_elem.get(i, set()) - {n}
                if others:
                    out.append((f"access point {s} of {n} beside met1 {i}", frozenset({n} | others)))
                elif s == sol.pads[n] and n in by_elem.get(i, ()) and i in site.notch \
                        and not any(n in by_elem.get(k, ()) for k in site.notch[i]):
                    out.append((f"pad {s} of {n} leaves a notch to met1 {i}", frozenset([n])))
    for a in pins:
        for b in pins:
            if a < b and a in sol.pads and b in sol.pads:
                pa, pb = (pin_pad(a, prob.sites[sol.pads[a]].x, prob.sites[sol.pads[a]].y),
                          pin_pad(b, prob.sites[sol.pads[b]].x, prob.sites[sol.pads[b]].y))
                if pads_clash(pa, pb):
                    out.append((f"pads of {a} and {b} clash", frozenset([a, b])))
            if a != b and a in sol.pads and b in sol.windows:
                pa = pin_pad(a, prob.sites[sol.pads[a]].x, prob.sites[sol.pads[a]].y)
                for s in sol.windows[b]:
                    if s != sol.pads.get(b) and pads_clash(pa, pin_pad(b, prob.sites[s].x, prob.sites[s].y)):
                        out.append((f"pad of {a} on an access point of {b}", frozenset([a, b])))
    return out


# --------------------------------------------------------------------------- drawing
def draw_routing(prob: Problem, sol: Solution, status: str, work: float, secs: float, rounds: int = 0) -> Routing2:
    """The rectangles of a legal routing: its elements without dead ends, the terminals' shapes
    that depend on it, the pin pads, and what closes notches, holes and small areas."""
    pl, elems = prob.pl, prob.elems
    wire = sum(elems[i].cost for _, i in sol.use)
    chosen = pruned(prob, sol).use
    rects = []
    for (n, i) in sorted(chosen, key=lambda k: (k[1], k[0])):
        e = elems[i]
        if e.kind == "node" and any(v[2] in RAILS for v in e.nodes):
            continue
        rects.append(Rect(e.layer, *e.rect, n))
    pads = {t.group: next(o.x for o in t.options if o.id in sol.chosen) for t in prob.terms if t.group is not None}
    shapes_drawn = [prob.options[oid].shape for oid in sorted(sol.chosen) if prob.options[oid].shape is not None]
    rects += [o.shape for t in prob.terms if t.group is not None and t.net in prob.ports for o in t.options
              if o.id in sol.chosen]          # pin pads grown to a track line
    pin_pads = {}
    for net in sorted(sol.pads):
        s = prob.sites[sol.pads[net]]
        pin_pads[net] = pin_pad(net, s.x, s.y)
        rects.append(pin_pads[net])
    rects += fill_notches(rects + shapes_drawn)
    grown = grow_small(pl, rects + shapes_drawn + prob.fixed)
    # a grown piece may face its own net; only its gaps are filled again (a fill between two
    # fills of the first pass may reach past the wires that close each, and leave a notch)
    rects += grown + fill_notches(rects + shapes_drawn + grown, among=set(grown))
    rects += close_holes(rects + shapes_drawn)
    return Routing2(_merge(rects), prob.nets, pads, pin_pads, round(secs, 3), status, round(work, 3),
                    wire, pl.width, rounds)


def pruned(prob: Problem, sol: Solution) -> Solution:
    """``sol`` without dead ends (prune_stubs): what its terminals, pads and access points
    need."""
    anchors = {(prob.owner[oid], v) for oid in sol.chosen for v in prob.options[oid].members}
    for n, ss in sol.windows.items():
        for s in ss:
            anchors |= {(n, v) for j in prob.sites[s].joins if (n, j) in sol.use for v in prob.elems[j].nodes}
    return Solution(prune_stubs(prob.elems, sol.use, anchors), sol.chosen, sol.pads, sol.windows)


def prune_stubs(elems: list[Elem], chosen: set, anchors: set) -> set:
    """``chosen`` (net, element) without dead ends: a wire or mcon whose end node carries
    nothing else and is no terminal or pin pad leads nowhere; the block router would land on
    the stub and meet its notches (issue 17).  Nodes left without a wire or mcon go too, and
    an mcon's cap goes with it."""
    chosen = set(chosen)
    while True:
        degree: dict = defaultdict(list)
        for n, i in chosen:
            if elems[i].kind in ("wire", "via"):
                for v in elems[i].nodes:
                    degree[(n, v)].append(i)
        dead = {(n, i) for (n, v), ids in degree.items() if len(ids) == 1 and (n, v) not in anchors
                and v[2] not in RAILS for i in ids}
        if not dead:
            break
        chosen -= dead
        chosen -= {(n, i + 1) for n, i in dead if elems[i].kind == "via"}
    live = {(n, v) for n, i in chosen if elems[i].kind in ("wire", "via") for v in elems[i].nodes}
    return {(n, i) for n, i in chosen if elems[i].kind != "node" or (n, elems[i].nodes[0]) in live
            or (n, elems[i].nodes[0]) in anchors}


def _polygons(rects: list[Rect]) -> list[list[Rect]]:
    """Same-layer, same-net rectangles grouped into touching sets (one polygon each), in the
    order of their first rectangle."""
    parent = list(range(len(rects)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    by = defaultdict(list)
    for k, r in enumerate(rects):
        by[(r.layer, r.net)].append(k)
    for ks in by.values():
        ks = sorted(ks, key=lambda k: rects[k].x0)
        for a, i in enumerate(ks):
            r = rects[i]
            for j in ks[a + 1:]:
                o = rects[j]
                if o.x0 > r.x1:
                    break
                if o.y0 <= r.y1 and r.y0 <= o.y1:
                    parent[find(i)] = find(j)
    groups: dict = {}
    for k in range(len(rects)):
        groups.setdefault(find(k), []).append(rects[k])
    return list(groups.values())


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


def grow_small(pl, rects: list[Rect]) -> list[Rect]:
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


def fill_notches(rects: list[Rect], among: set | None = None) -> list[Rect]:
    """Rectangles that close the gaps narrower than the spacing between two
    shapes of one net and layer (the rules only let such shapes be drawn when
    a wire joins them): a notch is a spacing error to the rule deck, whatever
    the nets.  ``among``: only the gaps of these shapes."""
    out = []
    by = defaultdict(list)
    for r in rects:
        if r.layer in (L.LI, L.M1):
            by[(r.layer, r.net)].append(r)
    for (layer, _), rs in sorted(by.items()):
        for k, a in enumerate(rs):
            for b in rs[k + 1:]:
                if among is not None and a not in among and b not in among:
                    continue
                d, over = gap((a.x0, a.y0, a.x1, a.y1), (b.x0, b.y0, b.x1, b.y1))
                if over or d == 0 or d >= SPACING[layer]:
                    continue
                x0, x1 = sorted((max(a.x0, b.x0), min(a.x1, b.x1)))
                y0, y1 = sorted((max(a.y0, b.y0), min(a.y1, b.y1)))
                out.append(Rect(layer, x0, y0, x1, y1, a.net))
    return out


def _merge(rects: list[Rect]) -> list[Rect]:
    """Drop rectangles that lie inside another of the same layer and net."""
    out = set()
    by = defaultdict(list)
    for r in set(rects):
        by[(r.layer, r.net)].append(r)
    for rs in by.values():
        for r in rs:
            if not any(o != r and o.x0 <= r.x0 and o.y0 <= r.y0 and r.x1 <= o.x1 and r.y1 <= o.y1 for o in rs):
                out.add(r)
    return sorted(out, key=lambda r: (r.layer, r.net, r.x0, r.y0, r.x1, r.y1))
