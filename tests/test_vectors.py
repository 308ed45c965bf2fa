"""Verilog model against ngspice on the extraction with parasitics, at tt and ss.

Logic cells (and the mux): every sampled output agrees; latch and tri-state cells are
checked by the benches of test_m2.  Cells without logic (stated tests): a decap shows at
least 1 fF between the rails; the antenna diode leaks less than 1 nA reversed and conducts
at least 1 pA forward 0.3 V below VGND (checks/vectors.py states why).  No library cell
leaks more than 1 nA from VPWR and VPB at DC in any of its input states (a latch with
either stored value), at every corner."""
from __future__ import annotations

import dataclasses
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from knit_regs import paths
from knit_regs.tools import cores
from knit_regs import build
from knit_regs.model import CellRecord
from knit_regs.tech.corners import CORNERS, TYPICAL
from knit_regs.checks import vectors as V
from knit_regs.views import cli as views

# latch and tri-state cells: the benches of test_m2 (their state and Z need a sequence of
# their own; test_m2 checks that every one of them is in a bench)
CELLS = sorted(s.name for s in build.specs() if s.kind not in ("latch", "tristate"))
LIBRARY = sorted(s.name for s in build.specs())


@pytest.fixture(scope="module")
def results(library, tmp_path_factory):
    work = tmp_path_factory.mktemp("vectors")
    dirs = paths.built_cells()
    lib = paths.liberty(TYPICAL.name)
    vlib = work / "knit_regs.v"
    vlib.write_text(views.verilog_library(dirs, lib.read_text() if lib.is_file() else ""))

    def one(args):
        cell, corner = args
        d = paths.cell_dir(cell)
        info = CellRecord.read(d)
        pex = d / f"{cell}_pex.spice"
        if info.kind == "diode":
            return V.check_diode(info, pex, corner, work / cell / corner)
        if info.inputs or info.outputs:
            return V.check_logic(info, pex, vlib, corner, work / cell / corner)
        return V.check_supply_only(info, pex, corner, work / cell / corner)

    jobs = [(c, k) for c in CELLS for k in V.CORNERS]
    with ThreadPoolExecutor(cores()) as ex:
        return {(r.cell, r.corner): r for r in ex.map(one, jobs)}


@pytest.mark.parametrize("corner", list(V.CORNERS))
@pytest.mark.parametrize("cell", CELLS)
def test_cell_vectors(results, cell, corner):
    r = results[(cell, corner)]
    assert r.vectors > 0
    assert not r.mismatches, r.mismatches
    if cell.startswith("knit_diode"):
        assert set(r.values) == {"reverse_vdd_A", "reverse_0_A", "forward_A"}, r.values
        assert abs(r.values["reverse_vdd_A"]) < V.DIODE_LEAK_MAX_A, r.values
        assert abs(r.values["reverse_0_A"]) < V.DIODE_LEAK_MAX_A, r.values
        assert r.values["forward_A"] > V.DIODE_FORWARD_MIN_A, r.values
    elif r.values:
        assert abs(r.values["leak_nA"]) < V.LEAK_MAX_NA, r.values   # numerical noise may be of either sign
        if cell.startswith("knit_decap"):
            assert r.values["cap_fF"] > 1.0, r.values


def test_vectors_catch_a_wrong_model(library, tmp_path):
    """The comparison can fail: a model that says buf where the layout is an inverter."""
    d = paths.cell_dir("knit_inv_1")
    wrong = dataclasses.replace(CellRecord.read(d), function={"Y": "A"})
    from knit_regs.views import verilog
    vlib = tmp_path / "wrong.v"
    vlib.write_text(verilog.library([verilog.module(wrong, {})]))
    r = V.check_logic(wrong, d / "knit_inv_1_pex.spice", vlib, TYPICAL, tmp_path / "w")
    assert r.mismatches


def _damaged(src, dst, edit):
    """A copy of an extraction with one edit of its text; the edit must change it."""
    text = src.read_text()
    new = edit(text)
    assert new != text
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(new)
    return dst


def test_diode_check_catches_a_missing_junction(library, tmp_path):
    """The antenna diode's extraction without its junction: nothing conducts forward."""
    d = paths.cell_dir("knit_diode_2")
    bad = _damaged(d / "knit_diode_2_pex.spice", tmp_path / "nodiode" / "knit_diode_2_pex.spice",
                   lambda s: re.sub(r"^X\S+ .*diode_pw2nd_05v5.*\n", "", s, flags=re.M))
    r = V.check_diode(CellRecord.read(d), bad, TYPICAL, tmp_path / "run")
    assert [m[0] for m in r.mismatches] == ["forward_A"], r.mismatches
    assert r.values["forward_A"] < V.DIODE_FORWARD_MIN_A, r.values


def test_diode_check_catches_a_leaky_junction(library, tmp_path):
    """The diode simulated at the size Magic's units would give it unconverted (area in pm^2
    read as um^2: 1e12 times too large): its reverse current crosses the bound."""
    d = paths.cell_dir("knit_diode_2")

    def raw(s):
        k = {"area": 1e12, "perim": 1e6}
        return re.sub(r"\b(area|perim)=(\S+)", lambda m: f"{m[1]}={float(m[2]) * k[m[1]]:g}", s)
    bad = _damaged(d / "knit_diode_2_pex.spice", tmp_path / "big" / "knit_diode_2_pex.spice", raw)
    r = V.check_diode(CellRecord.read(d), bad, TYPICAL, tmp_path / "run")
    assert {m[0] for m in r.mismatches} == {"reverse_vdd_A"}, r.mismatches
    assert r.values["reverse_vdd_A"] > V.DIODE_LEAK_MAX_A, r.values


@pytest.fixture(scope="module")
def leakage(library, tmp_path_factory):
    work = tmp_path_factory.mktemp("leakage")

    def one(args):
        cell, corner = args
        d = paths.cell_dir(cell)
        return V.check_leakage(CellRecord.read(d), d / f"{cell}_pex.spice", corner, work / cell / corner)

    jobs = [(c, k.name) for c in LIBRARY for k in CORNERS]
    with ThreadPoolExecutor(cores()) as ex:
        return {(r.cell, r.corner): r for r in ex.map(one, jobs)}


@pytest.mark.parametrize("corner", [c.name for c in CORNERS])
@pytest.mark.parametrize("cell", LIBRARY)
def test_cell_leakage(leakage, cell, corner):
    """DC current from VPWR and VPB at every input state, below LEAK_MAX_NA."""
    r = leakage[(cell, corner)]
    info = CellRecord.read(paths.cell_dir(cell))
    assert r.vectors == len(V.leakage_states(info)) >= 2 ** len(info.inputs), r.values
    assert not r.mismatches, r.mismatches
    assert r.values["leak_nA"] < V.LEAK_MAX_NA, r.values


def test_leakage_check_catches_a_leaky_cell(library, tmp_path):
    """knit_inv_1 with a 1 GOhm path from VPWR to VGND added (1.8 nA at tt): the bound is crossed."""
    d = paths.cell_dir("knit_inv_1")
    bad = _damaged(d / "knit_inv_1_pex.spice", tmp_path / "leaky" / "knit_inv_1_pex.spice",
                   lambda s: s.replace("\n.ends", "\nRleak VPWR VGND 1e9\n.ends", 1))
    r = V.check_leakage(CellRecord.read(d), bad, TYPICAL, tmp_path / "run")
    assert {m[0] for m in r.mismatches} == {"0", "1"}, r.mismatches
    assert r.values["leak_nA"] > V.LEAK_MAX_NA, r.values
