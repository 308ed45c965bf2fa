"""Verilog model against SPICE: the same input vectors go to Icarus Verilog
running the cell's model and to ngspice running Magic's extraction with
parasitics; every sampled output must agree.

Cells without logic get a stated electrical test instead: a decap's
capacitance and leakage, a filler's leakage, a tap's rail-to-rail leakage.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..model import CellRecord
from ..tech import kit
from ..tech import pins as P
from ..tech.corners import VECTOR_CORNERS, Corner, get as get_corner
from ..tools import iverilog, ngspice as ngspice_tool

PERIOD_NS = 4.0          # one vector per period; outputs sampled at its end
SLEW_NS = 0.1
LOAD_F = 5e-15
HIGH, LOW = 0.8, 0.2     # a sampled output is 1 above HIGH * VDD, 0 below LOW * VDD, else x
CORNERS = tuple(c.name for c in VECTOR_CORNERS)


@dataclass
class VectorResult:
    cell: str
    corner: str
    vectors: int = 0
    mismatches: list = field(default_factory=list)
    values: dict = field(default_factory=dict)    # stated tests: name -> measured value

    @property
    def ok(self) -> bool:
        return self.vectors > 0 and not self.mismatches


def vectors(inputs: list[str]) -> list[tuple[int, ...]]:
    """Every input combination, each reached from every other value of each input:
    the binary counter sequence, then back through it in reverse."""
    seq = list(itertools.product((0, 1), repeat=len(inputs)))
    return seq + seq[::-1] if inputs else [()]


def verilog_run(verilog_lib: Path, info: CellRecord, vecs, work: Path) -> list[dict[str, str]]:
    """Icarus Verilog on the cell's model; returns the outputs at each sample."""
    ins, outs = info.inputs, info.outputs
    tb = ["`timescale 1ns / 1ps", "module tb;"]
    tb += [f"  reg {i};" for i in ins] + [f"  wire {o};" for o in outs]
    conn = ", ".join(f".{p}({p})" for p in ins + outs)
    tb += [f"  {info.name} dut ({conn});", "  initial begin"]
    for v in vecs:
        tb += [f"    {i} = 1'b{b};" for i, b in zip(ins, v)]
        tb.append(f"    #{PERIOD_NS};")
        tb.append('    $display("SAMPLE ' + " ".join(f"{o}=%b" for o in outs) + '"'
                  + "".join(f", {o}" for o in outs) + ");")
    tb += ["    $finish;", "  end", "endmodule"]
    work.mkdir(parents=True, exist_ok=True)
    (work / "tb.v").write_text("\n".join(tb) + "\n")
    printed = iverilog.simulate([work / "tb.v", verilog_lib], work)
    return [dict(kv.split("=") for kv in ln.split()[1:]) for ln in printed.splitlines()
            if ln.startswith("SAMPLE")]


def _supplies(c: Corner) -> list[str]:
    level = {P.VPWR: c.vdd, P.VPB: c.vdd, P.VGND: 0, P.VNB: 0}
    return [f"{p} {p} 0 {level[p]}" for p in P.POWER_PINS]


