"""Sign-off of a routed block: one GDS, DRC in both engines, LVS.

1. Magic reads every cell's .mag (build/cells/<cell>/), the technology LEF and
   the routed DEF; the DEF instances resolve to our cell layouts, and the block
   is written as one GDS.  Hierarchical CIF processing is off, so each cell is
   written as it is alone (as in the abutment check, checks/context.py) and no
   fix-up shapes appear in the parent.
2. Magic reads that GDS back: extraction (hierarchical, ``ext2spice lvs``), then
   full DRC on a flattened copy.
3. The kit's KLayout deck (FEOL, BEOL, off-grid) on the GDS.
4. netgen compares the extraction with the routed Verilog (written with power
   pins) on top of the cells' schematic SPICE.  Pass = "Circuits match uniquely."
   and no property errors; netgen's exit code means nothing.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import paths
from ..checks import drc_klayout
from ..tech import kit
from ..tools import magic, netgen


@dataclass
class SignoffResult:
    design: str
    gds: Path
    magic_drc: int = -1
    magic_why: list = field(default_factory=list)
    klayout_drc: int = -1
    klayout_rules: dict = field(default_factory=dict)
    lvs_match: bool = False
    lvs_detail: str = ""
    devices: tuple[int, int] = (0, 0)      # layout, reference
    nets: tuple[int, int] = (0, 0)
    seconds: dict = field(default_factory=dict)

    @property
    def ok(self) -> bool:
        return self.magic_drc == 0 and self.klayout_drc == 0 and self.lvs_match


def merge(design: str, def_file: Path, work: Path, dirs: list[Path]) -> Path:
    """Routed DEF + cell layouts -> <work>/<design>.gds (and .mag)."""
    lines = ["drc off"] + [f"addpath {d}" for d in dirs] + [f"load {d.name} -silent" for d in dirs] + [
        f"lef read {kit.tech_lef()}", f"def read {def_file.resolve()}", f"load {design} -silent",
        f"save {design}", "cif *hier write disable", "cif *array write disable", f"gds write {design}.gds"]
    magic.run(lines, work, "merge", timeout=600)
    gds = work / f"{design}.gds"
    if not gds.is_file():
        raise RuntimeError(f"Magic wrote no {gds.name}; see {work / 'merge.log'}")
    return gds


def extract_and_drc(design: str, gds: Path, work: Path) -> magic.MagicResult:
    """Read the merged GDS back: LVS netlist <design>_lvs.spice, then full DRC, flattened."""
    lines = ["drc off", "gds readonly true", f"gds read {gds.resolve()}", f"load {design} -silent",
             "select top cell", "extract do local",
             # connectivity only: the parasitic capacitance passes take most of the time
             "extract no capacitance", "extract no coupling", "extract no resistance", "extract no adjustment",
             "extract all", "ext2spice lvs",
             f"ext2spice -o {design}_lvs.spice",
             f"flatten {design}_flat", f"load {design}_flat -silent", magic.DRC_PROC, "knit_drc"]
    return magic.run(lines, work, "extract_drc", timeout=1200)


def reference_spice(dirs: list[Path], out: Path) -> Path:
    text = "\n".join("\n".join(ln for ln in (d / f"{d.name}_ref.spice").read_text().splitlines()
                               if not ln.startswith("**")) for d in dirs)
    out.write_text("* knit cells, schematic netlists\n" + text + "\n.end\n")
    return out


def lvs(design: str, layout_spice: Path, verilog: Path, cells_spice: Path, work: Path) -> netgen.Verdict:
    """The extraction against the routed Verilog on top of the cells' schematic netlists."""
    return netgen.lvs_script([f"set c1 [readnet spice {layout_spice.resolve()}]",
                              f"set c2 [readnet spice {cells_spice.resolve()}]",
                              f"readnet verilog {verilog.resolve()} $c2",
                              f'lvs "$c1 {design}" "$c2 {design}" {kit.netgen_setup()} {work / "lvs.out"}'],
                             work / "lvs.out", work / "netgen.log")


def run(design: str, def_file: Path, verilog: Path, work: Path, b: Path = paths.BUILD,
        klayout: bool = True, threads: int = 2) -> SignoffResult:
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    dirs = paths.require_built(b)
    t = time.perf_counter()
    gds = merge(design, def_file, work, dirs)
    res = SignoffResult(design, gds)
    res.seconds["merge"] = round(time.perf_counter() - t, 2)

    t = time.perf_counter()
    mr = extract_and_drc(design, gds, work)
    res.magic_drc, res.magic_why = mr.drc_count, mr.drc_why
    res.seconds["magic_extract_drc"] = round(time.perf_counter() - t, 2)

    if klayout:
        t = time.perf_counter()
        kd = drc_klayout.run(gds, design, work / f"{design}.lyrdb", threads=threads)
        res.klayout_drc, res.klayout_rules = kd.total, kd.by_rule
        res.seconds["klayout_drc"] = round(time.perf_counter() - t, 2)

    t = time.perf_counter()
    layout_spice = work / f"{design}_lvs.spice"
    if layout_spice.is_file():
        v = lvs(design, layout_spice, verilog, reference_spice(dirs, work / "cells_ref.spice"), work)
        res.lvs_match, res.lvs_detail, res.devices, res.nets = v.match, v.detail, v.devices, v.nets
    else:
        res.lvs_detail = f"Magic wrote no {layout_spice.name}; see {work / 'extract_drc.log'}"
    res.seconds["lvs"] = round(time.perf_counter() - t, 2)
    return res
