"""`knit-regs views`: gather the per-cell views into library files.

lib/knit_regs.lef (committed), and build outputs build/lib/knit_regs.v (Verilog
with specify delays from the typical Liberty), knit_regs.spice and knit_regs.cdl
(from the schematics).
"""
from __future__ import annotations

from pathlib import Path

from .. import paths
from ..model import CellRecord
from ..tech.corners import TYPICAL
from . import antenna, lef, verilog

LIB = paths.LIB
OUT = paths.BUILD / "lib"


def lef_library(dirs: list[Path]) -> str:
    return lef.library([antenna.annotate(lef.cell_macro(d), antenna.from_cell(d)) for d in dirs])


def verilog_library(dirs: list[Path], lib_text: str) -> str:
    mods = [verilog.module(CellRecord.read(d), verilog.delays_from_liberty(lib_text, d.name)) for d in dirs]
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
    p.add_argument("--corner", default=TYPICAL.name, help="Liberty corner whose delays go into the specify blocks")


def run(args) -> int:
    dirs = paths.require_built()
    lib_file = paths.liberty(args.corner)
    if not lib_file.is_file():
        raise SystemExit(f"{lib_file.relative_to(paths.ROOT)} is missing: run `knit-regs characterize` first")
    OUT.mkdir(parents=True, exist_ok=True)
    paths.CELL_LEF.write_text(lef_library(dirs))
    (OUT / "knit_regs.v").write_text(verilog_library(dirs, lib_file.read_text()))
    spice, cdl = netlists(dirs)
    (OUT / "knit_regs.spice").write_text(spice)
    (OUT / "knit_regs.cdl").write_text(cdl)
    print(f"views of {len(dirs)} cells: lib/knit_regs.lef, build/lib/knit_regs.{{v,spice,cdl}}")
    return 0
