"""Damaged copies that must be caught (issue 5): every damage here is a deliberate test bug,
made in a copy, never in the product.

Each test damages a copy of a built view (in tmp_path, never build/ or lib/)
and asserts that the check meant for that damage fails and names the rule or
the mismatch:

1. li1 spacing cut to 0.16 um      -> Magic full DRC "(li.3)" and KLayout category li.3
2. the gate's only poly contact    -> Magic re-extraction + netgen LVS: no match
3. A and X swapped (schematic)     -> LVS no match; Verilog-vs-SPICE vectors mismatch
4. the buffer's inner net n1 cut   -> LVS no match
5. a LEF pin moved off its shape   -> knit_regs.checks.lef_layout names cell, pin, rect
6. a Liberty cell_rise halved      -> the independent re-simulation deviates > 10 %
"""
from __future__ import annotations

import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from knit_regs import paths
from knit_regs import build
from knit_regs.checks import drc_klayout, lef_layout, lvs
from knit_regs.checks import vectors as V
from knit_regs.layout import magic
from knit_regs.model import CellRecord, Layout, Port
from knit_regs.tech import layers as L
from knit_regs.tech.corners import TYPICAL
from knit_regs.tools import magic as magic_tool
from knit_regs.views import verilog

from test_liberty import INNER, TOL, _resim, lib_table   # tests/ is on sys.path (rootdir conftest)

LEF = paths.CELL_LEF
TT_LIB = paths.liberty(TYPICAL.name)
CELLS = sorted(s.name for s in build.specs())


# ------------------------------------------------------------------ helpers
def _copy_cell(cell: str, dst: Path) -> Path:
    """Copy a built cell's folder files (not its ctx/ sub-folder) into dst."""
    src = paths.cell_dir(cell)
    dst.mkdir(parents=True, exist_ok=True)
    for f in src.iterdir():
        if f.is_file():
            shutil.copy(f, dst / f.name)
    return dst


def _edit_mag(mag: Path, section: str, old: list[str], new: list[str]) -> None:
    """Replace the rect lines `old` (each must exist once under `<< section >>`) by `new`."""
    lines = mag.read_text().splitlines()
    start = lines.index(f"<< {section} >>")
    end = next(i for i in range(start + 1, len(lines)) if lines[i].startswith("<<"))
    body = lines[start + 1:end]
    for o in old:
        assert body.count(o) == 1, (section, o, body)
        body.remove(o)
    lines[start + 1:end] = body + new
    mag.write_text("\n".join(lines) + "\n")


def _magic_check(cell: str, work: Path) -> magic_tool.MagicResult:
    """Full Magic DRC, LVS extraction and GDS of the (damaged) .mag in work."""
    script = [f"load {cell} -silent"] + magic.check_script(
        cell, f"{cell}_lvs.spice", f"{cell}_pex.spice", f"{cell}.gds")
    for f in (f"{cell}_lvs.spice", f"{cell}.gds"):
        (work / f).unlink(missing_ok=True)       # the copies of the good views must not be read back
    res = magic_tool.run(script, work, "damaged", timeout=120)
    assert (work / f"{cell}_lvs.spice").is_file(), res.log[-2000:]
    return res


def _lvs(cell: str, work: Path, schematic: Path | None = None) -> lvs.LvsResult:
    return lvs.run(cell, work / f"{cell}_lvs.spice", schematic or work / f"{cell}_ref.spice",
                   work / "lvs_damaged.txt")


LONE_CELL = {"nwell.4", "LU.2", "LU.3"}   # a cell alone has no taps (build.CellResult.magic_drc_alone)


def _rules(why: list[tuple[int, str]]) -> set[str]:
    """Rule IDs named in Magic's DRC messages: the last "(...)" of each."""
    return {m.group(1) for _, msg in why for m in [re.search(r"\(([^()]+)\)\s*$", msg)] if m}


# ------------------------------------------------------------------ 1. spacing below li.3
def _li(cell: str, net: str) -> list:
    lay = Layout.from_json((paths.cell_dir(cell) / "layout.json").read_text())
    return [r for r in lay.rects if r.layer == L.LI and r.net == net]


