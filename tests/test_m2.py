"""Deliberate test bugs: the damaged copies made here (a cell's views changed in a temp
folder) are planted faults that a check must catch, never a change to the product.

Milestone-2 cells: latches, write-enable bit, read ports (tri-state and transmission
gate), 4:1 mux, wordline drivers and decode gates.

Library cells (schematics in cells/) are checked on Magic's extraction with parasitics
(``<cell>_pex.spice`` of the ``library`` fixture's build) and the committed Liberty (lib/,
three corners; test_liberty checks that it equals what the characterizer writes today).
Cells whose schematics are still staged in cells_m2/ (generator v2 cannot draw them clean
yet, docs/sequential.md) are checked on their PRE-LAYOUT netlists (build.prelayout) with a
Liberty of every corner characterized in a temp folder (``characterize(cell_dir, corner,
view="sch")``), so that every OpenSTA check runs at all three corners.  Nothing is written
to build/ or lib/.  No skips: a missing tool raises.
"""
from __future__ import annotations

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from knit_regs import paths
from knit_regs.build import specs
from knit_regs.characterize import cli as char_cli
from knit_regs.checks import benches, lvs
from knit_regs.checks import vectors as V
from knit_regs.liberty import reader
from knit_regs.model import CellRecord
from knit_regs.schematic import behaviour, function, xschem
from knit_regs.schematic.netlist import parse
from knit_regs.tech import kit
from knit_regs.tech.corners import CORNERS, TYPICAL, get as get_corner
from knit_regs.tools import cores, iverilog, ngspice, which
from knit_regs.views import cli as views

from test_damage import _copy_cell, _magic_check   # tests/ is on sys.path (rootdir conftest)

STAGED = paths.STAGED
# the Milestone-2 families (schematic stems), in cells/ or still staged in cells_m2/
FAMILIES = {"dlatp", "dlatn", "dlatpe", "dlatne", "webit", "rdt1", "rdt2", "rdtg1", "rdtg2", "mux4",
            "wldrv", "nand2", "nor2", "nand3", "and2"}
LIB_SPECS = [s for s in specs() if s.sch.stem in FAMILIES]
STAGED_SPECS = specs(cells_dir=STAGED) if STAGED.is_dir() else []
IN_LIBRARY = {s.name for s in LIB_SPECS}
TT = TYPICAL.name
TOL = 0.10
INNER = (2, 2)


CORNER_NAMES = [c.name for c in CORNERS]


def _staged_library(lib, corner) -> None:
    """A library name of its own, so that OpenSTA reads it beside the committed one."""
    text = lib.read_text()
    named = text.replace(f'library ("{corner.lib_name}")', f'library ("{corner.lib_name}_staged")', 1)
    assert named != text, f"{lib}: no library ({corner.lib_name})"
    lib.write_text(named)


# the staged cells characterized pre-layout at every corner, in the background from the
# session's start (tests/conftest.py): they need nothing the session builds
BACKGROUND = {"m2_staged": (char_cli.characterize_schematics, (STAGED, paths.BUILD / "m2_staged"),
                            {"corners": CORNERS, "jobs": cores()})} if STAGED_SPECS else {}


@pytest.fixture(scope="session")
def m2(library, characterized, background, tmp_path_factory):
    work = tmp_path_factory.mktemp("m2")
    built = {d.name: d for d in paths.built_cells()}
    missing = sorted(IN_LIBRARY - set(built))
    assert not missing, f"library cells not built clean: {missing}"
    dirs = {n: built[n] for n in sorted(IN_LIBRARY)}
    nets = {n: d / f"{n}_pex.spice" for n, d in dirs.items()}
    libs = {c.name: [paths.liberty(c.name)] for c in CORNERS}
    res = {c: [x for x in cells if x["name"] in IN_LIBRARY] for c, cells in characterized["res"].items()}
    vtext = views.verilog_library(list(dirs.values()), paths.liberty(TT).read_text())
    if STAGED_SPECS:
        sdirs, sres = background("m2_staged")
        char_cli.write_libs(sres, work / "staged_lib")
        for c in CORNERS:
            slib = paths.liberty(c.name, work / "staged_lib")
            _staged_library(slib, c)
            libs[c.name].append(slib)
            res[c.name] += sres[c.name]
        dirs.update({d.name: d for d in sdirs})
        nets.update({d.name: d / f"{d.name}_sch.spice" for d in sdirs})
        vtext += views.verilog_library(sdirs, libs[TT][-1].read_text())
    vlib = work / "m2.v"
    vlib.write_text(vtext)
    return {"work": work, "dirs": dirs, "res": res, "libs": libs, "vlib": vlib, "nets": nets}


