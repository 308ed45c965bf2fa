"""Verilog model against SPICE: the same input vectors go to Icarus Verilog
running the cell's model and to ngspice running Magic's extraction with
parasitics; every sampled output must agree.

Cells without logic get a stated electrical test instead: a decap's
capacitance and leakage, a filler's leakage, a tap's rail-to-rail leakage, the
antenna diode's reverse leakage and forward conduction at DC.  Every cell's DC
leakage from VPWR (and VPB) at each of its input states is held to one bound.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..characterize.deck import diode_units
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

# The library's stated bound (tests/test_vectors.py): no cell draws more than this from
# its supply at DC, whatever its input state, at any corner; a cell above it is a defect
# to report, not a reason to raise it.
LEAK_MAX_NA = 1.0
LEAK_GMIN = 1e-18        # S: ngspice's default gmin (1e-12 S per junction, ~2 pA at 1.8 V)
                         # would be as large as the leakage itself
# a latch's held state, written by a transient: its floating stack nodes settle at leakage
# currents (knit_dlatp_1 at tt: after 1 us one transparent state still drew 4.3 or 25.8 pA
# by its history, after 1 ms 4.29 and 4.31 pA); the mean over the last tenth
LATCH_SETTLE_NS = 1e6

# The antenna diode (n+ in the p-well, cathode on its pin, anode VNB = VGND) at DC.
# Reverse: the pin at VDD and at 0 leaks no more than any cell may (the net's driver
# supplies it).  Forward: the pin 0.3 V below VGND, the rail the diode clamps to, must
# conduct; the kit's model of this 0.27 um^2 junction gives ~9 pA at tt and nA at ss
# (100 C), while a pin without the junction draws only gmin's 3e-19 A.
DIODE_LEAK_MAX_A = LEAK_MAX_NA * 1e-9
DIODE_FORWARD_V = 0.3
DIODE_FORWARD_MIN_A = 1e-12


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
    lines = [f"* vectors for {info.name} at {corner.name}", f".lib {kit.section_lib(corner.section)} {corner.section}",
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
        f"* supply test for {info.name} at {corner.name}", f".lib {kit.section_lib(corner.section)} {corner.section}",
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


def _deck_head(title: str, net: Path, corner: Corner) -> list[str]:
    return [f"* {title} at {corner.name}", f".lib {kit.section_lib(corner.section)} {corner.section}",
            f".include {net.resolve()}", f".temp {corner.temp_c:g}", *_supplies(corner)]


def _values(log: str) -> dict[str, float]:
    """VALUE lines of a deck; -999 (a measure that failed) is left out."""
    vals = {k: float(v) for k, v in re.findall(r"VALUE (\S+) ([-+0-9.eE]+)", log)}
    return {k: v for k, v in vals.items() if v != -999}


def check_diode(info: CellRecord, pex: Path, corner: Corner | str, work: Path) -> VectorResult:
    """The antenna diode at DC (one ``op`` per pin level, gmin lowered): reverse current
    with the pin at VDD and at 0, forward current with the pin DIODE_FORWARD_V below
    VGND.  values in A, positive in the direction named; mismatches name a bound crossed."""
    corner = get_corner(corner)
    (pin,) = info.inputs
    # Magic's diode units (pm^2, pm) would simulate a junction of 1e12 times its area
    net = diode_units(pex, work / f"{pex.stem}_sim.spice")
    levels = {"reverse_vdd_A": corner.vdd, "reverse_0_A": 0.0, "forward_A": -DIODE_FORWARD_V}
    lines = [*_deck_head(f"diode test for {info.name}", net, corner), f"V{pin} {pin} 0 0",
             f"Xdut {' '.join(info.port_names)} {info.name}",
             ".control", "set noaskquit", f"option gmin={LEAK_GMIN:g}"]
    for name, v in levels.items():
        lines += [f"alter V{pin} dc = {v:g}", "op", "let ip = -999", f"let ip = i(V{pin})",
                  f'echo "VALUE {name} $&ip"']
    log = ngspice("\n".join(lines + ["quit", ".endc", ".end"]) + "\n", work, f"diode_{corner.name}")
    got = _values(log)
    # i(V) is the current into the source's + node: a reverse current flows out of it
    # into the pin, a forward one back in
    res = VectorResult(info.name, corner.name, len(got))
    res.values = {k: (-got[k] if k.startswith("reverse") else got[k]) for k in levels if k in got}
    res.mismatches = diode_bounds(res.values, list(levels))
    return res


def diode_bounds(values: dict[str, float], names: list[str]) -> list[tuple]:
    """The stated bounds the diode's measured currents cross (a value missing crosses)."""
    bad = [(k, "missing") for k in names if k not in values]
    bad += [(k, v, f"|I| > {DIODE_LEAK_MAX_A:g} A") for k, v in values.items()
            if k.startswith("reverse") and not abs(v) <= DIODE_LEAK_MAX_A]
    if "forward_A" in values and not values["forward_A"] >= DIODE_FORWARD_MIN_A:
        bad.append(("forward_A", values["forward_A"], f"< {DIODE_FORWARD_MIN_A:g} A"))
    return bad


