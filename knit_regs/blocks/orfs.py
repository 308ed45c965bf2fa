"""A design through OpenROAD-flow-scripts on the knit130 platform, then our own
sign-off of the flow's final GDS.

1. ORFS (synth -> floorplan -> place -> CTS -> route -> finish) runs from
   $FLOW_HOME with PLATFORM_HOME=build/platform and WORK_HOME under build/, so
   nothing is written into the flow's installation.
2. OpenROAD reads 6_final.odb: the routed Verilog with power pins, the core box,
   and ``check_antennas -verbose``, whose report lists every net it checked.
3. Magic reads 6_final.gds (the flow's KLayout merge of the DEF with our merged
   cell GDS): hierarchical extraction, then full DRC on a flat copy.
4. The kit's KLayout deck on the same GDS; its markers are counted in all and
   inside the core box (the deck runs unfiltered on the whole layout).
5. netgen: the extraction against the routed Verilog over our cells' schematics.
"""
from __future__ import annotations

import re
import shutil
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from .. import paths
from ..checks import drc_klayout
from ..tech import kit
from ..tools import openroad
from ..tools import orfs as orfs_tool
from ..views import platform
from . import signoff

DESIGNS = paths.DESIGNS / platform.NAME
WORK = paths.BUILD / "orfs"


def make_command(config: Path, work_home: Path, platform_home: Path = platform.OUT.parent,
                 cores: int = 2, target: str = "") -> list[str]:
    """The one command that runs a design through ORFS on the knit130 platform."""
    return ["make"] + orfs_tool.make_args(config, platform_home, work_home, cores, target)


@dataclass
class OrfsResult:
    design: str
    work: Path
    seconds: float
    drt_violations: int = -1
    instances: dict = field(default_factory=dict)
    utilisation: float = -1.0
    antenna_nets_checked: int = 0
    antenna_violations: int = -1
    core: tuple[float, float, float, float] = (0, 0, 0, 0)
    magic_drc: int = -1
    magic_why: list = field(default_factory=list)
    klayout_drc: int = -1
    klayout_in_core: int = -1
    klayout_rules: dict = field(default_factory=dict)
    lvs_match: bool = False
    lvs_detail: str = ""
    devices: tuple[int, int] = (0, 0)
    nets: tuple[int, int] = (0, 0)
    sign_off_seconds: dict = field(default_factory=dict)

    @property
    def base(self) -> str:
        return f"{platform.NAME}/{self.design}/base"

    @property
    def results(self) -> Path:
        return self.work / "results" / self.base

    @property
    def logs(self) -> Path:
        return self.work / "logs" / self.base


def run_flow(design: str, work: Path | None = None, cores: int = 2, timeout: int = 1800) -> OrfsResult:
    config = DESIGNS / design / "config.mk"
    work = (work or WORK / design).resolve()
    if not (platform.OUT / "config.mk").is_file():
        raise kit.ToolError(f"no platform in {platform.OUT}: run `knit-regs platform` (or `make`)")
    shutil.rmtree(work, ignore_errors=True)      # ORFS's make is incremental: start clean
    work.mkdir(parents=True)
    t = time.perf_counter()
    log = work / "orfs.log"
    p = orfs_tool.run(config, platform.OUT.parent, work, cores, log, timeout=timeout)
    res = OrfsResult(design, work, round(time.perf_counter() - t, 1))
    if p.returncode or not (res.results / "6_final.gds").is_file():
        tail = [ln for ln in log.read_text().splitlines() if "ERROR" in ln or "Error" in ln][-5:]
        raise RuntimeError(f"ORFS failed (rc={p.returncode}), see {log}: {' | '.join(tail)}")
    route = (res.logs / "5_2_route.log").read_text()
    viol = re.findall(r"Number of violations = (\d+)", route)
    res.drt_violations = int(viol[-1]) if viol else -1
    m = re.findall(r"Design area [\d.]+ um\^2 (\d+)% utilization", (res.logs / "6_report.log").read_text())
    res.utilisation = int(m[-1]) / 100 if m else -1.0
    return res


INSPECT_TCL = """
read_db {odb}
write_verilog -include_pwr_gnd {verilog}
set core [[ord::get_db_block] getCoreArea]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
puts "KNIT_CORE [expr [$core xMin]/double($dbu)] [expr [$core yMin]/double($dbu)] [expr [$core xMax]/double($dbu)] [expr [$core yMax]/double($dbu)]"
foreach inst [[ord::get_db_block] getInsts] {{ puts "KNIT_INST [[$inst getMaster] getName]" }}
set v [check_antennas -verbose -report_file {antenna}]
puts "KNIT_ANT_VIOLATIONS $v"
"""


