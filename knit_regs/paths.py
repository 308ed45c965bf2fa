"""Where the project's files are: sources, build outputs, committed views.

Every stage asks this module, so a cell folder or a library file has one
address.  ``built_cells`` is the one answer to "which cells did the last build
make clean": a cell whose result.json says ok (a cell that failed keeps its
logs but never its layout).
"""
from __future__ import annotations

import json
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"                 # xschem schematics, one per cell family
STAGED = ROOT / "cells_m2"             # schematics staged for the library, not yet in it
BUILD = ROOT / "build"                 # everything `make` writes and git ignores
LIB = ROOT / "lib"                     # committed LEF, Liberty, site and tracks
DOCS = ROOT / "docs"
REPORTS = DOCS / "reports"
BLOCKS = ROOT / "blocks"               # block designs (structural Verilog, constraints)
PLATFORMS = ROOT / "platform"          # committed sources of the ORFS platform(s)
DESIGNS = ROOT / "designs"             # ORFS designs, one folder per platform
CASES = ROOT / "tests" / "cases"
UNMET = DOCS / "unmet.md"
# the customer's deliverables by id (beside the repository, as ../shared/seeds/)
BRIEF = ROOT.parent / "shared" / "brief.md"

LIBRARY = "knit_regs"                  # library name: LEF, Liberty, Verilog files
CELL_LEF = LIB / f"{LIBRARY}.lef"
SITE_LEF = LIB / "knit_site.lef"
TRACKS_TCL = LIB / "knit_tracks.tcl"


def rel(p: Path) -> str:
    """A path as the repository names it (reports say build/x, never a machine's folder)."""
    p = Path(p).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def cells_root(build: Path = BUILD) -> Path:
    return build / "cells"


def cell_dir(name: str, build: Path = BUILD) -> Path:
    return cells_root(build) / name


def liberty(corner: str, lib: Path = LIB) -> Path:
    """The committed Liberty file of a corner (by the corner's kit name)."""
    return lib / f"{LIBRARY}__{corner}.lib"


def built_cells(build: Path = BUILD) -> list[Path]:
    """Folders of the cells that passed every check in the last build, by name."""
    dirs = []
    for d in sorted(cells_root(build).glob("*")):
        res = d / "result.json"
        if res.is_file() and json.loads(res.read_text()).get("ok"):
            dirs.append(d)
    return dirs


def require_built(build: Path = BUILD) -> list[Path]:
    """built_cells, or a clear error that says what to run first."""
    dirs = built_cells(build)
    if not dirs:
        raise SystemExit(f"no clean cells in {cells_root(build)}: run `knit-regs build` first")
    return dirs
