"""Place and route a block of knit cells with OpenROAD (flow.tcl beside this file).

The block's design folder (blocks/<name>/) holds <name>.v (structural, knit cells
only), <name>.sdc and config.tcl (die/core area, tap distance, fillers, straps).
OpenROAD reads the kit's technology LEF, lib/knit_site.lef, lib/knit_regs.lef and
a Liberty, and writes the routed DEF, the Verilog with power pins and the DRT
report into the work folder.
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass
from pathlib import Path

from .. import paths
from ..tech import kit
from ..tech import template as T
from ..tech.corners import TYPICAL
from ..tools import openroad

HERE = Path(__file__).resolve().parent
FLOW_TCL = HERE / "flow.tcl"
LIB = paths.LIB
BLOCKS = paths.BLOCKS
LIBERTY = paths.liberty(TYPICAL.name)


@dataclass
class FlowResult:
    design: str
    work: Path
    drt_violations: int
    instances: int
    seconds: float
    log: Path | None = None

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


def design_dir(design: str) -> Path:
    return BLOCKS / design


def run(design: str, work: Path, liberty: Path = LIBERTY, cell_lef: Path = paths.CELL_LEF,
        design_path: Path | None = None, timeout: int = 1200) -> FlowResult:
    t = time.perf_counter()
    src = design_path or design_dir(design)
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    if not liberty.is_file():
        raise kit.ToolError(f"no Liberty at {liberty}")
    off = offgrid_lines(cell_lef.read_text())
    if off:      # the router refuses these (DRT-0320); they are a generator bug, not to be patched here
        raise ValueError(f"{cell_lef.name}: shapes off the 5 nm grid: {'; '.join(off[:5])}")
    tcl = work / "run.tcl"
    v = {"tech_lef": kit.tech_lef(), "site_lef": paths.SITE_LEF, "cell_lef": cell_lef,
         "liberty": liberty, "tracks": paths.TRACKS_TCL, "verilog": src / f"{design}.v",
         "sdc": src / f"{design}.sdc", "config": src / "config.tcl", "out": work}
    tcl.write_text("".join(f"set ::knit({k}) {{{Path(p).resolve()}}}\n" for k, p in v.items())
                   + f"source {{{FLOW_TCL}}}\n")
    log = work / "openroad.log"
    p = openroad.run(tcl, work, log, timeout)
    text = log.read_text()
    m = re.search(r"KNIT_DRT_VIOLATIONS (\d+)", text)
    if p.returncode or not m:
        errs = [ln for ln in text.splitlines() if "ERROR" in ln or ln.startswith("Error")]
        raise RuntimeError(f"OpenROAD flow failed (rc={p.returncode}): {' | '.join(errs[-5:]) or text[-400:]}")
    summ = dict(ln.split(None, 1) for ln in (work / "flow_summary.txt").read_text().splitlines())
    return FlowResult(design, work, int(m.group(1)), int(summ["INSTANCES"]),
                      round(time.perf_counter() - t, 2), log)
