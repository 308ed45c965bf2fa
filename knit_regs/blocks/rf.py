"""The register-file block rf8x8_1w2r from one library's cells: netlist,
OpenROAD route, pin access, static timing at tt and ss, and gate-level
simulation of the routed netlist against the reference model; for our cells
also the sign-off of the merged GDS (Magic DRC, KLayout DRC, netgen LVS).

The same OpenROAD script builds it from our cells and from sky130_fd_sc_hd's
(the comparison); blocks/rf8x8_1w2r/config_<library>.tcl holds each floorplan.
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .. import paths
from ..tech import kit
from ..tech.corners import SLOW, TYPICAL
from ..tools import iverilog
from . import flow, pins, regfile, signoff, sta

DESIGN = "rf8x8_1w2r"
WORDS, BITS = 8, 8
CELLSETS = {"hd": regfile.HD, "knit": regfile.KNIT}


class MissingCells(RuntimeError):
    """Cells of the cell set that the library's LEF does not hold (e.g. still staged in cells_m2/)."""

    def __init__(self, library: str, cells: list[str]):
        self.library, self.cells = library, cells
        super().__init__(f"{DESIGN} ({library}): cells not in the library's LEF: {', '.join(cells)}"
                         " (a schematic still staged in cells_m2/ is no library cell)")


class PinAccessError(RuntimeError):
    """OpenROAD's detailed router found no access point for some pins (DRT-0073) and stopped."""

    def __init__(self, library: str, pins: list[tuple[str, str]], messages: list[str], core_um2: float,
                 cell_um2: float, log: Path):
        self.library, self.pins, self.messages, self.core_um2, self.cell_um2, self.log = \
            library, pins, messages, core_um2, cell_um2, log
        super().__init__(f"{DESIGN} ({library}): no access point for " +
                         ", ".join(f"{m}/{p}" for m, p in pins) + f" (DRT-0073); see {log}")

    @property
    def um2_per_bit(self) -> float:
        return self.core_um2 / (WORDS * BITS)


def _pin_access_failure(library: str, log: Path, cell_um2: float) -> PinAccessError | None:
    text = log.read_text() if log.is_file() else ""
    msgs = re.findall(r"^\[ERROR DRT-0073\] .*$", text, re.M)
    if not msgs:
        return None
    pins = sorted({(m, p) for p, m in re.findall(r"for \S+?/(\S+) \((\S+)\)", "\n".join(msgs))})
    core = re.search(r"IFP-0102\] Core area:\s+([\d.]+)", text)
    return PinAccessError(library, pins, msgs, float(core.group(1)) if core else float("nan"), cell_um2, log)


@dataclass
class RfResult:
    library: str
    route: flow.FlowResult
    pin_access: dict[tuple[str, str], int] = field(default_factory=dict)
    timing: dict[str, sta.Timing] = field(default_factory=dict)
    sim_errors: list[str] = field(default_factory=list)
    instances_logic: int = 0
    cell_um2: float = 0.0                  # area of the netlist's cells (no taps, fillers)
    signoff: signoff.SignoffResult | None = None
    seconds: dict[str, float] = field(default_factory=dict)

    @property
    def um2_per_bit(self) -> float:
        return self.route.core_um2 / (WORDS * BITS)

    @property
    def utilisation(self) -> float:
        """Cell area of the netlist over the core area."""
        return self.cell_um2 / self.route.core_um2

    @property
    def min_signal_access(self) -> int:
        return min(self.pin_access.values())

    def failures(self) -> list[str]:
        """What makes the block fail (empty when it passes every check)."""
        bad = []
        if self.route.drt_violations:
            bad.append(f"{self.route.drt_violations} detailed-route violations")
        few = {k: n for k, n in self.pin_access.items() if n < pins.MIN_SIGNAL_APS}
        if few:
            bad.append(f"pins with < {pins.MIN_SIGNAL_APS} access points: {few}")
        if self.sim_errors:
            bad.append(f"{len(self.sim_errors)} simulation mismatches: {self.sim_errors[:3]}")
        if self.signoff is not None and not self.signoff.ok:
            so = self.signoff
            bad.append(f"sign-off: Magic DRC {so.magic_drc}, KLayout DRC {so.klayout_drc}, LVS {so.lvs_detail}")
        return bad


