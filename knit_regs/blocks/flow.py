"""Place and route a block with OpenROAD (flow.tcl beside this file).

The block's design folder (blocks/<name>/) holds <name>.v (structural) or a
generator of it, <name>.sdc and config.tcl (floorplan, taps, fillers, straps).
OpenROAD reads the kit's technology LEF and one library (ours, or the kit's
sky130_fd_sc_hd for comparisons: a FlowLibrary), and writes the routed DEF, the
Verilog with power pins, the access points, the SPEF and the DRT report into the
work folder.
"""
from __future__ import annotations

import re
import time
import os
from dataclasses import dataclass
from pathlib import Path

from .. import paths
from ..tech import kit
from ..tech import template as T
from ..tech.corners import TYPICAL
from ..tools import cores, openroad

HERE = Path(__file__).resolve().parent
FLOW_TCL = HERE / "flow.tcl"
LIB = paths.LIB
BLOCKS = paths.BLOCKS
LIBERTY = paths.liberty(TYPICAL.name)


@dataclass(frozen=True)
class FlowLibrary:
    name: str
    lefs: tuple[Path, ...]          # read after the technology LEF
    liberty: Path
    tracks: Path
    rcx_rules: Path | None = None   # OpenRCX rules: with them the flow writes a SPEF


def _flow_platform(name: str) -> Path:
    """A file of OpenROAD-flow-scripts' sky130hd platform, read where it lies."""
    home = os.environ.get("FLOW_HOME")
    p = Path(home or "") / "platforms" / "sky130hd" / name
    if not home or not p.is_file():
        raise kit.ToolError(f"FLOW_HOME is not set or has no platforms/sky130hd/{name}")
    return p


def knit_library(liberty: Path = LIBERTY, rcx: bool = False) -> FlowLibrary:
    return FlowLibrary("knit", (paths.SITE_LEF, paths.CELL_LEF), liberty, paths.TRACKS_TCL,
                       _flow_platform("rcx_patterns.rules") if rcx else None)


def hd_library(corner: str = TYPICAL.name, rcx: bool = False) -> FlowLibrary:
    """The kit's sky130_fd_sc_hd, for side-by-side blocks."""
    ref = kit.sky130a() / "libs.ref" / "sky130_fd_sc_hd"
    return FlowLibrary("hd", (ref / "lef" / "sky130_fd_sc_hd.lef",), ref / "lib" / f"sky130_fd_sc_hd__{corner}.lib",
                       _flow_platform("make_tracks.tcl"), _flow_platform("rcx_patterns.rules") if rcx else None)


@dataclass
class FlowResult:
    design: str
    work: Path
    drt_violations: int
    instances: int
    seconds: float
    log: Path | None = None
    core_um2: float = 0.0
    wirelength_um: float = 0.0

    @property
    def spef(self) -> Path:
        return self.work / f"{self.design}.spef"

    @property
    def access_points(self) -> Path:
        return self.work / "access_points.txt"

    @property
    def def_file(self) -> Path:
        return self.work / f"{self.design}.def"

    @property
    def verilog(self) -> Path:
        return self.work / f"{self.design}.v"


def offgrid_lines(lef_text: str) -> list[str]:
    """Shapes of a LEF that are off the 5 nm grid, as 'macro/pin-or-OBS: line'."""
    out, macro, pin = [], "", ""
    for ln in lef_text.splitlines():
        t = ln.split()
        if t[:1] == ["MACRO"]:
            macro, pin = t[1], ""
        elif t[:1] == ["PIN"]:
            pin = t[1]
        elif t[:1] == ["OBS"]:
            pin = "OBS"
        elif t[:1] == ["RECT"] and any(round(float(v) * 1000) % T.GRID for v in t[1:5]):
            out.append(f"{macro}/{pin}: {ln.strip()}")
    return out


def _routed_wirelength(log: str) -> float:
    """The detailed router's last "Total wire length = N um." (um)."""
    m = re.findall(r"^Total wire length = ([\d.]+) um", log, re.M)
    return float(m[-1]) if m else float("nan")


def design_dir(design: str) -> Path:
    return BLOCKS / design


