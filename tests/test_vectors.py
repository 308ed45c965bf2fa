"""Verilog model against ngspice on the extraction with parasitics, at tt and ss.

Logic cells (and the mux): every sampled output agrees; latch and tri-state cells are
checked by the benches of test_m2.  Cells without logic (stated tests):
a decap shows at least 1 fF between the rails, and no cell leaks more than
1 nA from VPWR at DC."""
from __future__ import annotations

import dataclasses
from concurrent.futures import ThreadPoolExecutor

import pytest

from knit_regs import paths
from knit_regs.tools import cores
from knit_regs import build
from knit_regs.model import CellRecord
from knit_regs.tech.corners import TYPICAL
from knit_regs.checks import vectors as V
from knit_regs.views import cli as views

# latch and tri-state cells: the benches of test_m2 (their state and Z need a sequence of
# their own; test_m2 checks that every one of them is in a bench)
CELLS = sorted(s.name for s in build.specs() if s.kind not in ("latch", "tristate"))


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
    if r.values:
        assert abs(r.values["leak_nA"]) < 1.0, r.values     # numerical noise may be of either sign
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
