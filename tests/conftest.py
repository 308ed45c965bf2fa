"""Shared fixtures: the sign-off tier builds the whole library once per session, and the
long stages that need nothing the session builds run beside it, in the background."""
from __future__ import annotations


import shutil
import time

import pytest

from knit_regs import paths
from knit_regs.characterize import cli as char_cli
from knit_regs.tools import background as bg
from knit_regs.tools import cores
from knit_regs import build


@pytest.fixture(scope="session")
def library():
    """Every cell built and checked (Magic DRC and KLayout in place, LVS), plus the abutment array."""
    results, array = build.build_all(jobs=cores(), array=True)
    return {r.name: r for r in results}, array


@pytest.fixture(scope="session")
def characterized(library, tmp_path_factory):
    """Every built cell's cell.json and extraction (from the `library` fixture's build/cells)
    copied into a temp folder and characterized there at every corner; the Liberty of each
    corner written beside them (test_liberty compares it with the committed lib/)."""
    work = tmp_path_factory.mktemp("liberty")
    cells = paths.cells_root(work)
    for src in paths.built_cells():
        name = src.name
        (cells / name).mkdir(parents=True)
        for f in ("cell.json", "result.json", f"{name}_pex.spice"):
            shutil.copy(src / f, cells / name / f)
    res, wall = char_cli.characterize_all(work, jobs=cores())
    libs = dict(zip(res, char_cli.write_libs(res, work / "lib")))
    return {"res": res, "libs": libs, "cells": cells, "work": work, "wall": wall}


# ---------------------------------------------------------------- stages in the background
# A test module may declare BACKGROUND = {name: (function, args, kwargs)}: a long stage that
# needs nothing the session builds (the test circuits' build, the staged cells'
# characterization).  Once the session's tests are chosen, each such stage starts in its own
# niced process and run folder (build/background/<name>, knit_regs/tools/background.py), so it
# fills the cores the foreground leaves idle, and the modules that declare one run last, so
# that the foreground never waits for a stage while it has other work; the module's fixture
# takes the result with background(name).  A stage of a module with no test chosen does not
# start.
_JOBS: dict[str, bg.Job] = {}


def _declares(item) -> bool:
    return bool(getattr(getattr(item, "module", None), "BACKGROUND", None))


@pytest.hookimpl(trylast=True)          # after -k and -m have deselected
def pytest_collection_modifyitems(session, config, items):
    for mod in sorted({it.module for it in items if _declares(it)}, key=lambda m: m.__name__):
        for name, (func, args, kwargs) in mod.BACKGROUND.items():
            if name not in _JOBS:
                _JOBS[name] = bg.Job(func, *args, work=paths.BUILD / "background" / name, **kwargs)
    items[:] = [it for it in items if not _declares(it)] + [it for it in items if _declares(it)]


def pytest_sessionfinish(session):
    for job in _JOBS.values():
        job.stop()


@pytest.fixture(scope="session")
def background():
    """``background(name)``: the result of the stage ``name`` a test module declared in its
    BACKGROUND, waiting for it if it is still running."""
    return lambda name: _JOBS[name].result()


# ---------------------------------------------------------------- summary table
# stage of the project's check that each test module belongs to, in flow order
STAGES = {
    "test_kit": "kit lookup", "test_rules": "rules vs kit", "test_inwe": "INWE sweep", "test_openroad_site": "site + tracks",
    "test_template": "template", "test_euler": "placement", "test_placer_router": "placement/routing",
    "test_schematic_errors": "schematic errors", "test_pins": "pin access",
    "test_pin_access": "pin access (OpenROAD)", "test_signoff": "build, DRC, LVS",
    "test_xor": "XOR vs kit", "test_compare_hd": "extracted vs kit (deck)", "test_vectors": "Verilog vs SPICE", "test_liberty": "Liberty, OpenSTA",
    "test_block": "block P&R + signoff", "test_datasheet": "datasheets", "test_damage": "damaged copies",
    "test_dense": "dense block P&R + signoff",
    "test_views": "views (LEF, Verilog)", "test_unmet": "unmet figures", "test_bench_report": "bench report", "test_gen2": "generator v2", "test_cases_signoff": "generator test circuits",
    "test_m2": "M2 cells (latch, tri-state, mux)", "test_regfile": "register file",
    "test_post_route": "fill after routing", "test_antenna": "antenna views",
    "test_platform": "ORFS platform", "test_orfs": "ORFS flow + signoff", "test_background": "background stages",
}
_rows: dict[str, dict] = {}
_STARTED = time.time()


def pytest_runtest_logreport(report):
    import re
    mod = report.nodeid.split("::")[0].rsplit("/", 1)[-1].removesuffix(".py")
    row = _rows.setdefault(STAGES.get(mod, mod), {"cells": set(), "pass": 0, "fail": 0, "seconds": 0.0})
    row["seconds"] += report.duration
    row["cells"] |= set(re.findall(r"knit_[a-z]+_\d+", report.nodeid))
    if report.when == "call" or report.failed:
        key = "fail" if report.failed else "pass" if report.passed else None
        if key:
            row[key] += 1


def pytest_terminal_summary(terminalreporter):
    lines = ["| stage | cells | passed | failed | seconds |", "|---|---:|---:|---:|---:|"]
    for stage, r in _rows.items():
        lines.append(f"| {stage} | {len(r['cells']) or '-'} | {r['pass']} | {r['fail']} | "
                     f"{r['seconds']:.1f} |")
    tot = {k: sum(r[k] for r in _rows.values()) for k in ("pass", "fail", "seconds")}
    lines.append(f"| **total** | | {tot['pass']} | {tot['fail']} | {tot['seconds']:.1f} |")
    for name, job in _JOBS.items():         # beside the foreground, so not in the total
        secs = job.seconds
        lines.append(f"| background: {name} | | | | {'-' if secs is None else f'{secs:.1f}'} |")
    lines.append(f"| **wall clock** | | | | {time.time() - _STARTED:.1f} |")
    lines.append(f"\n{cores()} cores.")
    text = "\n".join(lines)
    terminalreporter.write_sep("=", "knit-regs check summary (seconds include fixtures such as the library build)")
    terminalreporter.write_line(text)
    paths.BUILD.mkdir(exist_ok=True)
    (paths.BUILD / "test_summary.md").write_text(text + "\n")
