"""docs/unmet.md: the one list of figures the project has set itself and not
yet met, and the measurement behind each row.

Each row of the table names a figure by its id; ``MEASURES`` holds the
function that measures it now.  ``knit-regs unmet`` prints the list,
``--measure`` re-measures every row, and ``--check-empty`` fails while the
list holds a row (a release is refused then).  tests/test_unmet.py keeps the
list true: a row whose figure is met, or whose measured value is stale, fails.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from . import paths

COLUMNS = ("id", "figure", "goal", "measured", "command")


@dataclass(frozen=True)
class Row:
    id: str
    figure: str
    goal: str
    measured: str
    command: str


@dataclass(frozen=True)
class Measure:
    value: str      # as the table's "measured" column states it
    met: bool


def rows(path: Path | None = None) -> list[Row]:
    """The table rows of the list (header and separator excluded)."""
    out = []
    for ln in (path or paths.UNMET).read_text().splitlines():
        cells = [c.strip() for c in ln.strip().strip("|").split("|")] if ln.startswith("|") else []
        if len(cells) != len(COLUMNS) or cells[0] == COLUMNS[0] or set(cells[0]) <= set("-: "):
            continue
        out.append(Row(*(c.strip("`") if i == 0 else c for i, c in enumerate(cells))))
    return out


# ---------------------------------------------------------------- measurements
def _routes(case: str) -> Measure:
    """Does the default generator place and route the circuit tests/cases/<case>.spice?"""
    from .placement.placer import place
    from .routing import RoutingError, route
    from .schematic.netlist import parse
    src = paths.CASES / f"{case}.spice"
    circ = parse(src.read_text(), {}, src)
    try:
        route(place(circ))
    except RoutingError:
        return Measure("RoutingError", False)
    return Measure("routes", True)


def _smallest_decap_sites() -> Measure:
    """Width in sites of the narrowest decap the generator draws (goal: 1 or 2 sites)."""
    from .build import specs
    from .layout import decap
    from .schematic import xschem
    from .schematic.netlist import parse
    sites = []
    for s in specs():
        if s.kind == "decap":
            text = xschem.instantiate(xschem.lvs_netlist(s.sch, paths.BUILD / "unmet" / s.name),
                                      dict(s.params), s.name)
            sites.append(decap.sites_needed(parse(text, dict(s.params), s.sch)))
    n = min(sites)
    return Measure(f"{n} sites", n <= 2)


MEASURES: dict[str, Callable[[], Measure]] = {
    "route-mux2-tg": lambda: _routes("mux2_tg"),
    "route-tinv-en-inv": lambda: _routes("tinv_en_inv"),
    "decap-sites": _smallest_decap_sites,
}


def measure(row_id: str) -> Measure:
    if row_id not in MEASURES:
        raise KeyError(f"{paths.UNMET.name}: row '{row_id}' has no measurement in knit_regs/unmet.py")
    return MEASURES[row_id]()


# ---------------------------------------------------------------- command line
def add_arguments(p: argparse.ArgumentParser) -> None:
    p.add_argument("--measure", action="store_true", help="re-measure every row")
    p.add_argument("--check-empty", action="store_true", help="fail while the list holds a row (release gate)")


def run(args: argparse.Namespace) -> int:
    listed = rows()
    print(paths.UNMET.read_text(), end="")
    if args.measure:
        for r in listed:
            m = measure(r.id)
            print(f"{r.id}: measured now {m.value} ({'MET: remove the row' if m.met else 'not met'})")
    if args.check_empty and listed:
        print(f"{len(listed)} unmet figure(s) in docs/{paths.UNMET.name}: no release", file=sys.stderr)
        return 1
    return 0
