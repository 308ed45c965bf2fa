"""The register-file block rf8x8_1w2r from one library's cells: netlist,
OpenROAD route, pin access, static timing at tt and ss, and gate-level
simulation of the routed netlist against the reference model.

The same OpenROAD script builds it from our cells and from sky130_fd_sc_hd's
(the comparison); blocks/rf8x8_1w2r/config_<library>.tcl holds each floorplan.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .. import paths
from ..tech import kit
from ..tech.corners import SLOW, TYPICAL
from ..tools import iverilog
from . import flow, pins, regfile, sta

DESIGN = "rf8x8_1w2r"
WORDS, BITS = 8, 8
CELLSETS = {"hd": regfile.HD}


@dataclass
class RfResult:
    library: str
    route: flow.FlowResult
    pin_access: dict[tuple[str, str], int] = field(default_factory=dict)
    timing: dict[str, sta.Timing] = field(default_factory=dict)
    sim_errors: list[str] = field(default_factory=list)
    instances_logic: int = 0

    @property
    def um2_per_bit(self) -> float:
        return self.route.core_um2 / (WORDS * BITS)


def _flow_library(name: str, corner: str, rcx: bool = False) -> flow.FlowLibrary:
    return flow.hd_library(corner, rcx) if name == "hd" else flow.knit_library(paths.liberty(corner), rcx)


def _sim_sources(name: str) -> tuple[list[Path], tuple[str, ...]]:
    """Cell models for simulation: ours with specify delays from our tt Liberty; the kit's
    functional models for hd."""
    if name == "hd":
        v = kit.sky130a() / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
        return [v / "primitives.v", v / "sky130_fd_sc_hd.v"], ("FUNCTIONAL", "UNIT_DELAY=#1")
    return [paths.BUILD / "lib" / f"{paths.LIBRARY}.v"], ()


def simulate(name: str, logic_v: Path, work: Path) -> list[str]:
    """The routed netlist written and read through both ports; mismatches against the model."""
    work.mkdir(parents=True, exist_ok=True)
    (work / "tb.v").write_text(regfile.testbench(regfile.Netlist(DESIGN), WORDS, BITS))
    models, defines = _sim_sources(name)
    printed = iverilog.simulate([work / "tb.v", logic_v, *models], work, defines)
    return regfile.check_reads(printed, WORDS, BITS)


def build(name: str, work: Path) -> RfResult:
    cs = CELLSETS[name]
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    nl = regfile.regfile(cs, WORDS, BITS, DESIGN)
    src = work / f"{DESIGN}.v"
    src.write_text(nl.verilog())
    lib = _flow_library(name, TYPICAL.name, rcx=True)
    fr = flow.run(DESIGN, work / "route", lib, verilog=src,
                  config=flow.design_dir(DESIGN) / f"config_{name}.tcl")
    res = RfResult(name, fr, instances_logic=len(nl.insts))
    masters = {cell for cell, _, _ in nl.insts}
    res.pin_access = pins.table(fr.access_points, [p.read_text() for p in lib.lefs], masters)
    logic_v = fr.work / f"{DESIGN}_logic.v"
    for corner in (TYPICAL.name, SLOW.name):
        res.timing[corner] = sta.timing(corner, _flow_library(name, corner).liberty, logic_v, DESIGN,
                                        flow.design_dir(DESIGN) / f"{DESIGN}.sdc", fr.spef, work / "sta")
    res.sim_errors = simulate(name, logic_v, work / "sim")
    return res
