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
from .tech import template as T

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
def _case_result(name: str, cells_dir: Path, need: str = "") -> dict:
    """result.json of a cell from the last build, building it first if there is none (or if
    it lacks the key ``need``: a build older than that figure)."""
    import json

    from . import build
    root = {paths.CASES: build.CASES_BUILD, paths.STAGED: build.STAGED_BUILD}.get(cells_dir, paths.BUILD)
    res = paths.cell_dir(name, root) / "result.json"
    if not res.is_file() or (need and need not in json.loads(res.read_text())):
        build.build_all([name], build=root, cells_dir=cells_dir, array=False)
    return json.loads(res.read_text())


def _case_clean(stem: str, cells_dir: Path = paths.CASES) -> Measure:
    """Does the generator draw <cells_dir>/<stem>.sch clean (DRC in both engines, LVS)?"""
    r = _case_result(f"knit_{stem}_1", cells_dir)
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


@functools.cache
def _gen2_results() -> tuple[dict, ...]:
    """result.json of every cell generator v2 draws, the library's (cells/) and the test
    circuits' (tests/cases), from the last builds; a cell with no current result is built now."""
    from . import build
    out = []
    for cells_dir in (paths.CELLS, paths.CASES):
        for spec in build.specs(cells_dir=cells_dir):
            if spec.kind in build.GENERATED:
                out.append(_case_result(spec.name, cells_dir))
    return tuple(out)


def generator_rows() -> list[dict]:
    """The table of docs/reports/generator.md (`knit-regs bench --generator`, one core): per cell
    where it is from, its transistors, sites (None for a RoutingError) and wall seconds.  Wall
    seconds are the machine's, so the rows that judge them read the committed report of a
    named run, not a timing of this one."""
    text = (paths.REPORTS / "generator.md").read_text()
    out = []
    for ln in text.splitlines():
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        if not ln.startswith("| knit_"):
            continue
        if len(c) < 6:
            raise ValueError(f"generator.md: a row without its columns: {ln}")
        out.append({"name": c[0], "where": c[1], "devices": int(c[2]),
                    "sites": None if c[3] == "RoutingError" else int(c[3]), "seconds": float(c[4])})
    if not out:
        raise ValueError("generator.md: no cell rows")
    return out


def _slowest(fewest: int, most: int, limit: float) -> Measure:
    """The most wall seconds generator v2 spent on one cell of ``fewest`` to ``most`` transistors
    (library cells, test circuits and staged schematics) in the committed bench report, and that
    cell; a cell that does not route is named instead."""
    rows = [r for r in generator_rows() if fewest <= r["devices"] <= most]
    failed = sorted(r["name"] for r in rows if r["sites"] is None)
    if failed:
        return Measure(f"RoutingError ({', '.join(failed)})", False)
    worst = max(rows, key=lambda r: (r["seconds"], r["name"]))
    return Measure(f"{worst['seconds']:.1f} s ({worst['name']})", worst["seconds"] <= limit)


def _library_seconds(limit: float) -> Measure:
    """Wall seconds generator v2 spent on the whole library, one cell after another on one core,
    in the committed bench report."""
    total = sum(r["seconds"] for r in generator_rows() if r["where"] == "library")
    return Measure(f"{total:.0f} s", total <= limit)


def _make_seconds(limit: float) -> Measure:
    """Seconds of `make` on a fresh clone pinned to 2 cores, from docs/reports/make.md (the run it
    names)."""
    import re
    m = re.search(r"^\| `make`, from the clone[^|]*\| (\d+) \|", (paths.REPORTS / "make.md").read_text(), re.M)
    if not m:
        raise ValueError("make.md: no row for `make` from the clone")
    return Measure(f"{int(m.group(1))} s", int(m.group(1)) <= limit)


def early_delays() -> list[tuple]:
    """(corner, cell, related pin, pin, table) of every delay of the committed Liberty below
    -liberty.reader.EARLY_SLEW_FRACTION times its input slew."""
    from .liberty import reader
    from .tech.corners import CORNERS
    return [(c.name, *e[:4]) for c in CORNERS for e in reader.early_delays(paths.liberty(c.name).read_text())]


