"""Generator v2: slot order (Euler trails over both rows), exact x by CP-SAT,
li1/met1 routing by CP-SAT, geometry on the row template.

``generate`` tries the best slot orders at the narrowest width first and widens
a cell one site at a time (up to ``MAX_EXTRA_SITES``) until the router finds a
solution; every step is deterministic.  A cell that cannot be routed raises
RoutingError naming the cell and the net, and nothing is drawn.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field

from .layout.draw import Layout
from .layout.draw2 import draw
from .placement.placer import fingers
from .placement.rows import Placement2, PlacementError, orders, place_x
from .routing.cpsat import Routing2, RoutingError, route
from .schematic.netlist import Circuit

MAX_EXTRA_SITES = 3
ORDERS = 4


@dataclass
class Result:
    layout: Layout
    placement: Placement2
    routing: Routing2
    seconds: float
    tries: list[str] = field(default_factory=list)


def generate(circ: Circuit, time_limit: float = 20.0) -> Result:
    t0 = time.perf_counter()
    fs = fingers(circ)
    seqs = orders(circ, fs, keep=ORDERS)
    tries: list[str] = []
    last: Exception | None = None
    for extra in range(MAX_EXTRA_SITES + 1):
        cands = []
        for k, seq in enumerate(seqs):
            try:
                pl = place_x(circ, seq, fs, extra_sites=extra)
            except PlacementError as e:
                last = e
                continue
            cands.append((pl.width, k, pl))
        for _, k, pl in sorted(cands, key=lambda c: (c[0], c[1])):
            try:
                rt = route(pl, time_limit)
            except RoutingError as e:
                tries.append(f"order {k} +{extra} sites ({pl.sites}): {e}")
                last = e
                continue
            lay = draw(circ, pl, rt)
            return Result(lay, pl, rt, round(time.perf_counter() - t0, 3), tries)
    if isinstance(last, RoutingError):
        raise RoutingError(f"{last} (tried {len(tries)} placements)")
    raise RoutingError(f"{circ.name}: no placement ({last})")