def spice_deck(info: CellRecord, pex: Path, vecs, corner: Corner) -> str:
    temp, vdd = corner.temp_c, corner.vdd
    ins, outs = info.inputs, info.outputs
    lines = [f"* vectors for {info.name} at {corner.name}", f".lib {kit.spice_lib()} {corner.section}",
             f".include {pex.resolve()}", f".temp {temp:g}", *_supplies(corner),
             f"Xdut {' '.join(info.port_names)} {info.name}"]
    for i, name in enumerate(ins):
        pts, level = [], vecs[0][i]
        pts.append(f"0 {level * vdd}")
        for k, v in enumerate(vecs[1:], 1):
            t = k * PERIOD_NS
            if v[i] != level:
                pts += [f"{t}n {level * vdd}", f"{t + SLEW_NS}n {v[i] * vdd}"]
                level = v[i]
        lines.append(f"V{name} {name} 0 PWL({' '.join(pts)})")
    lines += [f"C{o} {o} 0 {LOAD_F}" for o in outs]
    tstop = len(vecs) * PERIOD_NS
    lines += [".control", "set noaskquit", f"tran 10p {tstop}n"]
    for k in range(len(vecs)):
        t = (k + 1) * PERIOD_NS - 0.05
        for o in outs:
            lines.append(f"meas tran s{k}_{o} FIND v({o}) AT={t}n")
            lines.append(f'echo "SAMPLE {k} {o} $&s{k}_{o}"')
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(deck: str, work: Path, tag: str) -> str:
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{tag}.spice").write_text(deck)
    p = ngspice_tool.run(work / f"{tag}.spice", timeout=600)
    log = p.stdout + p.stderr
    (work / f"{tag}.log").write_text(log)
    return log


def logic_value(v: float, vdd: float) -> str:
    return "1" if v > HIGH * vdd else "0" if v < LOW * vdd else "x"


def check_logic(info: CellRecord, pex: Path, verilog_lib: Path, corner: Corner | str, work: Path) -> VectorResult:
    corner = get_corner(corner)
    vecs = vectors(info.inputs)
    expect = verilog_run(verilog_lib, info, vecs, work / "iverilog")
    log = ngspice(spice_deck(info, pex, vecs, corner), work, f"vectors_{corner.name}")
    got: dict[tuple[int, str], float] = {}
    for k, o, v in re.findall(r"SAMPLE (\d+) (\w+) ([-+0-9.eE]+)", log):
        got[(int(k), o)] = float(v)
    res = VectorResult(info.name, corner.name, len(vecs))
    vdd = corner.vdd
    for k, row in enumerate(expect):
        for o, want in row.items():
            have = logic_value(got[(k, o)], vdd) if (k, o) in got else "missing"
            if have != want:
                res.mismatches.append((k, vecs[k], o, want, have))
    return res


def check_supply_only(info: CellRecord, pex: Path, corner: Corner | str, work: Path) -> VectorResult:
    """Decap, fill, tap: DC leakage from VPWR, and the VPWR-VGND capacitance from
    the current that a 1 V/ns ramp on VPWR draws (a decap must show one)."""
    corner = get_corner(corner)
    temp, vdd = corner.temp_c, corner.vdd
    conn = " ".join(P.WELL_OF.get(p, p) for p in info.port_names)
    deck = "\n".join([
        f"* supply test for {info.name} at {corner.name}", f".lib {kit.spice_lib()} {corner.section}",
        f".include {pex.resolve()}", f".temp {temp:g}",
        f"VPWR VPWR 0 PWL(0 0 {vdd}n {vdd} 3n {vdd})", "VGND VGND 0 0",
        f"Xdut {conn} {info.name}",
        ".control", "set noaskquit", "tran 1p 3n",
        f"meas tran iramp AVG i(VPWR) FROM={0.2 * vdd}n TO={0.8 * vdd}n",
        "meas tran ileak AVG i(VPWR) FROM=2.5n TO=3n",
        'echo "VALUE cap_F $&iramp"', 'echo "VALUE leak_A $&ileak"',
        "quit", ".endc", ".end"]) + "\n"
    log = ngspice(deck, work, f"supply_{corner.name}")
    vals = {k: float(v) for k, v in re.findall(r"VALUE (\w+) ([-+0-9.eE]+)", log)}
    res = VectorResult(info.name, corner.name, 1 if len(vals) == 2 else 0)
    # i(VPWR) flows into the source's + node: charging current is negative; 1 V/ns -> C = |I| * 1e-9
    res.values = {"cap_fF": -vals.get("cap_F", float("nan")) * 1e-9 * 1e15,
                  "leak_nA": -vals.get("leak_A", float("nan")) * 1e9}
    return res
