"""What a cell router gets and gives: one RoutingProblem in, one Routing out.

A Router is any object with ``route(problem) -> Routing``; ``ROUTERS`` names the
strategies and ``DEFAULT`` is the one the build uses.  The problem is built
from a placement: per net, the terminals that must be joined (diffusion
contacts, gate-pad groups, li1 stripes that cross the gate row), the shapes
already there (the rails), the layers the router may use and the track grid.
"""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field
from typing import Protocol

from ..model import Rect
from ..placement.placer import Placement
from ..tech import layers as L
from ..tech import pins as P
from ..tech import rules as R
from ..tech import template as T


class RoutingError(RuntimeError):
    """A net could not be routed; the message names the cell and the nets.  ``work``: the
    solver's deterministic seconds spent before it gave up (0 when no search ran)."""

    def __init__(self, msg: str, work: float = 0.0):
        super().__init__(msg)
        self.work = work


@dataclass(frozen=True)
class Terminal:
    net: str
    row: str      # "n", "p", "g" (template rows), or "x" (an li1 stripe crossing all rows)
    x: int
    xs: tuple[int, ...] = ()   # other places the mcon may take (along a gate pad)

    def options(self) -> list["Terminal"]:
        return [self] + [Terminal(self.net, self.row, x) for x in self.xs if x != self.x]


@dataclass
class RoutingProblem:
    cell: str
    width: int
    terminals: dict[str, list[Terminal]]              # net -> what must be joined
    crossing: set[int]                                # x of li1 stripes that cross the gate row
    obstructions: list[Rect]                          # fixed shapes (the rails)
    layers: tuple[str, ...] = L.ROUTING
    tracks: dict = field(default_factory=lambda: {L.LEF_LAYER[n]: T.TRACK_GRIDS[L.LEF_LAYER[n]] for n in L.ROUTING})

    def nets_to_route(self) -> dict[str, list[Terminal]]:
        """Nets that need metal: every rail-tied gate, and every net with two terminals or more."""
        return {n: t for n, t in self.terminals.items() if n in P.RAIL_Y or len(t) > 1}


@dataclass
class Routing:
    crossing: set[int] = field(default_factory=set)     # x of li1 stripes that cross the gap
    m1: list[Rect] = field(default_factory=list)
    mcon: list[Rect] = field(default_factory=list)
    rows: dict[str, str] = field(default_factory=dict)   # net -> trunk row


class Router(Protocol):
    name: str

    def route(self, problem: RoutingProblem) -> Routing: ...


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


def problem(pl: Placement) -> RoutingProblem:
    """The routing problem of a placement on the row template."""
    by_net: dict[str, list[Terminal]] = defaultdict(list)
    cols: dict[tuple[str, int], set[str]] = defaultdict(set)
    for c in pl.contacts:
        cols[(c.net, c.x)].add(c.kind)
    crossing = set()
    for (net, x), kinds in sorted(cols.items()):
        if net in P.RAILS:
            if kinds != {k for k, s in P.SUPPLY.items() if s == net}:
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
    rails = [Rect(L.M1, 0, y - T.RAIL_M1_HALF, pl.width, y + T.RAIL_M1_HALF, net) for net, y in P.RAIL_Y.items()]
    return RoutingProblem(pl.cell, pl.width, dict(by_net), crossing, rails)


def _clear_of_pads(pl: Placement, x: int) -> bool:
    return all(abs(x - g) >= T.CROSS_TO_GATE for g in pl.gates)