def _li_cut(cell: str, net: str = "A") -> str:
    """A li1 rect that widens ``net`` until it is 0.16 um from another net's li1 (li.3 asks
    0.17 um), as a .mag line: towards the output stripe Y on its right where one faces it,
    else down towards the nearest li1 of another net below it (generator v2 may reach Y
    on met1 only, with no li1 of Y beside A)."""
    u = 5                                            # nm per .mag unit (magscale 1 2)
    right = [(y.x0 - a.x1, a, y) for a in _li(cell, net) for y in _li(cell, "Y")
             if a.x1 <= y.x0 and a.y0 < y.y1 and y.y0 < a.y1]
    if right:
        _, a, y = min(right, key=lambda t: t[0])
        return f"rect {a.x0 // u} {max(a.y0, y.y0) // u} {(y.x0 - 160) // u} {min(a.y1, y.y1) // u}"
    lay = Layout.from_json((paths.cell_dir(cell) / "layout.json").read_text())
    others = [r for r in lay.rects if r.layer == L.LI and r.net != net]
    _, a, o = min(((a.y0 - o.y1, a, o) for a in _li(cell, net) for o in others
                   if o.y1 <= a.y0 and a.x0 < o.x1 and o.x0 < a.x1), key=lambda t: t[0])
    return f"rect {a.x0 // u} {(o.y1 + 160) // u} {a.x1 // u} {a.y1 // u}"


def test_li_spacing_cut_caught_by_magic_and_klayout(library, tmp_path):
    """Widen knit_inv_1's li1 of the input A towards another net's li1 until the two
    are 0.16 um apart (li.3 asks 0.17 um), from the cell's layout.json."""
    cell = "knit_inv_1"
    w = _copy_cell(cell, tmp_path / cell)
    _edit_mag(w / f"{cell}.mag", "locali", [], [_li_cut(cell)])
    res = _magic_check(cell, w)
    assert res.drc_count > 0, res.log[-2000:]
    li3 = [msg for _, msg in res.drc_why if "(li.3)" in msg]
    assert li3, f"Magic DRC did not name li.3: {res.drc_why}"
    assert _rules(res.drc_why) - LONE_CELL == {"li.3"}, res.drc_why

    kd = drc_klayout.run(w / f"{cell}.gds", cell, tmp_path / "klayout.lyrdb", threads=1)
    assert kd.total > 0 and kd.by_rule.get("li.3", 0) > 0, kd.by_rule
    print("Magic:", li3, "| KLayout:", kd.by_rule)


def test_undamaged_copy_is_clean(library, tmp_path):
    """Control for 1, 2 and 4: the same Magic script on an undamaged copy shows only the
    lone-cell rules (no taps), the KLayout deck nothing, and LVS matches."""
    cell = "knit_inv_1"
    w = _copy_cell(cell, tmp_path / cell)
    res = _magic_check(cell, w)
    assert _rules(res.drc_why) <= LONE_CELL, res.drc_why
    kd = drc_klayout.run(w / f"{cell}.gds", cell, tmp_path / "klayout.lyrdb", threads=1)
    assert "li.3" not in kd.by_rule, kd.by_rule
    r = _lvs(cell, w)
    assert r.match, r.detail


# ------------------------------------------------------------------ 2. only contact of a node
def test_gate_contact_removed_caught_by_lvs(library, tmp_path):
    """Draw poly in place of knit_inv_1's gate contacts (polycont): the gate is cut
    from the input pin A."""
    cell = "knit_inv_1"
    w = _copy_cell(cell, tmp_path / cell)
    mag = w / f"{cell}.mag"
    contacts = mag.read_text().split("<< polycont >>\n")[1].split("<<")[0].splitlines()
    assert contacts
    _edit_mag(mag, "polycont", contacts, [])
    _edit_mag(mag, "poly", [], contacts)
    _magic_check(cell, w)
    r = _lvs(cell, w)
    assert not r.match, r.detail
    assert "Final result" in r.detail and "uniquely" not in r.detail, r.detail
    report = r.report.read_text()
    # netgen: the gate is now a net of its own without a pin, and A is left with nothing
    assert "disconnected node: A" in report and "(no matching pin)" in report, report[-3000:]
    print("LVS:", r.detail)