def run(design: str, work: Path, lib: FlowLibrary | None = None, verilog: Path | None = None,
        config: Path | None = None, design_path: Path | None = None, timeout: int = 1200) -> FlowResult:
    """Route ``design`` with ``lib`` (default: ours at tt); ``verilog`` and ``config`` default
    to <design>.v and config.tcl of the design folder."""
    t = time.perf_counter()
    work = work.resolve()
    text = _openroad(design, work, lib, verilog, config, design_path, timeout)
    m = re.search(r"KNIT_DRT_VIOLATIONS (\d+)", text)
    if not m:
        raise RuntimeError(f"OpenROAD flow ended before routing: {text[-400:]}")
    summ = dict(ln.split(None, 1) for ln in (work / "flow_summary.txt").read_text().splitlines())
    return FlowResult(design, work, int(m.group(1)), int(summ["INSTANCES"]),
                      round(time.perf_counter() - t, 2), work / "openroad.log", float(summ["CORE_UM2"]),
                      _routed_wirelength(text))


def place(design: str, work: Path, lib: FlowLibrary | None = None, verilog: Path | None = None,
          config: Path | None = None) -> None:
    """Place ``design`` (floorplan, global and detailed placement, fillers) and stop before
    routing; RuntimeError naming the errors when a step fails."""
    text = _openroad(design, work.resolve(), lib, verilog, config, None, 1200, stop_after="place")
    if not re.search(r"^KNIT_PLACED$", text, re.M):
        raise RuntimeError(f"OpenROAD flow ended before its cells were placed: {text[-400:]}")


def floorplan_um2(design: str, work: Path, lib: FlowLibrary | None = None, verilog: Path | None = None,
                  config: Path | None = None) -> float:
    """Core area (um^2) of ``design`` as the flow floorplans it (the flow stops there)."""
    text = _openroad(design, work.resolve(), lib, verilog, config, None, 300, stop_after="floorplan")
    return float(re.findall(r"^KNIT_CORE_UM2 (\S+)", text, re.M)[-1])


def _openroad(design: str, work: Path, lib: FlowLibrary | None, verilog: Path | None, config: Path | None,
              design_path: Path | None, timeout: int, stop_after: str = "") -> str:
    """Run flow.tcl on ``design`` in ``work``: the log's text; RuntimeError naming the last
    errors when OpenROAD fails."""
    lib = lib or knit_library()
    src = design_path or design_dir(design)
    work.mkdir(parents=True, exist_ok=True)
    if not lib.liberty.is_file():
        raise kit.ToolError(f"no Liberty at {lib.liberty}")
    for lef in lib.lefs:
        off = offgrid_lines(lef.read_text())
        if off:      # the router refuses these (DRT-0320); they are a generator bug, not to be patched here
            raise ValueError(f"{lef.name}: shapes off the 5 nm grid: {'; '.join(off[:5])}")
    tcl = work / "run.tcl"
    v = {"tech_lef": kit.tech_lef(), "liberty": lib.liberty, "tracks": lib.tracks,
         "verilog": verilog or src / f"{design}.v", "sdc": src / f"{design}.sdc",
         "config": config or src / "config.tcl", "out": work}
    lines = [f"set ::knit({k}) {{{Path(p).resolve()}}}" for k, p in v.items()]
    lines.append(f"set ::knit(threads) {cores()}")
    lines.append(f"set ::knit(stop_after) {{{stop_after}}}")
    lines.append("set ::knit(lefs) [list " + " ".join(f"{{{Path(p).resolve()}}}" for p in lib.lefs) + "]")
    if lib.rcx_rules:
        lines.append(f"set ::knit(rcx_rules) {{{lib.rcx_rules}}}")
    tcl.write_text("\n".join(lines) + f"\nsource {{{FLOW_TCL}}}\n")
    log = work / "openroad.log"
    p = openroad.run(tcl, work, log, timeout)
    text = log.read_text()
    if p.returncode:
        errs = [ln for ln in text.splitlines() if "ERROR" in ln or ln.startswith("Error")]
        raise RuntimeError(f"OpenROAD flow failed (rc={p.returncode}): {' | '.join(errs[-5:]) or text[-400:]}")
    return text
