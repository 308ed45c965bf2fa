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
import os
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
def _case_result(name: str, cells_dir: Path) -> dict:
    """result.json of a cell from the last build, building it first if there is none."""
    import json

    from . import build
    cases = cells_dir == paths.CASES
    root = build.CASES_BUILD if cases else paths.BUILD
    res = paths.cell_dir(name, root) / "result.json"
    if not res.is_file():
        old = os.environ.get("KNIT_GEN")
        os.environ["KNIT_GEN"] = "2" if cases else (old or "1")   # the test circuits are v2's
        try:
            build.build_all([name], build=root, cells_dir=cells_dir, array=False)
        finally:
            os.environ.pop("KNIT_GEN", None) if old is None else os.environ.__setitem__("KNIT_GEN", old)
    return json.loads(res.read_text())


def _case_clean(stem: str) -> Measure:
    """Does the generator draw tests/cases/<stem>.sch clean (DRC in both engines, LVS)?"""
    r = _case_result(f"knit_{stem}_1", paths.CASES)
    if r.get("ok"):
        return Measure("clean", True)
    return Measure("RoutingError" if "RoutingError" in r.get("error", "") else "not clean", False)


def _sites(name: str, cells_dir: Path, goal: int) -> Measure:
    r = _case_result(name, cells_dir)
    if not r.get("ok"):
        return Measure("not clean", False)
    sites = r["width"] // 460
    return Measure(f"{sites} sites", sites <= goal)


def _area(name: str, cells_dir: Path, goal_um2: float) -> Measure:
    r = _case_result(name, cells_dir)
    if not r.get("ok"):
        return Measure("not clean", False)
    a = r["width"] * r["height"] / 1e6
    return Measure(f"{a:.2f} um^2", a <= goal_um2)


def _pr_time(stem: str, limit_s: float) -> Measure:
    """Place-and-route time of generator v2 for a test circuit, as the solver-time report
    (docs/reports/gen2.md) states it: timings belong in reports, not in timed tests."""
    import re
    report = paths.REPORTS / "gen2.md"
    m = re.search(rf"^\| knit_{stem}_1 \|(?:[^|]*\|){{3}}\s*([\d.]+)\s*\|", report.read_text(), re.M)
    if not m:
        raise KeyError(f"{report.name}: no P&R time of knit_{stem}_1")
    s = float(m.group(1))
    return Measure(f"{s:g} s", s < limit_s)


def _v2_short_pins() -> Measure:
    """Signal pins of the library's logic cells, drawn by generator v2, that reach fewer
    than two met1 track lines (goal: none; then v2 can draw the library)."""
    from . import build, gen2
    from .checks.pin_tracks import short_pins
    from .schematic import xschem
    from .schematic.netlist import parse
    from .tech.pins import POWER_PINS
    short = []
    for s in build.specs():
        if s.kind not in build.GENERATED:
            continue
        text = xschem.lvs_netlist(s.sch, paths.BUILD / "unmet" / s.name)
        circ = parse(xschem.instantiate(text, dict(s.params), s.name), dict(s.params), s.sch)
        lay = gen2.generate(circ).layout
        short += [f"{s.name}/{p}" for p in short_pins(lay, [q for q in circ.ports if q not in POWER_PINS])]
    return Measure(f"{len(short)} pins on one track", not short)


def _routes(case: str) -> Measure:
    """Does the default generator place and route the circuit tests/cases/<case>.spice?"""
    from . import gen2
    from .routing import RoutingError
    from .schematic.netlist import parse
    src = paths.CASES / f"{case}.spice"
    circ = parse(src.read_text(), {}, src)
    try:
        gen2.generate(circ)
    except RoutingError:
        return Measure("RoutingError", False)
    return Measure("routes", True)


MEASURES: dict[str, Callable[[], Measure]] = {
    "case-mux4-tg": lambda: _case_clean("mux4_tg"),
    "case-dlat-p-en": lambda: _case_clean("dlat_p_en"),
    "width-buf1": lambda: _sites("knit_buf_1", paths.CELLS, 3),
    "width-inv2": lambda: _sites("knit_inv_2", paths.CELLS, 3),
    "pin-tracks-v2": _v2_short_pins,
    "area-wlatch-bit": lambda: _area("knit_wlatch_bit_1", paths.CASES, 6.0),
    "pr-time-latch": lambda: _pr_time("dlat_p", 30.0),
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
