"""In-cell routing: strategies behind one interface (base.Router)."""
from __future__ import annotations

from ..placement.placer import Placement
from .base import Routing, RoutingError, problem
from .rows import RowRouter

ROUTERS = {r.name: r for r in (RowRouter(),)}
DEFAULT = "rows"


def route(pl: Placement, router: str = DEFAULT) -> Routing:
    """Route a placement with the named strategy."""
    if router not in ROUTERS:
        raise RoutingError(f"{pl.cell}: unknown router '{router}'; known: {', '.join(ROUTERS)}")
    return ROUTERS[router].route(problem(pl))
