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
import functools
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
        build.build_all([name], build=root, cells_dir=cells_dir, array=False)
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


def _gen2_rows() -> dict[str, dict[str, str]]:
    """The cell table of docs/reports/gen2.md (written by `knit-regs bench`), by cell."""
    lines = [ln for ln in (paths.REPORTS / "gen2.md").read_text().splitlines() if ln.startswith("| ")]
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    rows = [dict(zip(head, (c.strip() for c in ln.strip("|").split("|")))) for ln in lines[1:]]
    return {r["cell"]: r for r in rows}


def _pr_time(stem: str, limit_s: float) -> Measure:
    """Place-and-route time of generator v2 for a test circuit, as the solver-time report
    (docs/reports/gen2.md) states it: timings belong in reports, not in timed tests."""
    s = float(_gen2_rows()[f"knit_{stem}_1"]["P&R s"])
    return Measure(f"{s:g} s", s < limit_s)


def _wider_than_hd() -> Measure:
    """Cells of docs/reports/gen2.md drawn wider than the sky130_fd_sc_hd cell of the same
    function and devices."""
    wide = [c for c, r in _gen2_rows().items() if r["hd sites"].isdigit() and r["sites"].isdigit()
            and int(r["sites"]) > int(r["hd sites"])]
    return Measure(f"{len(wide)} cells", not wide)


def _without_pads() -> Measure:
    """Cells of docs/reports/gen2.md drawn without a via1 pad on every signal pin."""
    bare = [c for c, r in _gen2_rows().items() if r["pads"] == "no"]
    return Measure(f"{len(bare)} cells", not bare)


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


def _staged() -> Measure:
    """Milestone-2 schematics still staged in cells_m2/: generator v2 does not draw them
    clean (docs/sequential.md names the error of each), so they are not library cells."""
    n = len(list((paths.ROOT / "cells_m2").glob("*.sch")))
    return Measure(f"{n} schematics", n == 0)


def _rf_vs_hd(figure: str, goal: float) -> Measure:
    """A ratio ours/hd of the register file's comparison table (docs/reports/rf8x8.md, written by
    `knit-regs block rf8x8_1w2r --report`): block flows belong in reports, not in re-run tests."""
    from .blocks import rf_report
    r = rf_report.read_ratio(figure)
    return Measure(f"{r:.2f}x", r <= goal)


def _rf_blocked_pins() -> Measure:
    """Where OpenROAD stops on rf8x8_1w2r from our cells: the cells of the set that are no
    library cells yet (staged in cells_m2/); else an error of the flow before routing (its
    message ID, e.g. DPL-0036 when detailed placement finds no room); else the pins the
    detailed router finds no access point for (DRT-0073); "none" once it routes."""
    import re
    import tempfile

    from .blocks import rf
    with tempfile.TemporaryDirectory() as d:
        try:
            rf.route("knit", Path(d), log=lambda s: None)
        except rf.MissingCells as e:
            return Measure("not library cells: " + ", ".join(e.cells), False)
        except rf.PinAccessError as e:
            return Measure(", ".join(f"{m}/{p}" for m, p in e.pins), False)
        except RuntimeError as e:
            ids = re.findall(r"ERROR ([A-Z]+-\d+)", str(e))
            if not ids:
                raise
            return Measure(f"flow stops: {ids[0]}", False)
    return Measure("none", True)


def _latch_vs_hd() -> Measure:
    """knit_dlatp_1 over the kit's sky130_fd_sc_hd__dlxtp_1: area ratio and D->Q ratio (the mean
    of rise and fall at each cell's FO4 over tt and ss), both cells extracted by Magic and
    simulated now in one ngspice deck per corner (views/side_by_side.py), not read from its report."""
    import tempfile

    from .views import side_by_side as sbs
    with tempfile.TemporaryDirectory() as d:
        g = sbs.latch_goal(sbs.run(Path(d), pairs=(sbs.LATCH,)), sbs.LATCH)
    return Measure(f"area {g.area:.2f}x, D->Q {g.dq:.2f}x", g.met)


@functools.cache
def _dense_routed(u: float):
    """knit_dense placed and routed now at utilisation ``u`` (once a process: two rows read it)."""
    from .blocks import dense
    _, fr = dense.route(u, paths.BUILD / "blocks" / dense.DESIGN / "unmet" / f"u{round(100 * u)}",
                        log=lambda m: None)
    return fr


DENSE_MANY = 10     # "many times": as tests/test_dense.py asks of inv, nand2, nor2 and and2


def _dense_cells_unused() -> Measure:
    """Library cells with a function that the routed knit_dense (70 %) uses fewer than
    DENSE_MANY times: synthesis and repair_design choose the cells, nothing is excluded."""
    from .blocks import dense, synth
    fr = _dense_routed(dense.ROUTES_CLEAN)
    used = synth.cell_counts((fr.work / f"{dense.DESIGN}_logic.v").read_text())
    few = sorted(c for c in dense.functional_cells() if used.get(c, 0) < DENSE_MANY)
    return Measure(f"{len(few)} cells", not few)


MEASURES: dict[str, Callable[[], Measure]] = {
    "m2-staged": _staged,
    "rf-knit-route": _rf_blocked_pins,
    "rf-area-vs-hd": lambda: _rf_vs_hd("core um^2 per bit", 0.5),
    "case-mux4-tg": lambda: _case_clean("mux4_tg"),
    "case-dlat-p-en": lambda: _case_clean("dlat_p_en"),
    "case-dlat-n-en": lambda: _case_clean("dlat_n_en"),
    "width-buf1": lambda: _sites("knit_buf_1", paths.CELLS, 3),
    "width-vs-hd": _wider_than_hd,
    "pin-pads": _without_pads,
    "area-wlatch-bit": lambda: _area("knit_wlatch_bit_1", paths.CASES, 6.0),
    "pr-time-latch": lambda: _pr_time("dlat_p", 30.0),
    "dense-every-cell": _dense_cells_unused,
    "m2-cmp-latch": _latch_vs_hd,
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
