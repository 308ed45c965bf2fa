"""`knit-regs views`: gather the per-cell views into library files.

lib/knit_regs.lef (committed), and build outputs build/lib/knit_regs.v (Verilog
with specify delays from the typical Liberty), knit_regs.spice and knit_regs.cdl
(from the schematics).
"""
from __future__ import annotations

import json
from pathlib import Path

from .. import build
from . import antenna, lef, verilog

LIB = build.ROOT / "lib"
OUT = build.BUILD / "lib"
TYPICAL = "tt_025C_1v80"


def built_cells(b: Path = build.BUILD) -> list[Path]:
    """Cell folders of the last build whose cells passed every check."""
    dirs = []
    for d in sorted((b / "cells").glob("knit_*")):
        res = json.loads((d / "result.json").read_text()) if (d / "result.json").is_file() else {}
        if res.get("ok"):
            dirs.append(d)
    if not dirs:
        raise SystemExit("no clean cells in build/cells: run `knit-regs build` first")
    return dirs


def lef_library(dirs: list[Path]) -> str:
    return lef.library([antenna.annotate((d / f"{d.name}.lef").read_text(), antenna.from_cell(d)) for d in dirs])


def verilog_library(dirs: list[Path], lib_text: str) -> str:
    mods = []
    for d in dirs:
        info = json.loads((d / "cell.json").read_text())
        mods.append(verilog.module(info, verilog.delays_from_liberty(lib_text, d.name)))
    return verilog.library(mods)


def netlists(dirs: list[Path]) -> tuple[str, str]:
    """SPICE and CDL of every cell, from its schematic's netlist (kit device names)."""
    subckts = [(d / f"{d.name}_ref.spice").read_text() for d in dirs]
    spice = "* knit-regs cells, from the xschem schematics\n" + "\n".join(
        "\n".join(ln for ln in s.splitlines() if not ln.startswith("**")) for s in subckts) + "\n.end\n"
    # CDL writes a subcircuit instance as "X<name> <nets> / <subckt> <params>"
    cdl = "\n".join(_cdl_line(ln) for ln in spice.replace("* knit-regs cells", "* knit-regs cells (CDL)")
                     .splitlines()) + "\n"
    return spice, cdl


def _cdl_line(ln: str) -> str:
    t = ln.split()
    if t and t[0][0] in "Xx" and len(t) > 5 and t[5].startswith("sky130_"):
        return " ".join(t[:5] + ["/"] + t[5:])
    return ln


def add_arguments(p) -> None:
    p.add_argument("--corner", default=TYPICAL, help="Liberty corner whose delays go into the specify blocks")


def run(args) -> int:
    dirs = built_cells()
    lib_file = LIB / f"knit_regs__{args.corner}.lib"
    if not lib_file.is_file():
        raise SystemExit(f"{lib_file.relative_to(build.ROOT)} is missing: run `knit-regs characterize` first")
    OUT.mkdir(parents=True, exist_ok=True)
    (LIB / "knit_regs.lef").write_text(lef_library(dirs))
    (OUT / "knit_regs.v").write_text(verilog_library(dirs, lib_file.read_text()))
    spice, cdl = netlists(dirs)
    (OUT / "knit_regs.spice").write_text(spice)
    (OUT / "knit_regs.cdl").write_text(cdl)
    print(f"views of {len(dirs)} cells: lib/knit_regs.lef, build/lib/knit_regs.{{v,spice,cdl}}")
    return 0
