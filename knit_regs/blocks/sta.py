"""Static timing of a routed block with OpenSTA: the logic netlist, the SPEF
that OpenROAD's RC extraction wrote (none: wires without parasitics, before routing),
and one Liberty per corner.

Two figures per corner: the worst read path (read address ports to read data
ports) and the worst write path (write ports to a storage cell's enable or data
pin: the time until a word's latches open with the data).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..tools import run


@dataclass
class Timing:
    corner: str
    read_ns: float
    read_path: str          # "start -> end"
    write_ns: float
    write_path: str


def _script(liberty: Path | list[Path], verilog: Path, design: str, sdc: Path, spef: Path | None,
            read: tuple[str, str], write: str) -> str:
    libs = liberty if isinstance(liberty, (list, tuple)) else [liberty]
    return "\n".join([
        *(f"read_liberty {{{lib}}}" for lib in libs), f"read_verilog {{{verilog}}}", f"link_design {design}",
        f"read_sdc {{{sdc}}}", *([f"read_spef {{{spef}}}"] if spef else []),
        'puts "KNIT_READ"',
        f"report_checks -path_delay max -from [get_ports {{{read[0]}}}] -to [get_ports {{{read[1]}}}] "
        "-format full -digits 4",
        'puts "KNIT_WRITE"',
        f"report_checks -path_delay max -from [get_ports {{{write}}}] "
        "-to [concat [all_registers -data_pins] [all_registers -clock_pins]] -unconstrained -format full -digits 4",
    ]) + "\n"


def _path(report: str) -> tuple[float, str]:
    arrival = re.search(r"^\s*([-\d.]+)\s+data arrival time", report, re.M)
    start = re.search(r"^Startpoint: (\S+)", report, re.M)
    end = re.search(r"^Endpoint: (\S+)", report, re.M)
    if not (arrival and start and end):
        raise RuntimeError(f"OpenSTA reported no path: {report[-600:]}")
    return float(arrival.group(1)), f"{start.group(1)} -> {end.group(1)}"


def timing(corner: str, liberty: Path | list[Path], verilog: Path, design: str, sdc: Path, spef: Path | None, work: Path,
           read=("RA0* RA1*", "RD0* RD1*"), write="WA* WD* WE") -> Timing:
    work.mkdir(parents=True, exist_ok=True)
    tcl = work / f"sta_{corner}.tcl"
    tcl.write_text(_script(liberty, verilog, design, sdc, spef, read, write))
    p = run("sta", ["-no_init", "-exit", tcl], cwd=work, timeout=300, log=work / f"sta_{corner}.log")
    out = p.stdout + p.stderr
    bad = [ln for ln in out.splitlines() if re.match(r"\s*(Error|Warning)\b", ln)]
    if p.returncode or bad or "KNIT_WRITE" not in out:
        raise RuntimeError(f"OpenSTA on {design} at {corner} (rc {p.returncode}): {' | '.join(bad[:5]) or out[-400:]}")
    rd, wr = out.split("KNIT_READ", 1)[1].split("KNIT_WRITE", 1)
    (r_ns, r_path), (w_ns, w_path) = _path(rd), _path(wr)
    return Timing(corner, r_ns, r_path, w_ns, w_path)
