"""Liberty per corner (knit_regs.characterize): OpenSTA reads it, an independent
re-simulation agrees with its tables, leakage is sane, regeneration is byte-identical.

The session fixture `characterized` (conftest.py) characterizes every built cell at
every corner in a temp folder, so build/ is never written.

No skips: a missing ngspice, sta or kit raises, so the tests fail.
"""
from __future__ import annotations

import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from knit_regs import paths, unmet
from knit_regs.tools import cores, which
from knit_regs.characterize import cli as char_cli
from knit_regs.characterize import deck, measure
from knit_regs.liberty import reader, writer
from knit_regs.model import CellRecord
from knit_regs.tech import kit
from knit_regs.tech.corners import CORNERS, TYPICAL
from knit_regs.tools import ngspice

TT = TYPICAL.name
INNER = (2, 2)            # (slew index, load index) of the re-simulation point
TOL = 0.10                # relative


# ------------------------------------------------------------------ (a) OpenSTA
def _sta(script: str, cwd: Path) -> str:
    (cwd / "s.tcl").write_text(script)
    p = subprocess.run([which("sta"), "-no_init", "-exit", "s.tcl"], cwd=cwd,
                       capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out          # a segfault (unknown pin in a function) lands here
    bad = [l for l in out.splitlines() if re.match(r"\s*(Error|Warning)\b", l)]
    assert not bad, out
    return out


NETLIST = """module chain (a, clk, y);
  input a, clk;
  output y;
  wire n1, n2;
  knit_inv_1 u1 (.A(a), .Y(n1));
  knit_buf_2 u2 (.A(n1), .X(n2));
  knit_inv_1 u3 (.A(n2), .Y(y));
endmodule
"""


@pytest.mark.parametrize("corner", [c.name for c in CORNERS])
def test_opensta_reads_and_times(characterized, corner, tmp_path):
    lib = characterized["libs"][corner]
    (tmp_path / "chain.v").write_text(NETLIST)
    out = _sta(f"""read_liberty {lib}
read_verilog chain.v
link_design chain
create_clock -name clk -period 2 [get_ports clk]
set_input_delay 0.1 -clock clk [get_ports a]
set_output_delay 0.1 -clock clk [get_ports y]
set_input_transition 0.05 [get_ports a]
set_load 0.005 [get_ports y]
report_checks -digits 4
""", tmp_path)
    m = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", out, re.M)
    assert m, out
    assert math.isfinite(float(m.group(1))) and abs(float(m.group(1))) < 2, out
    for u in ("u1/Y (knit_inv_1)", "u2/X (knit_buf_2)", "u3/Y (knit_inv_1)"):
        assert u in out, out


@pytest.mark.parametrize("corner", [c.name for c in CORNERS])
def test_opensta_reads_committed_lib(corner, tmp_path):
    lib = paths.liberty(corner)
    assert lib.is_file(), f"{lib} missing: run knit-regs characterize"
    _sta(f"read_liberty {lib}\n", tmp_path)


# ------------------------------------------------------------------ Liberty text reading (own parser)
def _block(text: str, start: int) -> str:
    depth = 0
    for i in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return text[start + 1:i]
    raise ValueError("unbalanced braces")


def _group(text: str, head: str) -> list[str]:
    return [_block(text, m.end() - 1) for m in re.finditer(head + r"\s*\{", text)]


def lib_table(lib_text: str, cell: str, pin: str, related: str, kind: str):
    """(index_1, index_2, values) of one table."""
    body = _group(lib_text, r'cell\s*\(\s*"?%s"?\s*\)' % cell)[0]
    pbody = _group(body, r'pin\s*\(\s*"?%s"?\s*\)' % pin)[0]
    for tb in _group(pbody, r"timing\s*\(\s*\)"):
        if re.search(r'related_pin\s*:\s*"?%s"?\s*;' % related, tb):
            t = _group(tb, r"%s\s*\(\s*\"?\w+\"?\s*\)" % kind)[0]
            nums = lambda s: [float(x) for x in s.split(",")]
            i1 = nums(re.search(r'index_1\s*\(\s*"([^"]*)"', t).group(1))
            i2 = nums(re.search(r'index_2\s*\(\s*"([^"]*)"', t).group(1))
            rows = re.search(r"values\s*\((.*?)\)\s*;", t, re.S).group(1)
            vals = [nums(r) for r in re.findall(r'"([^"]*)"', rows)]
            return i1, i2, vals
    raise KeyError((cell, pin, related, kind))


# ------------------------------------------------------------------ (b) independent re-simulation
def _resim(cell_dir: Path, arc: dict, inputs: list[str], slew: float, load: float, vdd: float,
           work: Path) -> dict[str, float]:
    """cell_rise / cell_fall (ns) from a deck of this test's own: PWL input, 1 ps steps, .meas."""
    name = cell_dir.name
    pex = cell_dir / f"{name}_pex.spice"
    ports = next(l.split()[2:] for l in pex.read_text().splitlines() if l.lower().startswith(".subckt"))
    ramp = slew / 0.6                    # Liberty slew is 20-80 %
    t0, hold = 0.2, 4.0
    t1 = t0 + ramp + hold
    stop = t1 + ramp + hold
    side = dict(zip([p for p in inputs if p != arc["from"]], arc["when"][0] if arc["when"] else []))
    nets = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", arc["from"]: "in", arc["to"]: "out"}
    lines = [f"* independent re-simulation {name} {arc['from']}->{arc['to']}",
             f".lib {kit.section_lib('tt')} tt", ".temp 25",
             f".include {pex.resolve()}",
             f"Vdd vdd 0 {vdd}",
             f"Vin in 0 PWL(0 0 {t0}n 0 {t0 + ramp}n {vdd} {t1}n {vdd} {t1 + ramp}n 0)",
             f"Cload out 0 {load}p"]
    for p, v in side.items():
        nets[p] = f"s_{p}"
        lines.append(f"Vs_{p} s_{p} 0 {v * vdd}")
    lines.append(f"X1 {' '.join(nets.get(p, 'nc_' + p) for p in ports)} {name}")
    pos = arc["unate"] == "positive_unate"
    h = vdd / 2
    r_in, f_in = ("RISE", "FALL") if pos else ("FALL", "RISE")
    lines += [f".tran 1p {stop}n 0 1p",
              f".meas tran cr TRIG v(in) VAL={h} {r_in}=1 TARG v(out) VAL={h} RISE=1",
              f".meas tran cf TRIG v(in) VAL={h} {f_in}=1 TARG v(out) VAL={h} FALL=1",
              ".end"]
    work.mkdir(parents=True, exist_ok=True)
    (work / "check.spice").write_text("\n".join(lines) + "\n")
    p = ngspice.run(work / "check.spice", timeout=300)
    got = {}
    for k in ("cr", "cf"):
        m = re.search(rf"^\s*{k}\s*=\s*(\S+)", p.stdout, re.M)
        assert m, p.stdout[-3000:] + p.stderr[-2000:]
        got[k] = float(m.group(1)) * 1e9
    return got


def test_independent_resimulation_within_10pct(characterized):
    cells = characterized["cells"]
    lib_text = characterized["libs"][TT].read_text()
    vdd = next(c.vdd for c in CORNERS if c.name == TT)
    todo = []
    for d in sorted(cells.iterdir()):
        info = CellRecord.read(d).to_dict()
        if not info["arcs"]:
            continue
        arc = info["arcs"][0]
        i1, i2, rise = lib_table(lib_text, info["name"], arc["to"], arc["from"], "cell_rise")
        _, _, fall = lib_table(lib_text, info["name"], arc["to"], arc["from"], "cell_fall")
        si, li = INNER
        todo.append((d, arc, info["inputs"], i1[si], i2[li], rise[si][li], fall[si][li]))
    assert todo, "no logic cell with an arc"

    def one(t):
        d, arc, inputs, slew, load, r, f = t
        return t, _resim(d, arc, inputs, slew, load, vdd, characterized["work"] / "resim" / d.name)

    bad, seen = [], []
    with ThreadPoolExecutor(cores()) as ex:
        for (d, arc, _, slew, load, r, f), got in ex.map(one, todo):
            for kind, lib_v, sim_v in (("cell_rise", r, got["cr"]), ("cell_fall", f, got["cf"])):
                err = abs(lib_v - sim_v) / abs(sim_v)
                seen.append(f"{d.name} {kind} slew={slew} load={load}: lib {lib_v:.4g} sim {sim_v:.4g} "
                            f"({err:+.1%})")
                if not err <= TOL:
                    bad.append(seen[-1])
    print("\n".join(seen))
    assert not bad, "\n".join(bad + ["--- all:"] + seen)


# ------------------------------------------------------------------ (c) leakage
def test_leakage_positive_and_finite(characterized):
    """Every cell with a transistor channel between two nets leaks a positive, finite amount in
    every state; cells with no devices (tap, fill: capacitors only in the extraction) and
    MOS capacitors (every transistor's source and drain on one net, the supply reaching only
    gates: decaps; the models have no gate current) leak nothing above 1e-6 nW.  A cell whose
    only device is a diode (the antenna cell) leaks through its pin when the pin is high
    (reverse bias) and exactly 0 when it is low (no bias across any junction)."""
    for corner, cells in characterized["res"].items():
        for c in cells:
            pex = characterized["cells"] / c["name"] / f"{c['name']}_pex.spice"
            devs = deck.read_pex(pex)[2]
            fets = [d for d in devs if "fet_" in d["model"]]
            has_channel = any(d["d"] != d["s"] for d in fets)
            diode_only = bool(devs) and all("diode_" in d["model"] for d in devs)
            assert c["leakage"], (corner, c["name"])
            for l in c["leakage"]:
                assert math.isfinite(l["nw"]), (corner, c["name"], l)
                if diode_only:
                    assert (l["nw"] > 0) if any(l["state"]) else (l["nw"] == 0), (corner, c["name"], l)
                elif has_channel:
                    assert l["nw"] > 0, (corner, c["name"], l)
                elif fets:               # MOS capacitors
                    assert 0 <= l["nw"] < 1e-6, (corner, c["name"], l)
                else:
                    assert 0 <= l["nw"] < 1e-9, (corner, c["name"], l)
        text = characterized["libs"][corner].read_text()
        vals = [float(v) for v in re.findall(r"(?:cell_leakage_power|value)\s*:\s*([-\d.eE+]+)\s*;", text)]
        assert vals and all(math.isfinite(v) and v >= 0 for v in vals)


def test_logic_cells_have_finite_tables(characterized):
    """Transitions are positive; delays finite (a delay may be slightly negative at the slowest
    input and the smallest load: the output crosses 50 % before a slow input does, because the
    switching threshold is off VDD/2), and never below -1/10 of the input slew but for the
    entries docs/unmet.md lists (row early-delays; they are the same in the committed lib/).  A
    three_state_disable arc has delays only (the output goes to Z: no transition, no power
    table, as in the kit's ebufn)."""
    for corner, cells in characterized["res"].items():
        for c in cells:
            for t in c["timing"]:
                dis = t.get("timing_type") == "three_state_disable"
                assert dis or all(k in t for k in ("rise_transition", "fall_transition", "rise_power", "fall_power")), \
                    (corner, c["name"], t["from"], t["to"])
                for k in () if dis else ("rise_transition", "fall_transition"):
                    flat = [v for row in t[k] for v in row]
                    assert all(math.isfinite(v) and v > 0 for v in flat), (corner, c["name"], k, t[k])
                for k in ("cell_rise", "cell_fall"):
                    assert all(math.isfinite(v) for row in t[k] for v in row), (corner, c["name"], k, t[k])
                for k in () if dis else ("rise_power", "fall_power"):
                    assert all(math.isfinite(v) for row in t[k] for v in row), (corner, c["name"], k)
    early = [(corner, *e[:4]) for corner, lib in characterized["libs"].items()
             for e in reader.early_delays(Path(lib).read_text())]
    assert sorted(early) == sorted(unmet.early_delays()), \
        f"delays below -1/10 of their slew: {early}; docs/unmet.md (early-delays) lists {unmet.early_delays()}"


_EARLY_LIB = """library (early) {
  cell (c) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_fall (t) {
          index_1 ("0.01, 1.5");
          index_2 ("0.001, 0.01");
          values ("0.01, 0.02", "%s, 0.1");
        }
      }
    }
  }
}
"""


@pytest.mark.parametrize("delay, early", [(-0.1505, True), (-0.1495, False), (0.01, False)])
def test_a_delay_just_past_a_tenth_of_its_slew_is_early(delay, early):
    """-1/10 of the 1.5 ns slew is -0.15 ns: 0.5 ps beyond it is caught, 0.5 ps inside is not."""
    found = reader.early_delays(_EARLY_LIB % delay)
    assert found == ([("c", "A", "Y", "cell_fall", delay, 1.5)] if early else [])


def test_regeneration_is_byte_identical(characterized, tmp_path):
    """Characterizing a cell again gives the same Liberty text."""
    src = characterized["cells"] / "knit_inv_1"
    d = tmp_path / "knit_inv_1"
    d.mkdir()
    for f in ("cell.json", "knit_inv_1_pex.spice"):
        shutil.copy(src / f, d / f)
    again = writer.write_library([measure.characterize(d, TT)], TT)
    first = [c for c in characterized["res"][TT] if c["name"] == "knit_inv_1"]
    assert again == writer.write_library(first, TT)


@pytest.mark.parametrize("corner", [c.name for c in CORNERS])
def test_committed_liberty_equals_regenerated(characterized, corner):
    """lib/ holds exactly what the characterizer writes from today's layouts
    (numbers rounded to 4 significant digits, so reruns are byte-identical)."""
    committed = (paths.liberty(corner)).read_text()
    assert characterized["libs"][corner].read_text() == committed


@pytest.mark.parametrize("row", ["-0.2, -0.16", "-0.16, -0.2"], ids=["worst-first", "worst-last"])
def test_an_early_table_reports_its_most_negative_delay(row):
    """Two early delays in one table, in either order: the entry names the more negative."""
    text = _EARLY_LIB.replace('"%s, 0.1"', f'"{row}"')
    assert reader.early_delays(text) == [("c", "A", "Y", "cell_fall", -0.2, 1.5)]