def leakage_states(info: CellRecord) -> list[tuple[str, dict[str, int], dict[str, int]]]:
    """(tag, first levels, held levels) of every input state; a latch's state once with each
    stored value, written first with its clock (and side enables) open."""
    out = []
    for vals in itertools.product((0, 1), repeat=len(info.inputs)):
        st = dict(zip(info.inputs, vals))
        tag = "".join(map(str, vals)) or "-"
        lat = info.latch
        if lat is None:
            out.append((tag, st, st))
            continue
        for q in (0, 1):
            first = {**st, lat.clock: lat.clock_active, **lat.side, **dict.fromkeys(lat.data_pins, q)}
            out.append((f"{tag}/q{q}", first, st))
    return out


def _state_run(info: CellRecord, tag: str, first: dict, held: dict, vdd: float) -> list[str]:
    """One state: its levels as parameters, then an ``op`` (a cell without storage) or a
    transient that writes the stored value and holds the state (a latch: an ``op`` of a
    holding latch could sit at its metastable point)."""
    lines = [f"alterparam v0_{p} = {first[p] * vdd:g}" for p in info.inputs]
    lines += [f"alterparam v1_{p} = {held[p] * vdd:g}" for p in info.inputs]
    lines += ["reset", f"option gmin={LEAK_GMIN:g}", "let il = -999"]
    if info.latch is None:
        lines += ["op", "let il = i(VPWR) + i(VPB)"]
    else:
        # gear: trapezoidal integration rings on the supply current
        end = LATCH_SETTLE_NS
        lines += ["option method=gear", f"tran 5p {end:g}n 0 {end / 100:g}n",
                  *(f"meas tran i{s} AVG i({s}) FROM={0.9 * end:g}n TO={end:g}n"
                    for s in (P.VPWR, P.VPB)),
                  f"let il = i{P.VPWR} + i{P.VPB}"]
    return lines + [f'echo "VALUE {tag} $&il"', "destroy all"]


def check_leakage(info: CellRecord, pex: Path, corner: Corner | str, work: Path) -> VectorResult:
    """DC current drawn from VPWR and VPB at every input state (a latch: with each stored
    value); values in nA per state tag, ``leak_nA`` the largest magnitude.  A state
    without a value, or one above LEAK_MAX_NA, is a mismatch."""
    corner = get_corner(corner)
    net = diode_units(pex, work / f"{pex.stem}_sim.spice")
    lines = [*_deck_head(f"leakage of {info.name}", net, corner)]
    lines += [f".param v0_{p}=0 v1_{p}=0" for p in info.inputs]
    lines += [f"V{p} {p} 0 PWL(0 {{v0_{p}}} 1n {{v0_{p}}} 1.05n {{v1_{p}}})" for p in info.inputs]
    lines += [f"Xdut {' '.join(info.port_names)} {info.name}", ".control", "set noaskquit"]
    states = leakage_states(info)
    for tag, first, held in states:
        lines += _state_run(info, tag, first, held, corner.vdd)
    log = ngspice("\n".join(lines + ["quit", ".endc", ".end"]) + "\n", work, f"leakage_{corner.name}")
    got = _values(log)
    res = VectorResult(info.name, corner.name, len(got))
    # i(V) is the current into the source's + node: drawn from the supply it is negative
    res.values = {t: -got[t] * 1e9 for t, _, _ in states if t in got}
    res.mismatches = [(t, "missing") for t, _, _ in states if t not in got]
    res.mismatches += [(t, v, f"|I| > {LEAK_MAX_NA} nA") for t, v in res.values.items()
                       if not abs(v) <= LEAK_MAX_NA]
    res.values["leak_nA"] = max((abs(v) for v in res.values.values()), default=float("nan"))
    return res


# ---------------------------------------------------------------- multi-cell benches
Z_KEEP_OHM = 100e3       # an observed net that may float is pulled to VDD/2 through this
Z_BAND = (0.3, 0.7)      # ... and reads as z between these fractions of VDD


@dataclass
class Bench:
    """A small netlist of cells, a sequence of input steps and the nets to compare.

    ``instances``: (instance name, cell, {pin: net}); ``steps``: input nets' values per
    step (a step keeps the previous values of nets it does not name); ``observe``: nets
    sampled at the end of every step; ``tristate``: observed nets that may float (Z)."""
    name: str
    instances: list[tuple[str, str, dict[str, str]]]
    steps: list[dict[str, int]]
    observe: list[str]
    tristate: tuple[str, ...] = ()

    @property
    def inputs(self) -> list[str]:
        seen: list[str] = []
        for s in self.steps:
            seen += [n for n in s if n not in seen]
        return seen

    def levels(self) -> list[dict[str, int]]:
        cur: dict[str, int] = {}
        out = []
        for s in self.steps:
            cur = {**cur, **s}
            out.append(dict(cur))
        return out