# ------------------------------------------------------------------ function recognition (fast)
def _record(name: str) -> CellRecord:
    spec = next(s for s in LIB_SPECS + STAGED_SPECS if s.name == name)
    text = xschem.instantiate(xschem.lvs_netlist(spec.sch, paths.BUILD / "m2_fast" / name),
                              dict(spec.params), name)
    from knit_regs.build import record
    return record(spec, parse(text, dict(spec.params), spec.sch), None)


def test_latch_records():
    p = _record("knit_dlatp_1")
    assert p.latch and (p.latch.enable, p.latch.clock, p.latch.clock_active, p.latch.data_in) == \
        ("GATE", "GATE", 1, "D")
    assert p.function == {"Q": "IQ"} and p.latch.closing_edge == "falling"
    assert {(a.src, a.kind) for a in p.arcs} == {("D", "combinational"), ("GATE", "rising_edge")}
    n = _record("knit_dlatn_1")
    assert (n.latch.enable, n.latch.closing_edge) == ("!GATE_N", "rising")
    e = _record("knit_dlatpe_1")
    assert (e.latch.enable, e.latch.data_in, e.latch.data_pins, e.latch.side) == \
        ("GATE", "(!DE&IQ) | (D&DE)", ["D"], {"DE": 1})
    w = _record("knit_webit_1")
    assert w.latch.storage == "Q" and w.latch.data_in == "WBL"


def test_tristate_and_mux_records():
    r = _record("knit_rdt2_1")
    assert r.three_state == {"RBL0": "!RWL0", "RBL1": "!RWL1"} and r.function == {"RBL0": "!A", "RBL1": "!A"}
    assert r.latch is None
    kinds = {(a.src, a.dst, a.kind) for a in r.arcs}
    assert ("RWL0", "RBL0", "three_state_enable") in kinds and ("RWL1", "RBL1", "three_state_disable") in kinds
    m = _record("knit_mux4_1")
    assert not m.three_state and m.latch is None
    assert m.function["X"] == "(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)"


def test_milestone1_records_unchanged():
    """The behaviour analysis gives the Milestone-1 cells exactly the old switch-level record."""
    for s in specs():
        if s.kind not in ("logic", "tie") or s.sch.stem in FAMILIES:
            continue
        text = xschem.instantiate(xschem.lvs_netlist(s.sch, paths.BUILD / "m2_fast" / s.name),
                                  dict(s.params), s.name)
        c = parse(text, dict(s.params), s.sch)
        old, new = function.evaluate(c), behaviour.analyze(c)
        assert new.outputs_fn == {o: old.expr(o) for o in old.outputs}, s.name
        assert [(a.src, a.dst, a.unate, a.when) for a in new.arcs] == \
            [(i, o, old.unate(i, o), tuple(old.sensitizing(i, o)))
             for o in old.outputs for i in old.inputs if old.sensitizing(i, o)], s.name
        assert new.function.table == old.table and new.latch is None and not new.three_state