def _flow_library(name: str, corner: str, rcx: bool = False) -> flow.FlowLibrary:
    return flow.hd_library(corner, rcx) if name == "hd" else flow.knit_library(paths.liberty(corner), rcx)


def _sim_sources(name: str, work: Path) -> tuple[list[Path], tuple[str, ...], bool]:
    """Cell models for simulation: ours with the specify delays from our tt Liberty (written
    from the built cells into ``work``, as `knit-regs views` writes them); the kit's functional
    models (unit delay) for hd."""
    if name == "hd":
        v = kit.sky130a() / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
        return [v / "primitives.v", v / "sky130_fd_sc_hd.v"], ("FUNCTIONAL", "UNIT_DELAY=#1"), False
    from ..views.cli import verilog_library
    models = work / f"{paths.LIBRARY}.v"
    models.write_text(verilog_library(paths.require_built(), paths.liberty(TYPICAL.name).read_text()))
    return [models], (), True


def simulate(name: str, logic_v: Path, work: Path, models: list[Path] | None = None) -> list[str]:
    """The routed netlist written and read through both ports; mismatches against the model.
    ``models`` replaces our cells' models (ours only: e.g. with pre-layout models of staged cells)."""
    work.mkdir(parents=True, exist_ok=True)
    (work / "tb.v").write_text(regfile.testbench(regfile.Netlist(DESIGN), WORDS, BITS))
    lib_models, defines, specify = _sim_sources(name, work) if models is None else ([], (), True)
    models = lib_models if models is None else models
    printed = iverilog.simulate([work / "tb.v", logic_v, *models], work, defines, specify=specify)
    return regfile.check_reads(printed, WORDS, BITS)


def _cell_areas(lefs: list[Path]) -> dict[str, float]:
    """MACRO -> SIZE area (um^2) from LEF text."""
    out, macro = {}, None
    for lef in lefs:
        for ln in lef.read_text().splitlines():
            t = ln.split()
            if t[:1] == ["MACRO"]:
                macro = t[1]
            elif t[:1] == ["SIZE"] and macro:
                out[macro] = float(t[1]) * float(t[3])
    return out


def route(name: str, work: Path, log: Callable[[str], None] = print
          ) -> tuple[regfile.Netlist, flow.FlowLibrary, flow.FlowResult, float]:
    """Netlist, OpenROAD place and route (with RC extraction) of library ``name``: (netlist,
    library, route result, cell area in um^2).  PinAccessError when the router finds no access
    point for a pin."""
    cs = CELLSETS[name]
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    nl = regfile.regfile(cs, WORDS, BITS, DESIGN)
    src = work / f"{DESIGN}.v"
    src.write_text(nl.verilog())
    lib = _flow_library(name, TYPICAL.name, rcx=True)
    areas = _cell_areas(list(lib.lefs))
    missing = sorted({c for c, _, _ in nl.insts} - set(areas))
    if missing:
        raise MissingCells(name, missing)
    cell_um2 = sum(areas[c] for c, _, _ in nl.insts)
    log(f"[{name}] netlist: {len(nl.insts)} cells, {cell_um2:.1f} um^2; placing and routing (OpenROAD)")
    try:
        fr = flow.run(DESIGN, work / "route", lib, verilog=src, config=flow.design_dir(DESIGN) / f"config_{name}.tcl")
    except RuntimeError:
        blocked = _pin_access_failure(name, work / "route" / "openroad.log", cell_um2)
        if blocked:
            raise blocked from None
        raise
    return nl, lib, fr, cell_um2


