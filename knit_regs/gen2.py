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
from .tech import template as T

MAX_EXTRA_SITES = 4
ORDERS = 8
PAD_TRIES = 16         # placements tried with via1 pads on every pin before drawing without
PAD_MARGIN = 2         # sites a cell may widen for its pads


@dataclass
class Result:
    layout: Layout
    placement: Placement2
    routing: Routing2
    seconds: float
    tries: list[str] = field(default_factory=list)
    pin_pads: bool = True          # every signal pin has its via1 pad
    work: float = 0.0              # CP-SAT deterministic seconds of every routing tried


def generate_all(circuits: dict[str, Circuit], jobs: int) -> dict[str, Result]:
    """``generate`` of every circuit, on ``jobs`` processes; by name."""
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        return dict(zip(circuits, ex.map(generate, circuits.values())))


def generate(circ: Circuit, time_limit: float = 4.0, min_sites: int = 1, pads_required: bool = False) -> Result:
    """Place and route ``circ``; ``min_sites`` widens cells whose width is their name (decaps).
    ``pads_required``: fail rather than draw the pins without via1 pads; the router then
    searches as long as the model's size asks (cpsat.WORK_PER_KVAR), where a circuit that
    may do without pads stops each search at ``time_limit`` (a test circuit of tests/cases:
    it falls back to no pads rather than search the latches' pads for minutes)."""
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
    # every pin gets a met1 pad where a block router lands via1 (routing/cpsat.py,
    # pin_access); unless the pads are required, a cell that cannot have them within
    # PAD_MARGIN of its narrowest routing without them (or within PAD_TRIES tries)
    # is drawn without (its pins are li1 only: Result.pin_pads)
    ports = set(circ.signal_ports)
    fallback, pad_fails, work = None, 0, 0.0
    for _, extra, k, pl in sorted(cands, key=lambda c: c[:3]):
        if fallback is not None and pl.width > fallback[1].width + PAD_MARGIN * T.SITE_W:
            break
        modes = ((True,) if pads_required or pad_fails < PAD_TRIES else ()) + \
            ((False,) if fallback is None and not pads_required else ())
        if not modes:
            break
        for with_pads in modes:
            t = time.perf_counter()
            try:
                rt = route(pl, time_limit, blame=False, ports=ports if with_pads else set(),
                           scaled=pads_required)
            except RoutingError as e:
                work += e.work
                tries.append(f"order {k} +{extra} sites ({pl.sites}){'' if with_pads else ' no pads'}: "
                             f"{time.perf_counter() - t:.1f} s")
                last_pl = pl
                pad_fails += with_pads
                continue
            work += rt.work
            if with_pads:
                return Result(draw(circ, pl, rt), pl, rt, round(time.perf_counter() - t0, 3), tries,
                              work=round(work, 3))
            fallback = (rt, pl)
    if fallback is not None:
        rt, pl = fallback
        return Result(draw(circ, pl, rt), pl, rt, round(time.perf_counter() - t0, 3), tries, pin_pads=False,
                      work=round(work, 3))
    if last_pl is not None:
        pads = ports if pads_required else set()
        try:
            route(last_pl, time_limit, ports=pads, scaled=pads_required)   # once more, to name the net
        except RoutingError as e:
            raise RoutingError(f"{e} (tried {len(tries)} placements)") from None
        raise RoutingError(f"{circ.name}: no placement routes with a via1 pad on every pin "
                           f"(tried {len(tries)} placements)")
    raise RoutingError(f"{circ.name}: no placement ({last})")