# ------------------------------------------------------------------ Liberty and OpenSTA
def _sta(script: str, cwd: Path) -> str:
    (cwd / "s.tcl").write_text(script)
    p = subprocess.run([which("sta"), "-no_init", "-exit", "s.tcl"], cwd=cwd,
                       capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    bad = [ln for ln in out.splitlines() if re.match(r"\s*(Error|Warning)\b", ln)]
    assert not bad, out
    return out


def _read_libs(m2, corner: str) -> str:
    return "".join(f"read_liberty {p}\n" for p in m2["libs"][corner])


def _lib_name(cell: str, corner: str) -> str:
    lib = next(c for c in CORNERS if c.name == corner).lib_name
    return lib if cell in IN_LIBRARY else f"{lib}_staged"


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_opensta_reads_m2_liberty(m2, corner, tmp_path):
    out = _sta(_read_libs(m2, corner) + f"report_lib_cell {_lib_name('knit_dlatp_1', corner)}/knit_dlatp_1\n",
               tmp_path)
    assert "Latch En to Q" in out and "setup" in out and "hold" in out and "width" in out, out


PATH_V = """module rf (g, d, rwl, s0, s1, a1, a2, a3, y);
  input g, d, rwl, s0, s1, a1, a2, a3;
  output y;
  wire q, bl;
  knit_dlatp_1 u1 (.D(d), .GATE(g), .Q(q));
  knit_rdt1_1 u2 (.A(q), .RWL(rwl), .RBL(bl));
  knit_mux4_1 u3 (.A0(bl), .A1(a1), .A2(a2), .A3(a3), .S0(s0), .S1(s1), .X(y));
endmodule
"""


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_opensta_times_latch_tristate_mux(m2, corner, tmp_path):
    (tmp_path / "rf.v").write_text(PATH_V)
    out = _sta(_read_libs(m2, corner) + f"""read_verilog rf.v
link_design rf
create_clock -name g -period 4 [get_ports g]
set_input_delay 0.2 -clock g [get_ports {{d rwl s0 s1 a1 a2 a3}}]
set_output_delay 0.2 -clock g [get_ports y]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [get_ports y]
report_checks -through [get_pins u2/RBL] -digits 4
report_checks -from [get_pins u1/GATE] -digits 4
""", tmp_path)
    for u in ("u1/Q (knit_dlatp_1)", "u2/RBL (knit_rdt1_1)", "u3/X (knit_mux4_1)"):
        assert u in out, out
    assert re.search(r"slack \((MET|VIOLATED)\)", out), out


def test_m2_verilog_compiles(m2, tmp_path):
    for defs in ((), ("USE_POWER_PINS",)):
        iverilog.simulate([m2["vlib"]], tmp_path / ("pp" if defs else "np"), defs)
    text = m2["vlib"].read_text()
    assert "$setuphold(negedge GATE, D," in text and "$width(posedge GATE," in text
    assert "$setuphold(posedge GATE_N, D," in text and "$width(negedge GATE_N," in text
    assert "assign RBL = (~RWL) ? 1'bz : ~A;" in text


# ------------------------------------------------------------------ Verilog against ngspice
BENCHES = {b.name: b for b in benches.m2_benches()}


@pytest.mark.parametrize("corner", list(V.CORNERS))
@pytest.mark.parametrize("name", sorted(BENCHES))
def test_bench_vectors(m2, name, corner, tmp_path):
    r = V.check_bench(BENCHES[name], m2["nets"], m2["vlib"], corner, tmp_path)
    assert r.vectors > 0 and not r.mismatches, (name, corner, r.mismatches)
    if BENCHES[name].tristate:        # the benches do release their bitlines
        expect = V.bench_verilog(BENCHES[name], m2["vlib"], tmp_path / "again")
        assert any(v == "z" for row in expect for v in row.values()), name


def test_benches_cover_every_latch_and_tristate_cell():
    """Latch and tri-state cells are checked against their Verilog by the benches (a vector
    sequence over all inputs would race the data against the closing edge, or sample a
    floating output); test_vectors checks every other cell over all input combinations."""
    used = {cell for b in BENCHES.values() for _, cell, _ in b.instances}
    seq = {s.name for s in LIB_SPECS + STAGED_SPECS if s.kind in ("latch", "tristate")}
    assert seq and seq <= used, sorted(seq - used)


# logic cells still staged (library cells are in test_vectors, on the extraction)
COMB = sorted(s.name for s in STAGED_SPECS if s.kind in ("logic", "mux"))


@pytest.mark.parametrize("corner", list(V.CORNERS))
@pytest.mark.parametrize("cell", COMB)
def test_combinational_vectors(m2, cell, corner, tmp_path):
    """Every input combination (the mux: every input selected, every other input both ways)."""
    d = m2["dirs"][cell]
    r = V.check_logic(CellRecord.read(d), m2["nets"][cell], m2["vlib"], corner, tmp_path)
    assert r.vectors > 0 and not r.mismatches, r.mismatches


def _swap_d_gate_in_layout(cell: str, work: Path) -> Path:
    """A library cell: D and GATE swapped in a copy of the layout's labels and extracted
    again; netgen LVS against the schematic must find no match.  The damaged extraction."""
    w = _copy_cell(cell, work / cell)
    mag = w / f"{cell}.mag"
    text = mag.read_text()
    swapped = re.sub(r"^(flabel \S+ (?:-?\d+ ){4}0 FreeSans 0 0 0 0 )(D|GATE)$",
                     lambda m: m.group(1) + {"D": "GATE", "GATE": "D"}[m.group(2)], text, flags=re.M)
    assert swapped.count("\n") == text.count("\n") and swapped != text
    mag.write_text(swapped)
    _magic_check(cell, w)
    lv = lvs.run(cell, w / f"{cell}_lvs.spice", w / f"{cell}_ref.spice", w / "lvs_damaged.txt")
    assert not lv.match, lv.detail
    # the devices still match; netgen names the cell and both pins
    report = lv.report.read_text()
    assert "failed pin matching" in lv.detail and f"Circuit 1: {cell} " in report, lv.detail
    assert len(re.findall(r"^(?:D|GATE)\s+\|(?:GATE|D) \*\*Mismatch\*\*", report, re.M)) == 2, report[-3000:]
    return w / f"{cell}_pex.spice"


def _swap_d_gate_in_schematic(cell: str, work: Path) -> Path:
    """A staged cell: D and GATE swapped in a copy of the schematic.  The damaged netlist."""
    spec = next(s for s in STAGED_SPECS if s.name == cell)
    sch = work / spec.sch.name
    text = spec.sch.read_text()
    swapped = re.sub(r"(\{name=l_\S+ lab=)(D|GATE)\}", lambda m: m.group(1) + {"D": "GATE", "GATE": "D"}[m.group(2)] + "}",
                     text)
    assert swapped != text
    sch.write_text(swapped)
    bad = work / "bad"
    ref = xschem.instantiate(xschem.lvs_netlist(sch, bad), dict(spec.params), cell)
    (bad / f"{cell}_sch.spice").write_text(ref)
    return bad / f"{cell}_sch.spice"


def test_damage_d_and_gate_swapped_is_caught(m2, tmp_path):
    """D and GATE swapped (in the layout's labels of a library cell, then LVS must fail too,
    or in the schematic of a staged one): the latch bench fails, naming the cell."""
    cell = "knit_dlatp_1"
    swap = _swap_d_gate_in_layout if cell in IN_LIBRARY else _swap_d_gate_in_schematic
    nets = {**m2["nets"], cell: swap(cell, tmp_path)}
    b = BENCHES[f"latch_{cell}"]
    r = V.check_bench(b, nets, m2["vlib"], TT, tmp_path / "run")
    report = f"{r.cell}: {r.mismatches}"
    assert r.mismatches and cell in report, report
    good = V.check_bench(b, m2["nets"], m2["vlib"], TT, tmp_path / "good")
    assert not good.mismatches


# ------------------------------------------------------------------ independent re-simulation
def _lib_cells(m2, corner=TT):
    return {k: v for p in m2["libs"][corner] for k, v in reader.cells(p.read_text()).items()}


def _deck_head(cell: str, netlist: Path, vdd: float) -> list[str]:
    return [f"* independent check {cell}", f".lib {kit.section_lib('tt')} tt", ".temp 25",
            f".include {netlist}", f"Vdd vdd 0 {vdd}"]


def _run(lines: list[str], work: Path, names: list[str]) -> dict[str, float]:
    work.mkdir(parents=True, exist_ok=True)
    (work / "check.spice").write_text("\n".join(lines + [".end"]) + "\n")
    p = ngspice.run(work / "check.spice", timeout=300)
    got = {}
    for k in names:
        m = re.search(rf"^\s*{k}\s*=\s*(\S+)", p.stdout, re.M)
        assert m, (k, p.stdout[-3000:] + p.stderr[-2000:])
        got[k] = float(m.group(1))
    return got


def _xline(cell: str, netlist: Path, nets: dict[str, str]) -> str:
    ports = V._subckt_ports(netlist)
    pw = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    return f"X1 {' '.join(nets.get(p, pw.get(p, 'nc_' + p)) for p in ports)} {cell}"


def _resim_data_arc(cell, info, netlist, tab, work, vdd=1.8):
    """cell_rise/cell_fall of the first data arc at INNER: PWL input, .meas 50 %."""
    arc = next(a for a in info.arcs if a.kind == "combinational")
    side = dict(zip([p for p in info.inputs if p != arc.src], arc.when[0]))
    si, li = INNER
    slew, load = tab["cell_rise"].index_1[si], tab["cell_rise"].index_2[li]
    ramp = slew / 0.6
    t0, hold = 0.3, 4.0
    t1 = t0 + ramp + hold
    stop = t1 + ramp + hold
    nets = {arc.src: "in", arc.dst: "out", **{p: f"s_{p}" for p in side}}
    L = _deck_head(cell, netlist, vdd)
    L += [f"Vs_{p} s_{p} 0 {v * vdd}" for p, v in side.items()]
    L += [f"Vin in 0 PWL(0 0 {t0}n 0 {t0 + ramp}n {vdd} {t1}n {vdd} {t1 + ramp}n 0)",
          f"Cl out 0 {load}p", _xline(cell, netlist, nets),
          f".tran 1p {stop}n 0 2p"]
    pos = arc.unate == "positive_unate"
    r_in, f_in = ("RISE", "FALL") if pos else ("FALL", "RISE")
    L += [f".meas tran cr TRIG v(in) VAL={vdd / 2} {r_in}=1 TARG v(out) VAL={vdd / 2} RISE=1",
          f".meas tran cf TRIG v(in) VAL={vdd / 2} {f_in}=1 TARG v(out) VAL={vdd / 2} FALL=1"]
    got = _run(L, work, ["cr", "cf"])
    return [(f"{arc.src}->{arc.dst} cell_rise", tab["cell_rise"].values[si][li], got["cr"] * 1e9),
            (f"{arc.src}->{arc.dst} cell_fall", tab["cell_fall"].values[si][li], got["cf"] * 1e9)]


def _resim_enable(cell, info, netlist, tab, arc, work, vdd=1.8):
    """three_state_enable at INNER: the bitline floats at the opposite value, then the enable."""
    e, o = arc["related_pin"], arc["out"]
    rec = info
    data = "A"
    act = 1 if arc["timing_sense"] == "positive_unate" else 0
    f_out = rec.function[o]
    d_for = {1: 0, 0: 1} if f_out.startswith("!") else {1: 1, 0: 0}   # output value -> data value
    si, li = INNER
    slew, load = tab["cell_rise"].index_1[si], tab["cell_rise"].index_2[li]
    ramp = slew / 0.6
    a, b = act * vdd, (1 - act) * vdd
    # enable: active, off at 0.5, on at 2.5 (Z(0) -> 1), off at 7.5, on at 9.5 (Z(1) -> 0)
    en = [0, a, 0.5, a, 0.5 + ramp, b, 2.5, b, 2.5 + ramp, a, 7.5, a, 7.5 + ramp, b, 9.5, b, 9.5 + ramp, a]
    dv = [0, d_for[0] * vdd, 1.5, d_for[0] * vdd, 1.55, d_for[1] * vdd, 8.5, d_for[1] * vdd, 8.55, d_for[0] * vdd]
    def pwl(pts):
        return " ".join(f"{pts[i]}n {pts[i + 1]}" for i in range(0, len(pts), 2))
    nets = {e: "en", data: "d", o: "out"}
    others = [p for p in rec.inputs if p not in (e, data)]
    L = _deck_head(cell, netlist, vdd)
    L += [f"Vo_{p} o_{p} 0 0" for p in others]
    nets.update({p: f"o_{p}" for p in others})
    L += [f"Ven en 0 PWL({pwl(en)})", f"Vd d 0 PWL({pwl(dv)})", f"Cl out 0 {load}p",
          _xline(cell, netlist, nets), ".tran 1p 14n 0 2p"]
    edge = "RISE" if act else "FALL"
    L += [f".meas tran cr TRIG v(en) VAL={vdd / 2} {edge}=1 TARG v(out) VAL={vdd / 2} RISE=1",
          f".meas tran cf TRIG v(en) VAL={vdd / 2} {edge}=2 TARG v(out) VAL={vdd / 2} FALL=1"]
    got = _run(L, work, ["cr", "cf"])
    return [(f"{e}->{o} enable cell_rise", tab["cell_rise"].values[si][li], got["cr"] * 1e9),
            (f"{e}->{o} enable cell_fall", tab["cell_fall"].values[si][li], got["cf"] * 1e9)]


def _resim_setup(cell, info, netlist, tab, work, vdd=1.8):
    """The setup rise_constraint at table point (1, 1) brackets the truth within 10 %: data
    rising 1.1 x setup before the closing edge is stored, 0.9 x setup before is not."""
    lat = info.latch
    ci = di = 1
    slew_c, slew_d = tab.index_1[ci], tab.index_2[di]
    su = tab.values[ci][di]
    rc, rd = slew_c / 0.6, slew_d / 0.6
    act = lat.clock_active
    a, b = act * vdd, (1 - act) * vdd
    tc = 3.0                      # clock 50 % at tc
    res = {}
    for tag, sep in (("pass", su + TOL * abs(su)), ("fail", su - TOL * abs(su))):
        td = tc - sep             # data 50 %
        nets = {lat.clock: "clk", lat.data_pins[0]: "d", info.outputs[0]: "q",
                **{p: f"s_{p}" for p in lat.side}}
        L = _deck_head(cell, netlist, vdd)
        L += [f"Vs_{p} s_{p} 0 {v * vdd}" for p, v in lat.side.items()]
        L += [f"Vc clk 0 PWL(0 {a} {tc - rc / 2}n {a} {tc + rc / 2}n {b})",
              f"Vd d 0 PWL(0 0 {td - rd / 2}n 0 {td + rd / 2}n {vdd})",
              "Cl q 0 0.0005p", _xline(cell, netlist, nets),
              f".tran 1p {tc + 3.5}n 0 2p", f".meas tran vq FIND v(q) AT={tc + 3}n"]
        res[tag] = _run(L, work / tag, ["vq"])["vq"]
    return su, res


def test_independent_resimulation_within_10pct(m2):
    lib = _lib_cells(m2)
    work = m2["work"] / "resim"
    todo = []
    for name, d in sorted(m2["dirs"].items()):
        info = CellRecord.read(d)
        pins = lib[name]["pins"]
        arcs = [dict(t, out=o) for o, p in pins.items() for t in p["timing"]]
        first = next(a for a in info.arcs if a.kind == "combinational")
        tab = next(t for t in arcs if t["related_pin"] == first.src and t["out"] == first.dst
                   and (t.get("timing_type") or "combinational") == "combinational")
        todo.append(("data", name, info, d, tab))
        for t in arcs:
            if t.get("timing_type") == "three_state_enable":
                todo.append(("enable", name, info, d, t))
                break
        if info.latch:
            su = next(t for t in pins[info.latch.data_pins[0]]["timing"]
                      if (t.get("timing_type") or "").startswith("setup_"))
            todo.append(("setup", name, info, d, su["rise_constraint"]))

    def one(job):
        kind, name, info, d, t = job
        net = m2["nets"][name]
        w = work / name / kind
        if kind == "data":
            return job, _resim_data_arc(name, info, net, t, w)
        if kind == "enable":
            return job, _resim_enable(name, info, net, t, t, w)
        return job, _resim_setup(name, info, net, t, w)

    bad, seen = [], []
    with ThreadPoolExecutor(cores()) as ex:
        for (kind, name, info, _, _), got in ex.map(one, todo):
            if kind == "setup":
                su, v = got
                new_ok = v["pass"] > 0.9 * 1.8
                old_kept = v["fail"] < 0.1 * 1.8
                seen.append(f"{name} setup rise {su:.4g} ns: +10 % stores 1 ({v['pass']:.3g} V), "
                            f"-10 % keeps 0 ({v['fail']:.3g} V)")
                if not (new_ok and old_kept):
                    bad.append(seen[-1])
                continue
            for what, lib_v, sim_v in got:
                err = abs(lib_v - sim_v) / abs(sim_v)
                seen.append(f"{name} {what}: lib {lib_v:.4g} sim {sim_v:.4g} ({err:+.1%})")
                if not err <= TOL:
                    bad.append(seen[-1])
    print("\n".join(seen))
    assert not bad, "\n".join(bad + ["--- all:"] + seen)


# ------------------------------------------------------------------ tables and power
def test_m2_tables_sane(m2):
    for corner, cells in m2["res"].items():
        for c in cells:
            assert all(l["nw"] > 0 for l in c["leakage"]), (corner, c["name"], c["leakage"])
            for t in c["timing"]:
                if "rise_transition" in t:
                    assert all(v > 0 for row in t["rise_transition"] + t["fall_transition"] for v in row), \
                        (corner, c["name"], t["from"], t["to"])
            for k in c.get("constraints", []):
                for key in ("rise_constraint", "fall_constraint"):
                    flat = [v for row in k[key] for v in row]
                    # a bracket end means the bisection never crossed over
                    assert all(-2.49 < v < 2.49 for v in flat), (corner, c["name"], k["type"], key, flat)


POWER_V = """module chain (clk, a, en, z, y);
  input clk, a, en, z;
  output y;
  wire n1, n2, n3;
  knit_wldrv_1 u1 (.A(a), .X(n1));
  knit_nand2_1 u2 (.A(n1), .B(en), .Y(n2));
  knit_nor2_1 u3 (.A(n2), .B(z), .Y(n3));
  knit_wldrv_4 u4 (.A(n3), .X(y));
endmodule
"""


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_power_matches_ngspice(m2, corner, tmp_path):
    """OpenSTA report_power on a toggling chain against ngspice's supply energy at the
    same corner: within 10 %."""
    c = get_corner(corner)
    period, load_pf, vdd = 4.0, 0.02, c.vdd
    (tmp_path / "chain.v").write_text(POWER_V)
    out = _sta(_read_libs(m2, corner) + f"""read_verilog chain.v
link_design chain
create_clock -name clk -period {period} [get_ports clk]
set_input_transition 0.05 [get_ports {{a en z}}]
set_load {load_pf} [get_ports y]
set_power_activity -input_ports a -activity 2 -duty 0.5
set_power_activity -input_ports en -activity 0 -duty 1
set_power_activity -input_ports z -activity 0 -duty 0
report_power -digits 6
""", tmp_path)
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", out, re.M)
    assert m, out
    sta_w = float(m.group(4))
    nets = {"u1": ("knit_wldrv_1", {"A": "a", "X": "n1"}), "u2": ("knit_nand2_1", {"A": "n1", "B": "en", "Y": "n2"}),
            "u3": ("knit_nor2_1", {"A": "n2", "B": "z", "Y": "n3"}), "u4": ("knit_wldrv_4", {"A": "n3", "X": "y"})}
    L = [f"* power chain at {corner}", f".lib {kit.section_lib(c.section)} {c.section}", f".temp {c.temp_c:g}",
         *(f".include {m2['nets'][cell]}" for cell in sorted({cell for cell, _ in nets.values()})),
         f"Vdd vdd 0 {vdd}", f"Ven en 0 {vdd}", "Vz z 0 0",
         f"Va a 0 PULSE(0 {vdd} 1n {0.05 / 0.6}n {0.05 / 0.6}n {period / 2 - 0.05 / 0.6}n {period}n)",
         f"Cy y 0 {load_pf}p"]
    for inst, (cell, conn) in nets.items():
        L.append(_xline(cell, m2["nets"][cell], conn).replace("X1 ", f"X{inst} ", 1))
    n = 8
    L += [f".tran 1p {1 + (n + 1) * period}n",
          f".meas tran q INTEG i(Vdd) FROM={1 + period}n TO={1 + (n + 1) * period}n"]
    q = _run(L, tmp_path / "spice", ["q"])["q"]
    spice_w = -q * vdd / (n * period * 1e-9)
    err = abs(sta_w - spice_w) / spice_w
    print(f"{corner}: report_power {sta_w:.4e} W, ngspice {spice_w:.4e} W ({err:+.1%})")
    assert err <= TOL, (sta_w, spice_w, out)


def test_case_only_net_names_are_refused():
    """ngspice joins net "x" and port "X": the parser refuses such a netlist, naming both."""
    from knit_regs.schematic.netlist import SchematicError
    text = """.subckt t A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:B VGND:B VPB:B VNB:B
XM1 X A x VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM2 x A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM3 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.55 nf=1 m=1
.ends
"""
    with pytest.raises(SchematicError, match="X/x"):
        parse(text, {}, Path("t.sch"))