def inspect(res: OrfsResult, out: Path) -> Path:
    """Routed Verilog with power pins, core box, cells used, antenna check of 6_final.odb."""
    out.mkdir(parents=True, exist_ok=True)
    verilog, antenna = out / f"{res.design}.v", out / "antennas.rpt"
    tcl = out / "inspect.tcl"
    tcl.write_text(INSPECT_TCL.format(odb=res.results / "6_final.odb", verilog=verilog, antenna=antenna))
    p = openroad.run(tcl, out, out / "inspect.log", timeout=600)
    text = p.stdout + p.stderr
    core = re.search(r"KNIT_CORE (\S+) (\S+) (\S+) (\S+)", text)
    ant = re.search(r"KNIT_ANT_VIOLATIONS (\d+)", text)
    if p.returncode or not core or not ant or not verilog.is_file():
        raise RuntimeError(f"OpenROAD could not read {res.results / '6_final.odb'}: {text[-400:]}")
    res.core = tuple(float(v) for v in core.groups())
    res.antenna_violations = int(ant.group(1))
    res.antenna_nets_checked = len(re.findall(r"^Net: ", antenna.read_text(), re.M)) if antenna.is_file() else 0
    for name in re.findall(r"KNIT_INST (\S+)", text):
        res.instances[name] = res.instances.get(name, 0) + 1
    return verilog


def markers_inside(lyrdb: Path, box: tuple[float, float, float, float]) -> int:
    """KLayout markers whose every coordinate lies inside the box (um)."""
    items = ET.parse(lyrdb).getroot().find("items")
    n = 0
    x0, y0, x1, y1 = box
    for it in items.findall("item") if items is not None else []:
        nums = [float(v) for val in it.iter("value") for v in re.findall(r"-?\d+\.?\d*", val.text or "")]
        pts = list(zip(nums[0::2], nums[1::2]))
        if pts and all(x0 <= x <= x1 and y0 <= y <= y1 for x, y in pts):
            n += 1
    return n


def sign_off(res: OrfsResult, klayout: bool = True, threads: int = 2) -> OrfsResult:
    out = res.work / "signoff"
    t = time.perf_counter()
    verilog = inspect(res, out)
    res.sign_off_seconds["openroad"] = round(time.perf_counter() - t, 1)
    gds = res.results / "6_final.gds"
    t = time.perf_counter()
    mr = signoff.extract_and_drc(res.design, gds, out)
    res.magic_drc, res.magic_why = mr.drc_count, mr.drc_why
    res.sign_off_seconds["magic"] = round(time.perf_counter() - t, 1)
    if klayout:
        t = time.perf_counter()
        kd = drc_klayout.run(gds, res.design, out / f"{res.design}.lyrdb", threads=threads)
        res.klayout_drc, res.klayout_rules = kd.total, kd.by_rule
        res.klayout_in_core = markers_inside(kd.report, res.core)
        res.sign_off_seconds["klayout"] = round(time.perf_counter() - t, 1)
    t = time.perf_counter()
    layout_spice = out / f"{res.design}_lvs.spice"
    if layout_spice.is_file():
        dirs = paths.require_built()
        v = signoff.lvs(res.design, layout_spice, verilog, signoff.reference_spice(dirs, out / "cells_ref.spice"), out)
        res.lvs_match, res.lvs_detail, res.devices, res.nets = v.match, v.detail, v.devices, v.nets
    else:
        res.lvs_detail = f"Magic wrote no {layout_spice.name}"
    res.sign_off_seconds["lvs"] = round(time.perf_counter() - t, 1)
    return res


def summary(res: OrfsResult) -> str:
    cells = sum(v for k, v in res.instances.items())
    return "\n".join([
        f"design {res.design} on {platform.NAME}: ORFS {res.seconds:.0f} s, sign-off "
        f"{sum(res.sign_off_seconds.values()):.0f} s",
        f"instances {cells}: " + ", ".join(f"{k} {v}" for k, v in sorted(res.instances.items())),
        f"utilisation {res.utilisation:.2f}; DRT violations {res.drt_violations}",
        f"check_antennas: {res.antenna_nets_checked} nets checked, {res.antenna_violations} violations",
        f"Magic DRC {res.magic_drc} {res.magic_why or ''}",
        f"KLayout DRC {res.klayout_drc} (inside the core {res.klayout_in_core}) {res.klayout_rules or ''}",
        f"LVS {res.lvs_detail}; devices {res.devices}, nets {res.nets}",
    ])


def add_arguments(p) -> None:
    p.add_argument("design", nargs="?", default="knit_lines", help=f"a folder of {DESIGNS} (default: knit_lines)")
    p.add_argument("--cores", type=int, default=2, help="NUM_CORES for ORFS (default: 2)")
    p.add_argument("--no-signoff", action="store_true", help="run ORFS only")


def run(args) -> int:
    print("$ " + " ".join(make_command(DESIGNS / args.design / "config.mk", WORK / args.design, cores=args.cores)),
          flush=True)
    res = run_flow(args.design, cores=args.cores)
    if args.no_signoff:
        print(f"ORFS {res.seconds:.0f} s, DRT violations {res.drt_violations}, results in {res.results}")
        return 0 if res.drt_violations == 0 else 1
    sign_off(res)
    print(summary(res))
    ok = (res.drt_violations == 0 and res.magic_drc == 0 and res.klayout_drc == 0 and res.lvs_match
          and res.antenna_nets_checked > 0)
    return 0 if ok else 1