# ------------------------------------------------------------------ 3. inputs swapped
def _swap_nets(spice: str, a: str, b: str) -> str:
    """Swap nets a and b on the device lines (the .subckt port list is kept)."""
    out = []
    for ln in spice.splitlines():
        t = ln.split()
        if t and t[0][0] in "XxMm":
            t = [{a: b, b: a}.get(v, v) for v in t]
            ln = " ".join(t)
        out.append(ln)
    return "\n".join(out) + "\n"


def test_swapped_pins_caught_by_lvs_and_vectors(library, tmp_path):
    cell = "knit_buf_1"
    d = paths.cell_dir(cell)
    ref = (d / f"{cell}_ref.spice").read_text()
    bad = _swap_nets(ref, "A", "X")
    assert bad != ref and "XMP1 n1 X VPWR" in bad and "XMP2 A n1 VPWR" in bad, bad
    sch = tmp_path / f"{cell}_ref.spice"
    sch.write_text(bad)
    r = lvs.run(cell, d / f"{cell}_lvs.spice", sch, tmp_path / "lvs_swapped.txt")
    assert not r.match, r.detail
    report = r.report.read_text()
    assert "uniquely" not in r.detail, r.detail
    assert re.search(r"^A\s+\|X \*\*Mismatch\*\*", report, re.M), report[-3000:]

    # the Verilog model that says what the damaged schematic says: X in, A = X out
    info = CellRecord.read(d)
    swapped = dataclasses.replace(info, inputs=["X"], outputs=["A"], function={"A": "X"},
                                  ports=[Port(p.name, {"A": "output", "X": "input"}.get(p.name, p.direction))
                                         for p in info.ports])
    vlib = tmp_path / "swapped.v"
    vlib.write_text(verilog.library([verilog.module(swapped, {})]))
    vr = V.check_logic(swapped, d / f"{cell}_pex.spice", vlib, TYPICAL, tmp_path / "vectors")
    assert vr.vectors > 0
    assert vr.mismatches, "the vectors did not catch a model with A and X swapped"
    print("LVS:", r.detail, "| vectors:", len(vr.mismatches), "mismatches, e.g.", vr.mismatches[:2])


# ------------------------------------------------------------------ 4. inner node cut
def test_inner_net_cut_caught_by_lvs(library, tmp_path):
    """Remove knit_buf_1's n1 trunk on met1 (first stage's output stripe, via viali,
    to the second stage's gate pad): the vias remain, n1 splits in two."""
    cell = "knit_buf_1"
    w = _copy_cell(cell, tmp_path / cell)
    mag = w / f"{cell}.mag"
    text = mag.read_text()
    m1 = text.split("<< metal1 >>\n")[1].split("<<")[0].splitlines()
    lay = Layout.from_json((paths.cell_dir(cell) / "layout.json").read_text())
    mine = [r for r in lay.rects if r.layer == L.M1 and r.net == "n1"]
    others = [r for r in lay.rects if r.layer == L.M1 and r.net != "n1"]

    def hits(ln, rects):                         # .mag units are 5 nm (magscale 1 2)
        x0, y0, x1, y1 = (5 * int(v) for v in ln.split()[1:5])
        return any(x0 < r.x1 and r.x0 < x1 and y0 < r.y1 and r.y0 < y1 for r in rects)
    trunk = [ln for ln in m1 if hits(ln, mine) and not hits(ln, others)]
    assert trunk and len(trunk) < len(m1), m1
    _edit_mag(mag, "metal1", trunk, [])
    _magic_check(cell, w)
    r = _lvs(cell, w)
    assert not r.match, r.detail
    report = r.report.read_text()
    # the netlists differ (netgen may go on to pin matching, whose failure is then its last
    # line), and n1 of the schematic has no counterpart: the layout has its two halves
    assert "Netlists do not match" in report, report[-3000:]
    assert re.search(r"Net: n1\s*$", report, re.M) and "(no matching net)" in report, report[-3000:]
    print("LVS:", r.detail)


