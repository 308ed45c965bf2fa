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

from .model import Layout
from .layout.draw2 import draw
from .placement.placer import fingers
from .placement.rows import Placement2, PlacementError, orders, place_x
from .routing.cpsat import Routing2, RoutingError, route
from .schematic.netlist import Circuit

MAX_EXTRA_SITES = 4
ORDERS = 8


@dataclass
class Result:
    layout: Layout
    placement: Placement2
    routing: Routing2
    seconds: float
    tries: list[str] = field(default_factory=list)


def generate(circ: Circuit, time_limit: float = 4.0, min_sites: int = 1) -> Result:
    """Place and route ``circ``; ``min_sites`` widens cells whose width is their name (decaps)."""
    t0 = time.perf_counter()
    fs = fingers(circ)
    seqs = orders(circ, fs, keep=ORDERS)
    tries: list[str] = []
    last: Exception | None = None
    last_pl = None
    # every order at every width first (placement is cheap), then route the
    # narrowest first; identical placements are routed once
    cands, seen = [], set()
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
                cands.append((pl.width, extra, k, pl))
    for _, extra, k, pl in sorted(cands, key=lambda c: c[:3]):
        t = time.perf_counter()
        try:
            rt = route(pl, time_limit, blame=False, ports=set(circ.signal_ports))
        except RoutingError:
            tries.append(f"order {k} +{extra} sites ({pl.sites}): {time.perf_counter() - t:.1f} s")
            last_pl = pl
            continue
        lay = draw(circ, pl, rt)
        return Result(lay, pl, rt, round(time.perf_counter() - t0, 3), tries)
    if last_pl is not None:
        try:
            route(last_pl, time_limit, ports=set(circ.signal_ports))                    # once more, to name the net
        except RoutingError as e:
            raise RoutingError(f"{e} (tried {len(tries)} placements)") from None
    raise RoutingError(f"{circ.name}: no placement ({last})")