def place(name: str, work: Path) -> None:
    """The register file from library ``name`` placed by the flow, stopping before routing
    (MissingCells when a cell of its set is no library cell; RuntimeError when a step fails)."""
    nl = regfile.regfile(CELLSETS[name], WORDS, BITS, DESIGN)
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    src = work / f"{DESIGN}.v"
    src.write_text(nl.verilog())
    lib = _flow_library(name, TYPICAL.name)
    missing = sorted({c for c, _, _ in nl.insts} - set(_cell_areas(list(lib.lefs))))
    if missing:
        raise MissingCells(name, missing)
    flow.place(DESIGN, work / "place", lib, verilog=src, config=flow.design_dir(DESIGN) / f"config_{name}.tcl")


def floorplan_um2(name: str, work: Path) -> float:
    """Core area (um^2) of the register file from library ``name`` as the flow floorplans it
    (its config's utilisation of the cells' area): known before the block routes."""
    nl = regfile.regfile(CELLSETS[name], WORDS, BITS, DESIGN)
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    src = work / f"{DESIGN}.v"
    src.write_text(nl.verilog())
    return flow.floorplan_um2(DESIGN, work / "floorplan", _flow_library(name, TYPICAL.name), verilog=src,
                              config=flow.design_dir(DESIGN) / f"config_{name}.tcl")


def build(name: str, work: Path, sign: bool | None = None, log: Callable[[str], None] = print) -> RfResult:
    """Route the block from library ``name`` and check it; ``sign`` (default: ours only) merges
    the GDS and runs Magic DRC, KLayout DRC and LVS (our cell layouts are needed for it)."""
    sign = name != "hd" if sign is None else sign
    nl, lib, fr, cell_um2 = route(name, work, log)
    res = RfResult(name, fr, instances_logic=len(nl.insts), cell_um2=cell_um2)
    res.seconds["route"] = fr.seconds
    log(f"[{name}] routed in {fr.seconds:.0f} s: DRT violations {fr.drt_violations}, core {fr.core_um2:.1f} um^2 "
        f"({res.um2_per_bit:.2f} um^2/bit, utilisation {100 * res.utilisation:.1f} %), wire {fr.wirelength_um:.0f} um")
    masters = {cell for cell, _, _ in nl.insts}
    res.pin_access = pins.table(fr.access_points, [p.read_text() for p in lib.lefs], masters)
    log(f"[{name}] pin access: minimum {res.min_signal_access} access points per signal pin")
    if sign:
        t = time.perf_counter()
        log(f"[{name}] sign-off: merged GDS, Magic DRC, KLayout DRC, netgen LVS")
        res.signoff = signoff.run(DESIGN, fr.def_file, fr.verilog, work / "signoff")
        so = res.signoff
        res.seconds["signoff"] = round(time.perf_counter() - t, 2)
        log(f"[{name}] sign-off in {res.seconds['signoff']:.0f} s: Magic DRC {so.magic_drc}, "
            f"KLayout DRC {so.klayout_drc}, LVS {so.lvs_detail}")
    logic_v = fr.work / f"{DESIGN}_logic.v"
    t = time.perf_counter()
    for corner in (TYPICAL.name, SLOW.name):
        res.timing[corner] = tm = sta.timing(corner, _flow_library(name, corner).liberty, logic_v, DESIGN,
                                             flow.design_dir(DESIGN) / f"{DESIGN}.sdc", fr.spef, work / "sta")
        log(f"[{name}] STA {corner}: read {tm.read_ns:.3f} ns ({tm.read_path}), "
            f"write {tm.write_ns:.3f} ns ({tm.write_path})")
    res.sim_errors = simulate(name, logic_v, work / "sim")
    res.seconds["sta_sim"] = round(time.perf_counter() - t, 2)
    log(f"[{name}] gate-level simulation of the routed netlist: {len(res.sim_errors)} mismatches")
    return res