def bench_verilog(bench: Bench, verilog_lib: Path, work: Path) -> list[dict[str, str]]:
    ins = bench.inputs
    nets = sorted({n for _, _, c in bench.instances for n in c.values()} - set(ins))
    tb = ["`timescale 1ns / 1ps", "module tb;"]
    tb += [f"  reg {i};" for i in ins] + [f"  wire {n};" for n in nets]
    for inst, cell, conn in bench.instances:
        tb.append(f"  {cell} {inst} (" + ", ".join(f".{p}({n})" for p, n in conn.items()) + ");")
    tb.append("  initial begin")
    for lv in bench.levels():
        tb += [f"    {i} = 1'b{v};" for i, v in lv.items()]
        tb.append(f"    #{PERIOD_NS};")
        tb.append('    $display("SAMPLE ' + " ".join(f"{o}=%b" for o in bench.observe) + '"'
                  + "".join(f", {o}" for o in bench.observe) + ");")
    tb += ["    $finish;", "  end", "endmodule"]
    work.mkdir(parents=True, exist_ok=True)
    (work / "tb.v").write_text("\n".join(tb) + "\n")
    printed = iverilog.simulate([work / "tb.v", verilog_lib], work)
    return [dict(kv.split("=") for kv in ln.split()[1:]) for ln in printed.splitlines()
            if ln.startswith("SAMPLE")]


def _subckt_ports(netlist: Path) -> list[str]:
    for ln in netlist.read_text().splitlines():
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            return t[2:]
    raise ValueError(f"no .subckt in {netlist}")


def bench_deck(bench: Bench, netlists: dict[str, Path], corner: Corner) -> str:
    vdd = corner.vdd
    lines = [f"* bench {bench.name} at {corner.name}", f".lib {kit.section_lib(corner.section)} {corner.section}",
             *(f".include {p.resolve()}" for p in sorted(set(netlists.values()))),
             f".temp {corner.temp_c:g}", *_supplies(corner)]
    for inst, cell, conn in bench.instances:
        ports = _subckt_ports(netlists[cell])
        lines.append(f"X{inst} {' '.join(conn.get(p, p) for p in ports)} {cell}")
    levels = bench.levels()
    for name in bench.inputs:
        pts, level = [], levels[0].get(name, 0)
        pts.append(f"0 {level * vdd}")
        for k, lv in enumerate(levels[1:], 1):
            v = lv.get(name, level)
            if v != level:
                t = k * PERIOD_NS
                pts += [f"{t}n {level * vdd}", f"{t + SLEW_NS}n {v * vdd}"]
                level = v
        lines.append(f"V{name} {name} 0 PWL({' '.join(pts)})")
    lines += [f"C{o} {o} 0 {LOAD_F}" for o in bench.observe]
    lines += [f"Rz{o} {o} zmid {Z_KEEP_OHM:g}" for o in bench.tristate]
    if bench.tristate:
        lines.append(f"Vzmid zmid 0 {vdd / 2}")
    lines += [".control", "set noaskquit", f"tran 10p {len(levels) * PERIOD_NS}n"]
    for k in range(len(levels)):
        t = (k + 1) * PERIOD_NS - 0.05
        for o in bench.observe:
            lines.append(f"meas tran s{k}_{o} FIND v({o}) AT={t}n")
            lines.append(f'echo "SAMPLE {k} {o} $&s{k}_{o}"')
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_bench(bench: Bench, netlists: dict[str, Path], verilog_lib: Path, corner: Corner | str,
                work: Path) -> VectorResult:
    """The bench in Icarus (the cells' Verilog models) and in ngspice (the cells' netlists:
    extraction or schematic); every observed net must agree at every step (z included)."""
    corner = get_corner(corner)
    expect = bench_verilog(bench, verilog_lib, work / "iverilog")
    log = ngspice(bench_deck(bench, netlists, corner), work, f"bench_{bench.name}_{corner.name}")
    got = {(int(k), o): float(v) for k, o, v in re.findall(r"SAMPLE (\d+) (\w+) ([-+0-9.eE]+)", log)}
    res = VectorResult(bench.name, corner.name, len(expect))
    vdd = corner.vdd
    levels = bench.levels()
    for k, row in enumerate(expect):
        for o, want in row.items():
            if (k, o) not in got:
                have = "missing"
            else:
                v = got[(k, o)]
                have = logic_value(v, vdd)
                if o in bench.tristate and Z_BAND[0] * vdd < v < Z_BAND[1] * vdd:
                    have = "z"
            if have != want:
                res.mismatches.append((k, levels[k], o, want, have))
    return res
