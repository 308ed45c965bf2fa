"""Generator v2: slot order (Euler trails over both rows), exact x by CP-SAT,
li1/met1 routing by a maze router with CP-SAT to complete (routing/cpsat.py), geometry on
the row template.

``generate`` routes the placements from the narrowest width up and keeps the first that
routes: the maze router answers in a fraction of a second where a CP-SAT search of the
whole cell took seconds to minutes (issue 37), so the narrowest widths are tried first
again.  Placements that differ only by a renaming of their nets are one routing problem
and are routed once.  Every step is deterministic.  A cell that cannot be routed raises
RoutingError naming the cell and the nets, and nothing is drawn.
"""
from __future__ import annotations

import itertools
import time
from dataclasses import dataclass, field

from .model import Layout
from .layout.draw2 import draw
from .placement.placer import fingers
from .placement.rows import Placement2, PlacementError, orders, place_x
from .routing.cpsat import SUPPLY_Y, MazeLeft, Routing2, RoutingError, Unroutable, exact, route
from .schematic.netlist import Circuit
from .tech import template as T

MAX_EXTRA_SITES = 6    # a cell may be this many sites wider than its narrowest placement
ORDERS = 8
EXACT_PLACEMENTS = 3   # placements of one width searched whole by CP-SAT, while each is proven not to route


@dataclass
class Result:
    layout: Layout
    placement: Placement2
    routing: Routing2
    seconds: float
    tries: list[str] = field(default_factory=list)
    pin_pads: bool = True          # every signal pin has its via1 pad
    work: float = 0.0              # CP-SAT deterministic seconds of every routing tried


def generate_all(circuits: dict[str, Circuit], jobs: int, pads_required: tuple = ()) -> dict[str, Result]:
    """``generate`` of every circuit, on ``jobs`` processes; by name.  The circuits named in
    ``pads_required`` must have their pins' pads (as build.py asks of every logic cell)."""
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        return dict(zip(circuits, ex.map(generate, circuits.values(), itertools.repeat(2.0), itertools.repeat(1),
                                         [n in pads_required for n in circuits])))


def placements(circ: Circuit, min_sites: int = 1) -> dict[int, list[tuple[int, int, Placement2, tuple]]]:
    """(order, extra sites, placement, routing form) by width, from the narrowest placement to
    MAX_EXTRA_SITES above it, in the order of the order search; identical placements once."""
    fs = fingers(circ)
    seqs = orders(circ, fs, keep=ORDERS)
    ports = set(circ.signal_ports)
    found, seen, last = [], set(), None
    for extra in range(MAX_EXTRA_SITES + 1):
        for k, seq in enumerate(seqs):
            try:
                pl = place_x(circ, seq, fs, extra_sites=extra, min_sites=min_sites)
            except PlacementError as e:
                last = e
                continue
            key = (pl.width, tuple(pl.gates), tuple(pl.contacts), tuple((g.net, g.pad) for g in pl.groups))
            if key not in seen:
                seen.add(key)
                found.append((k, extra, pl, routing_form(pl, ports)))
    if not found:
        raise RoutingError(f"{circ.name}: no placement ({last})")
    top = min(c[2].width for c in found) + MAX_EXTRA_SITES * T.SITE_W
    by_width: dict[int, list] = {}
    for c in found:
        if c[2].width <= top:
            by_width.setdefault(c[2].width, []).append(c)
    return dict(sorted(by_width.items()))


def routing_form(pl: Placement2, ports: set[str]) -> tuple:
    """What the router sees of a placement, each signal net named by its first place (contacts
    by x, then gate groups) and whether it is a pin: two placements of one form are one routing
    problem up to the nets' names."""
    names: dict[str, tuple] = {}

    def name(net: str):
        if net in SUPPLY_Y:
            return net
        return names.setdefault(net, (len(names), net in ports))
    contacts = tuple((c.kind, c.x, name(c.net)) for c in pl.contacts)
    groups = tuple((name(g.net), g.pad, tuple(g.slots)) for g in pl.groups)
    return pl.width, tuple(pl.gates), contacts, groups