# ------------------------------------------------------------------ 5. LEF vs layout
@pytest.mark.parametrize("cell", CELLS)
def test_lef_matches_layout(library, cell):
    problems = lef_layout.compare(LEF.read_text(), paths.cell_dir(cell) / f"{cell}.mag")
    assert not problems, "\n".join(problems)


def test_lef_pin_moved_off_its_shape(library, tmp_path):
    cell = "knit_inv_1"
    text = LEF.read_text()
    body = lef_layout.macro_text(text, cell)
    pin = re.search(r"PIN A\b.*?END A\b", body, re.S).group(0)
    rect = re.search(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", pin)
    x0, y0, x1, y1 = (float(v) for v in rect.groups())
    moved_rect = f"RECT {x0 + 1:.3f} {y0:.3f} {x1 + 1:.3f} {y1:.3f} ;"
    moved_pin = pin.replace(rect.group(0), moved_rect)
    damaged = text.replace(body, body.replace(pin, moved_pin))
    assert damaged != text
    (tmp_path / "knit_regs.lef").write_text(damaged)
    problems = lef_layout.compare((tmp_path / "knit_regs.lef").read_text(), paths.cell_dir(cell) / f"{cell}.mag")
    shown = moved_rect[5:-2]
    hits = [p for p in problems if p.startswith(f"{cell}:") and "pin A " in p and shown in p]
    assert hits, problems
    print("\n".join(problems))


# ------------------------------------------------------------------ 6. Liberty delay halved
def _halve_table(lib_text: str, cell: str, kind: str) -> str:
    """Halve every value of `kind` tables in `cell`'s block."""
    m = re.search(r'cell\s*\(\s*"?%s"?\s*\)\s*\{' % cell, lib_text)
    depth, i = 0, m.end() - 1
    for j in range(i, len(lib_text)):
        depth += {"{": 1, "}": -1}.get(lib_text[j], 0)
        if depth == 0:
            break
    block = lib_text[i:j]

    def halve(tm):
        vals = re.sub(r"[-+0-9.eE]+", lambda n: f"{float(n.group(0)) / 2:.4g}", tm.group(2))
        return tm.group(1) + vals

    new = re.sub(r"(%s\s*\(\s*\"?\w+\"?\s*\)\s*\{.*?values\s*)(\(.*?\)\s*;)" % kind, halve, block, flags=re.S)
    assert new != block
    return lib_text[:i] + new + lib_text[j:]


def test_liberty_delay_halved_caught_by_resimulation(library, tmp_path):
    cell = "knit_inv_1"
    d = paths.cell_dir(cell)
    info = CellRecord.read(d).to_dict()
    arc = info["arcs"][0]
    lib = tmp_path / TT_LIB.name
    lib.write_text(_halve_table(TT_LIB.read_text(), cell, "cell_rise"))
    text = lib.read_text()
    i1, i2, rise = lib_table(text, cell, arc["to"], arc["from"], "cell_rise")
    _, _, fall = lib_table(text, cell, arc["to"], arc["from"], "cell_fall")
    _, _, good_rise = lib_table(TT_LIB.read_text(), cell, arc["to"], arc["from"], "cell_rise")
    si, li = INNER
    assert rise[si][li] == pytest.approx(good_rise[si][li] / 2, rel=1e-3)
    vdd = float(re.search(r"nom_voltage\s*:\s*([\d.]+)", text).group(1))
    got = _resim(d, arc, info["inputs"], i1[si], i2[li], vdd, tmp_path / "resim")
    report = []
    for kind, lib_v, sim_v in (("cell_rise", rise[si][li], got["cr"]), ("cell_fall", fall[si][li], got["cf"])):
        err = abs(lib_v - sim_v) / abs(sim_v)
        if not err <= TOL:
            report.append(f"{cell} {kind}: lib {lib_v:.4g} sim {sim_v:.4g} ({err:+.1%})")
    print("\n".join(report))
    assert any("cell_rise" in r for r in report), (report, got)
    assert not any("cell_fall" in r for r in report), report    # only the damaged table deviates