def _early_delays() -> Measure:
    early = early_delays()
    return Measure(f"{len(early)} " + ("entry" if len(early) == 1 else "entries")
                   + "".join(f" ({cell} {rel}->{pin} {kind} at {corner})" for corner, cell, rel, pin, kind in early),
                   not early)


def _wider_than_hd() -> Measure:
    """Cells generator v2 draws (built now) wider than the sky130_fd_sc_hd cell of the same
    function and devices."""
    from .bench import HD_SAME, hd_sites
    hd = hd_sites()
    wide = {r["name"] for r in _gen2_results() if r["ok"] and r["name"] in HD_SAME
            and r["width"] // T.SITE_W > hd[HD_SAME[r["name"]]]}     # a test circuit may share a cell's name
    return Measure(f"{len(wide)} cells", not wide)


# sites of every cell generator v2 drew at c0b0f1c, before issue 37 replaced its router
# (docs/reports/generator.md of that commit); the cells that did not route then are not listed
SITES_BEFORE_MAZE = {
    "knit_inv_1": 3, "knit_inv_2": 3, "knit_inv_4": 5, "knit_tie_1": 3, "knit_tie_2": 5, "knit_tie_4": 9,
    "knit_buf_1": 4, "knit_buf_2": 5, "knit_buf_4": 7, "knit_nand2_1": 4, "knit_nand2_2": 6, "knit_nor2_1": 6,
    "knit_nor2_2": 9, "knit_rdtg1_1": 6, "knit_wldrv_1": 4, "knit_wldrv_2": 5, "knit_wldrv_4": 7,
    "knit_wldrv_8": 12, "knit_and2_1": 5, "knit_and2_2": 6, "knit_rdt1_1": 6, "knit_webit_1": 9,
    "knit_dlatn_1": 11, "knit_dlatp_1": 11,
}
CASE_SITES_BEFORE_MAZE = {
    "knit_rom_bit_1": 3, "knit_rport_tg1_1": 3, "knit_nand2_1": 4, "knit_nor2_1": 3, "knit_rport_tg2_1": 5,
    "knit_rport_tinv1_1": 4, "knit_and2_1": 5, "knit_mux2_tg_1": 7, "knit_nand3_1": 5, "knit_tinv_en_1": 6,
    "knit_rport_tinv2_1": 7, "knit_wlatch_bit_1": 8, "knit_cam_nor_1": 9, "knit_dlat_n_1": 9, "knit_dlat_p_1": 9,
}


def _wider_than_before() -> Measure:
    """Cells generator v2 draws (built now) wider than it drew them before issue 37, or no longer
    drawn clean, each with its sites now and then."""
    worse = []
    for cells_dir, before in ((paths.CELLS, SITES_BEFORE_MAZE), (paths.CASES, CASE_SITES_BEFORE_MAZE)):
        for name, sites in before.items():
            r = _case_result(name, cells_dir)
            now = r["width"] // T.SITE_W if r.get("ok") else None
            if now is None or now > sites:
                worse.append(f"{name} {now or 'not clean'} sites, {sites} before")
    return Measure(f"{len(worse)} cells" + (f" ({'; '.join(worse)})" if worse else ""), not worse)


def _without_pads() -> Measure:
    """Cells generator v2 draws (built now) without a via1 pad on every signal pin."""
    bare = {r["name"] for r in _gen2_results() if r["ok"] and r["pin_pads"] is False}
    return Measure(f"{len(bare)} cells", not bare)


def _staged() -> Measure:
    """Milestone-2 schematics still staged in cells_m2/: generator v2 does not draw them
    clean (docs/sequential.md names the error of each), so they are not library cells."""
    n = len(list((paths.STAGED).glob("*.sch")))
    return Measure(f"{n} schematics", n == 0)


def _rf_area_vs_hd(goal: float) -> Measure:
    """Core um^2 per bit of rf8x8_1w2r, ours over hd's, both as the flow floorplans them now
    (the same words and bits, each library's config at its utilisation)."""
    import tempfile

    from .blocks import rf
    with tempfile.TemporaryDirectory() as d:
        r = rf.floorplan_um2("knit", Path(d) / "knit") / rf.floorplan_um2("hd", Path(d) / "hd")
    return Measure(f"{r:.2f}x", r <= goal)


def _rf_blocked_pins() -> Measure:
    """Where OpenROAD stops on rf8x8_1w2r from our cells: the cells of the set that are no
    library cells yet (staged in cells_m2/); else an error of the flow up to detailed placement
    (its message ID, e.g. DPL-0036 when detailed placement finds no room); once it is placed,
    what the brief item still lacks, from its routing on (issue 21; the routing is not run
    here: on 2 cores it took longer than the flow's 1200 s guard)."""
    import re
    import tempfile

    from .blocks import rf
    with tempfile.TemporaryDirectory() as d:
        try:
            rf.place("knit", Path(d))
        except rf.MissingCells as e:
            return Measure("not library cells: " + ", ".join(e.cells), False)
        except RuntimeError as e:
            ids = re.findall(r"ERROR ([A-Z]+-\d+)", str(e))
            if not ids:
                raise
            return Measure(f"flow stops: {ids[0]}", False)
    return Measure("placed; routing, sign-off, STA and simulation not built", False)


def _latch_vs_hd() -> Measure:
    """knit_dlatp_1 over the kit's sky130_fd_sc_hd__dlxtp_1: area ratio and D->Q ratio (the mean
    of rise and fall at each cell's FO4 over tt and ss), both cells extracted by Magic and
    simulated now in one ngspice deck per corner (views/side_by_side.py, the run of every pair
    that docs/reports/compare_hd.md is written from, once a process), not read from its report."""
    from .views import side_by_side as sbs
    g = sbs.latch_goal(sbs.rows_now(), sbs.LATCH)
    return Measure(f"area {g.area:.2f}x, D->Q {g.dq:.2f}x", g.met)


DENSE_MANY = 10     # "many times": as tests/test_dense.py asks of inv, nand2, nor2 and and2


def _dense_utilisation() -> Measure:
    """The highest utilisation of dense.UTILISATIONS at which knit_dense routes with no
    detailed-route violation within its bounded iterations (blocks/knit_dense/config.tcl),
    routed now (the run's one routing at each); a global routing that ends in congestion
    (GRT-0116) does not route.  Any other failure of the flow is raised."""
    from .blocks import dense
    for u in sorted(dense.UTILISATIONS, reverse=True):
        try:
            _, fr = dense.routed(u)
        except RuntimeError as e:
            if "GRT-0116" not in str(e):
                raise
            continue
        if fr.drt_violations == 0:
            return Measure(f"{u:.0%}".replace("%", " %"), u >= max(dense.UTILISATIONS))
    return Measure(f"below {min(dense.UTILISATIONS):.0%}".replace("%", " %"), False)


def _dense_cells_unused() -> Measure:
    """Library cells with a function that the routed knit_dense (70 %) uses fewer than
    DENSE_MANY times: synthesis and repair_design choose the cells, nothing is excluded."""
    from .blocks import dense, synth
    _, fr = dense.routed(dense.ROUTES_CLEAN)
    used = synth.cell_counts((fr.work / f"{dense.DESIGN}_logic.v").read_text())
    few = sorted(c for c in dense.functional_cells() if used.get(c, 0) < DENSE_MANY)
    return Measure(f"{len(few)} cells", not few)


# ---------------------------------------------------------------- the brief
# Each item of ../shared/brief.md is either built, with the checks (tests, as pytest names
# them) that show it built, or listed as a row brief-<id> with its measurement below.
BRIEF_CHECKS: dict[str, tuple[str, ...]] = {
    "m1-derivation": ("tests/test_template.py::test_template_json_numbers",
                      "tests/test_openroad_site.py::test_openroad_floorplan_rows_and_tracks"),
    "m1-inwe": ("tests/test_inwe.py::test_sweep_gives_finite_vth_everywhere",),
    "m1-cells": ("tests/test_signoff.py::test_cell_clean", "tests/test_signoff.py::test_abutment_array",
                 "tests/test_signoff.py::test_release_set_is_complete"),
    "m2-dlat": ("tests/test_m2.py::test_latch_records", "tests/test_m2.py::test_bench_vectors",
                "tests/test_signoff.py::test_release_set_is_complete"),
    "m2-webit": ("tests/test_m2.py::test_latch_records", "tests/test_m2.py::test_bench_vectors",
                 "tests/test_signoff.py::test_release_set_is_complete"),
    "m2-wldrv": ("tests/test_signoff.py::test_release_set_is_complete", "tests/test_vectors.py::test_cell_vectors"),
    "m2-euler": ("tests/test_euler.py::test_random_slots_match_brute_force",
                 "tests/test_pins.py::test_signal_pins_have_two_access_points"),
    "m2-cmp-drv": ("tests/test_compare_hd.py::test_kit_cells_agree_with_the_kits_liberty",),
    "f-latch-swap": ("tests/test_m2.py::test_damage_d_and_gate_swapped_is_caught",),
    "f-generic": ("tests/test_damage.py::test_li_spacing_cut_caught_by_magic_and_klayout",
                  "tests/test_damage.py::test_gate_contact_removed_caught_by_lvs",
                  "tests/test_damage.py::test_swapped_pins_caught_by_lvs_and_vectors",
                  "tests/test_damage.py::test_inner_net_cut_caught_by_lvs",
                  "tests/test_damage.py::test_lef_pin_moved_off_its_shape",
                  "tests/test_damage.py::test_liberty_delay_halved_caught_by_resimulation"),
}


def brief_ids(path: Path | None = None) -> list[str]:
    """The ids of the brief's item tables (first column, e.g. m2-dlat)."""
    import re
    src = path or paths.BRIEF
    if not src.is_file():
        raise FileNotFoundError(f"{src}: the brief is not there (../shared/brief.md beside the repository)")
    return re.findall(r"^\| ([a-z0-9]+(?:-[a-z0-9]+)+) \|", src.read_text(), re.M)


def _check_exists(check: str) -> bool:
    """Is ``tests/<file>.py::<test>`` a test function of the repository?"""
    import re
    f, _, name = check.partition("::")
    src = paths.ROOT / f
    return src.is_file() and re.search(rf"^def {re.escape(name)}\(", src.read_text(), re.M) is not None


def brief_problems(unmet: Path | None = None, brief: Path | None = None) -> list[str]:
    """What keeps the list from being whole: an id of the brief with neither a row nor a
    check, a built item still listed, a named check that does not exist."""
    listed = {r.id for r in rows(unmet)}
    out = []
    for i in brief_ids(brief):
        row = f"brief-{i}" in listed
        if i in BRIEF_CHECKS and row:
            out.append(f"{i}: built (checked by {', '.join(BRIEF_CHECKS[i])}) and still listed as brief-{i}")
        elif not row and i not in BRIEF_CHECKS:
            out.append(f"{i}: no row brief-{i} and no check that shows it built")
        out += [f"{i}: check {c} does not exist" for c in BRIEF_CHECKS.get(i, ()) if not _check_exists(c)]
    return out


def _library_cells(*stems: str) -> Measure:
    """Which of the schematics ``stems`` are library cells (cells/): the others are staged in
    cells_m2/ or not drawn yet.  A library cell is built and signed off by every CI run."""
    staged = [s for s in stems if not (paths.CELLS / f"{s}.sch").is_file()]
    where = lambda s: "cells_m2/" if (paths.STAGED / f"{s}.sch").is_file() else "nowhere"  # noqa: E731
    return Measure("; ".join(f"{s} in {where(s)}" for s in staged) or "all in cells/", not staged)


def _started(globs: tuple[str, ...], what: str) -> Measure:
    """Not started while no file of ``globs`` (relative to the repository) exists."""
    found = sorted(str(f.relative_to(paths.ROOT)) for g in globs for f in paths.ROOT.glob(g))
    return Measure(f"{what}: {', '.join(found)}" if found else f"not started (no {' or '.join(globs)})", False)


def _lowest_vdd() -> Measure:
    """The lowest supply the library is characterised at (knit_regs/tech/corners.py)."""
    from .tech.corners import CORNERS
    v = min(c.vdd for c in CORNERS)
    return Measure(f"lowest corner {v:.2f} V", v < 1.0)


MEASURES: dict[str, Callable[[], Measure]] = {
    "m2-staged": _staged,
    "brief-m2-rf-block": _rf_blocked_pins,
    "rf-area-vs-hd": lambda: _rf_area_vs_hd(0.5),
    "case-mux4-tg": lambda: _case_clean("mux4_tg"),
    "staged-dlatne": lambda: _case_clean("dlatne", paths.STAGED),
    "staged-mux4": lambda: _case_clean("mux4", paths.STAGED),
    "staged-rdt2": lambda: _case_clean("rdt2", paths.STAGED),
    "staged-rdtg2": lambda: _case_clean("rdtg2", paths.STAGED),
    "width-buf1": lambda: _sites("knit_buf_1", paths.CELLS, 3),
    "width-vs-hd": _wider_than_hd,
    "width-vs-before": _wider_than_before,
    "pin-pads": _without_pads,
    "area-wlatch-bit": lambda: _area("knit_wlatch_bit_1", paths.CASES, 6.0),
    "gen-seconds-2-6": lambda: _slowest(2, 6, 2.0),
    "gen-seconds-12-14": lambda: _slowest(12, 14, 15.0),
    "gen-seconds-16-20": lambda: _slowest(16, 20, 60.0),
    "gen-seconds-library": lambda: _library_seconds(180.0),
    "make-2-cores": lambda: _make_seconds(300),
    "early-delays": _early_delays,
    "dense-utilisation": _dense_utilisation,
    "dense-every-cell": _dense_cells_unused,
    "brief-m2-cmp-latch": _latch_vs_hd,
    "brief-m2-dlat-en": lambda: _library_cells("dlatpe", "dlatne"),
    "brief-m2-rport-tg": lambda: _library_cells("rdtg1", "rdtg2"),
    "brief-m2-rport-tri": lambda: _library_cells("rdt1", "rdt2"),
    "brief-m2-mux4": lambda: _library_cells("mux4"),
    "brief-m3-rom-bit": lambda: _started(("cells/rom*.sch",), "drawn"),
    "brief-m3-precharge": lambda: _started(("cells/pre*.sch",), "drawn"),
    "brief-m3-cam-bit": lambda: _started(("cells/cam*.sch",), "drawn"),
    "brief-m3-ml": lambda: _started(("cells/ml*.sch",), "drawn"),
    "brief-m3-rom-block": lambda: _started(("blocks/rom*/",), "begun"),
    "brief-m3-cam-block": lambda: _started(("blocks/cam*/",), "begun"),
    "brief-f-rom-contact": lambda: _started(("cells/rom*.sch",), "ROM cells drawn, the fault not made"),
    "brief-f-cam-cut": lambda: _started(("cells/cam*.sch",), "CAM cells drawn, the fault not made"),
    "brief-r-lowv": _lowest_vdd,
    "brief-r-6port": lambda: _started(("blocks/rf*6*/",), "begun"),
}


def measure(row_id: str) -> Measure:
    if row_id not in MEASURES:
        raise KeyError(f"{paths.UNMET.name}: row '{row_id}' has no measurement in knit_regs/unmet.py")
    return MEASURES[row_id]()


# ---------------------------------------------------------------- command line
def add_arguments(p: argparse.ArgumentParser) -> None:
    p.add_argument("--measure", nargs="*", metavar="ID", default=None,
                   help="re-measure the rows ID (every row when none is given)")
    p.add_argument("--check-empty", action="store_true", help="fail while the list holds a row (release gate)")


def run(args: argparse.Namespace) -> int:
    listed = rows()
    print(paths.UNMET.read_text(), end="")
    if args.measure is not None:
        unknown = sorted(set(args.measure) - {r.id for r in listed})
        if unknown:
            print(f"docs/{paths.UNMET.name} has no row {', '.join(unknown)}", file=sys.stderr)
            return 2
        for r in (r for r in listed if not args.measure or r.id in args.measure):
            m = measure(r.id)
            print(f"{r.id}: measured now {m.value} ({'MET: remove the row' if m.met else 'not met'})")
    if args.check_empty and listed:
        print(f"{len(listed)} unmet figure(s) in docs/{paths.UNMET.name}: no release", file=sys.stderr)
        return 1
    return 0
