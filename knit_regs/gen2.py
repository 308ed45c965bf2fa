"""Generator v2: slot order (Euler trails over both rows), exact x by CP-SAT,
li1/met1 routing by CP-SAT, geometry on the row template.

``generate`` searches the width downward from a placement that routes: it routes a
wide placement first, then each narrower width with the last routing as a hint, and
stops at the first width none of whose placements routes (issue 36: routing the
narrowest placements first spent 93-94 % of the time on placements that never
route).  Placements that differ only by a renaming of their nets are one routing
problem and are routed once.  Every step is deterministic.  A cell that cannot be
routed raises RoutingError naming the cell and the net, and nothing is drawn.
"""
from __future__ import annotations

import itertools
import time
from dataclasses import dataclass, field

from .model import Layout
from .layout.draw2 import draw
from .placement.placer import fingers
from .placement.rows import Placement2, PlacementError, orders, place_x
from .routing.cpsat import SUPPLY_Y, Routing2, RoutingError, improve, route
from .schematic.netlist import Circuit
from .tech import template as T

MAX_EXTRA_SITES = 4    # a cell may be this many sites wider than its narrowest placement
START_EXTRA = 1        # the width search starts this many sites above the narrowest placement
ORDERS = 8
PAD_MARGIN = 0         # sites a test circuit may widen for its pads: none, so that it is never
                       # wider than its narrowest routing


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
        return dict(zip(circuits, ex.map(generate, circuits.values(), itertools.repeat(4.0), itertools.repeat(1),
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
    """The routings tried for one cell: their work and a line each."""

    def __init__(self, circ: Circuit, time_limit: float, scaled: bool):
        self.circ, self.time_limit, self.scaled = circ, time_limit, scaled
        self.tries: list[str] = []
        self.work = 0.0
        self.last: Placement2 | None = None

    def at(self, cands: list, ports: set, hint: tuple | None) -> tuple[Routing2, Placement2, int] | None:
        """The first placement of one width that routes, as (routing, placement, order); the
        order of ``hint`` (another width's) first, its routing the search's hint.  A placement
        that is one tried before up to a renaming of the nets (knit_rdtg1_1's orders that swap
        A and RBL) is the same routing problem and is left out."""
        first = [c for c in cands if hint is not None and c[0] == hint[2]]
        forms = set()
        for k, extra, pl, form in first + [c for c in cands if c not in first]:
            if form in forms:
                continue
            forms.add(form)
            t = time.perf_counter()
            try:
                rt = route(pl, self.time_limit, blame=False, ports=ports, scaled=self.scaled,
                           hint=hint[0] if hint else None)
            except RoutingError as e:
                self.work += e.work
                self.last = pl
                self.tries.append(f"order {k} +{extra} sites ({pl.sites}){'' if ports else ' no pads'}: "
                                  f"{time.perf_counter() - t:.1f} s, {e.work:.1f} det s, failed")
                continue
            self.work += rt.work
            self.tries.append(f"order {k} +{extra} sites ({pl.sites}){'' if ports else ' no pads'}: "
                              f"{time.perf_counter() - t:.1f} s, {rt.work:.1f} det s, routed")
            return rt, pl, k
        return None

    def kept(self, found: tuple, ports: set) -> Routing2:
        """The routing kept for the placement the width search ``found``: that placement routed
        once more with the wire length as the search's objective (route(short=True), the
        router's search before issue 36: a cell whose placement is what it was keeps its
        layout, and the block router the met1 it left free).  Where that finds nothing within
        its limit, the width search's routing shortened (improve)."""
        rt, pl, k = found
        t = time.perf_counter()
        try:
            short = route(pl, self.time_limit, blame=False, ports=ports, scaled=self.scaled, short=True)
        except RoutingError as e:
            self.work += e.work
            self.tries.append(f"order {k} ({pl.sites} sites), short wires: {time.perf_counter() - t:.1f} s, "
                              f"{e.work:.1f} det s, none found")
        else:
            self.work += short.work
            self.tries.append(f"order {k} ({pl.sites} sites), short wires: {time.perf_counter() - t:.1f} s, "
                              f"{short.work:.1f} det s")
            return short
        done = rt.work
        rt = improve(rt)
        self.work += rt.work - done
        self.tries.append(f"the routing found, shortened: {rt.work - done:.1f} det s")
        return rt

    def narrowest(self, by_width: dict, ports: set, start: int, top: int,
                  hint: tuple | None = None) -> tuple[Routing2, Placement2, int] | None:
        """Route the widest width up to ``start`` (or the next wider ones up to ``top`` until one
        routes; ``hint`` for the first); from a width that routed at ``start`` or below, each
        narrower width with the last routing as hint, down to the first width that does not
        route.  (routing, placement, order) of the narrowest, or None."""
        widths = [w for w in by_width if w <= top]
        below = [w for w in widths if w <= start]
        up = ([below[-1]] if below else []) + [w for w in widths if w > start]
        found = None
        for w in up:
            found = self.at(by_width[w], ports, hint)
            if found is not None:
                break
        if found is None:
            return None
        if found[1].width <= start:
            for w in reversed([w for w in widths if w < found[1].width]):
                narrower = self.at(by_width[w], ports, found)
                if narrower is None:
                    break
                found = narrower
        return found


def generate(circ: Circuit, time_limit: float = 4.0, min_sites: int = 1, pads_required: bool = False) -> Result:
    """Place and route ``circ``; ``min_sites`` widens cells whose width is their name (decaps).
    Every signal pin gets a met1 pad where a block router lands via1 (routing/cpsat.py,
    pin_access).  ``pads_required``: fail rather than draw the pins without; the router then
    searches as long as the model's size asks (cpsat.WORK_PER_KVAR).  A circuit that may do
    without pads (a test circuit of tests/cases) stops each search at ``time_limit``: its
    narrowest width is searched without pads, and it has its pads only where they fit in
    PAD_MARGIN sites more."""
    t0 = time.perf_counter()
    by_width = placements(circ, min_sites)
    ports = set(circ.signal_ports)
    search = _Search(circ, time_limit, pads_required)
    narrowest = min(by_width)
    start, top = narrowest + START_EXTRA * T.SITE_W, narrowest + MAX_EXTRA_SITES * T.SITE_W
    padded = True
    if pads_required:
        done = search.narrowest(by_width, ports, start, top)
    else:
        # a routing with pads is one without them too: where none routes without, none
        # routes with; so the width without pads first, then the pads within PAD_MARGIN
        done = bare = search.narrowest(by_width, set(), start, top)
        if bare is not None:
            w = bare[1].width
            done = search.narrowest({k: v for k, v in by_width.items() if k >= w}, ports,
                                    w + PAD_MARGIN * T.SITE_W, w + PAD_MARGIN * T.SITE_W, bare) or bare
            padded = done is not bare
    if done is not None:
        pl = done[1]
        rt = search.kept(done, ports if padded else set())
        rt.model, rt.values = None, []          # the solver's model stays in this process
        return Result(draw(circ, pl, rt), pl, rt, round(time.perf_counter() - t0, 3), search.tries,
                      pin_pads=padded, work=round(search.work, 3))
    pads = ports if pads_required else set()
    try:
        route(search.last, time_limit, ports=pads, scaled=pads_required)   # once more, to name the net
    except RoutingError as e:
        raise RoutingError(f"{e} (tried {len(search.tries)} placements)", search.work) from None
    raise RoutingError(f"{circ.name}: no placement routes with a via1 pad on every pin "
                       f"(tried {len(search.tries)} placements)", search.work)