class _Search:
    """The routings tried for one cell: their work, a line each, and per width (and with or
    without pads) the placement whose maze routing came closest, for ``exact``."""

    def __init__(self, time_limit: float):
        self.time_limit = time_limit
        self.tries: list[str] = []
        self.work = 0.0
        self.error: RoutingError | None = None
        self.closest: dict[tuple[int, bool], list] = {}

    def at(self, cands: list, ports: set) -> tuple[Routing2, Placement2] | None:
        """The first placement of one width that routes, as (routing, placement).  A placement
        that is one tried before up to a renaming of the nets (knit_rdtg1_1's orders that swap
        A and RBL) is the same routing problem and is left out."""
        forms = set()
        for k, extra, pl, form in cands:
            if form in forms:
                continue
            forms.add(form)
            t = time.perf_counter()
            line = f"order {k} +{extra} sites ({pl.sites}){'' if ports else ' no pads'}"
            try:
                rt = route(pl, self.time_limit, ports=ports)
            except RoutingError as e:
                self._failed(line, t, e)
                if isinstance(e, MazeLeft):
                    self.closest.setdefault((pl.width, bool(ports)), []).append(((len(e.nets), k), line, pl, e))
                continue
            return self._routed(line, t, rt), pl
        return None

    def exact(self, width: int, ports: set) -> tuple[Routing2, Placement2] | None:
        """The placements of ``width`` whose maze routings came closest (fewest nets breaking a
        rule first), each routed by a search of the whole cell (cpsat.exact) while the one
        before was proven not to route, EXACT_PLACEMENTS at most: (routing, placement) or None.
        A search that ran out of its limit ends the width: the next would likely too."""
        for _, line, pl, left in sorted(self.closest.pop((width, bool(ports)), []), key=lambda c: c[0])[:EXACT_PLACEMENTS]:
            t = time.perf_counter()
            try:
                rt = exact(left, self.time_limit)
            except RoutingError as e:
                self._failed(f"{line}, every net", t, e)
                if not isinstance(e, Unroutable):
                    return None
                continue
            return self._routed(f"{line}, every net", t, rt), pl
        return None

    def _failed(self, line: str, t: float, e: RoutingError) -> None:
        self.work += e.work
        self.error = e
        self.tries.append(f"{line}: {time.perf_counter() - t:.2f} s, {e.work:.2f} det s, failed")

    def _routed(self, line: str, t: float, rt: Routing2) -> Routing2:
        self.work += rt.work
        self.tries.append(f"{line}: {time.perf_counter() - t:.2f} s, {rt.work:.2f} det s, "
                          f"routed ({rt.status}, {rt.maze} maze rounds)")
        return rt

    def width(self, how, arg, ports: set, pads_required: bool) -> tuple | None:
        """(routing, placement, with pads) at one width by ``how(arg, ports)`` (``at`` the width's
        placements, ``exact`` the width).  Pads not required (a test circuit), the width is
        routed without them first, a routing with pads being one without them too; where that
        routes, the maze tries the pads at the same width."""
        if pads_required or not ports:
            done = how(arg, ports)
            return None if done is None else (*done, True)
        bare = how(arg, set())
        if bare is None:
            return None
        padded = self.at(arg, ports) if how == self.at else None
        return (*padded, True) if padded is not None else (*bare, False)


def generate(circ: Circuit, time_limit: float = 2.0, min_sites: int = 1, pads_required: bool = False) -> Result:
    """Place and route ``circ``.  The maze router tries the placements from the narrowest width
    up, and the first width at which one routes stands; then each narrower width in turn
    (while one routes) gets one search of the whole cell by CP-SAT (cpsat.exact), on the
    placement whose maze routing came closest.  Where the maze routes no width, that search
    goes down from the widest the same way: a cell that routes nowhere costs one search, not
    one a width.  ``min_sites`` widens cells whose width is their name
    (decaps).  Every signal pin gets a met1 pad where a block router lands via1
    (routing/grid.py, pad_sites).  ``pads_required``: fail rather than draw the pins without;
    a circuit that may do without pads (a test circuit of tests/cases) is routed without them
    first at each width, and drawn with them where the maze also routes them at that width
    (never wider for its pads)."""
    t0 = time.perf_counter()
    by_width = placements(circ, min_sites)
    ports = set(circ.signal_ports)
    search = _Search(time_limit)
    found = None
    for cands in by_width.values():
        found = search.width(search.at, cands, ports, pads_required)
        if found is not None:
            break
    for w in reversed([w for w in by_width if found is None or w < found[1].width]):
        closer = search.width(search.exact, w, ports, pads_required)
        if closer is None:
            break
        found = closer
    if found is None:
        raise RoutingError(f"{search.error} (tried {len(search.tries)} placements)", search.work)
    rt, pl, padded = found
    return Result(draw(circ, pl, rt), pl, rt, round(time.perf_counter() - t0, 3), search.tries,
                  pin_pads=padded, work=round(search.work, 3))
