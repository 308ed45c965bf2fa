"""The register-file generator (knit_regs/blocks/regfile.py): its netlist, built from
sky130_fd_sc_hd cells and simulated with the kit's models, reads back what was
written through both ports; a damaged netlist is caught by the same check."""
from __future__ import annotations

import pytest

from knit_regs.blocks import regfile, rf
from knit_regs.tech.corners import SLOW, TYPICAL

TT, SS = TYPICAL.name, SLOW.name


def _sim(nl: regfile.Netlist, tmp_path) -> list[str]:
    src = tmp_path / "rf.v"
    src.write_text(nl.verilog())
    return rf.simulate("hd", src, tmp_path / "sim")


@pytest.fixture(scope="module")
def knit_views(library, tmp_path_factory):
    """Verilog models and Liberty (tt, ss) of the cells of regfile.KNIT: library cells from the
    build and lib/; cells still staged in cells_m2/ (not drawn to the library's checks yet) from
    their pre-layout netlists, characterized here (a Liberty library of its own name)."""
    from knit_regs import paths
    from knit_regs.characterize import cli as char_cli
    from knit_regs.tech.corners import get
    from knit_regs.tools import cores
    from knit_regs.views.cli import verilog_library
    work = tmp_path_factory.mktemp("knit_views")
    built = {d.name: d for d in paths.built_cells()}
    need = regfile.KNIT.cells()
    staged = sorted(need - set(built))
    libs = {c: [paths.liberty(c)] for c in (TT, SS)}
    vtext = verilog_library([built[n] for n in sorted(need & set(built))], paths.liberty(TT).read_text())
    if staged:
        print(f"register file: {', '.join(staged)} staged, characterized pre-layout at {TT} and {SS}", flush=True)
        sdirs = char_cli.prelayout_dirs(paths.STAGED, work / "staged", names=staged)
        assert sorted(d.name for d in sdirs) == staged, f"not in cells/ nor cells_m2/: {staged}"
        sres, _ = char_cli.characterize_all(corners=(TT, SS), dirs=sdirs, jobs=min(cores(), 2), view="sch")
        for c, f in zip(sres, char_cli.write_libs(sres, work / "staged_lib")):
            name = get(c).lib_name
            f.write_text(f.read_text().replace(f'library ("{name}")', f'library ("{name}_staged")', 1))
            libs[c].append(f)
        vtext += verilog_library(sdirs, libs[TT][1].read_text())
    models = work / "knit_models.v"
    models.write_text(vtext)
    return {"models": [models], "libs": libs}


def _sim_knit(nl: regfile.Netlist, views, tmp_path) -> list[str]:
    src = tmp_path / "rf.v"
    src.write_text(nl.verilog())
    return rf.simulate("knit", src, tmp_path / "sim", models=views["models"])


def test_netlist_counts():
    nl = regfile.regfile(regfile.HD)
    cells = [c for c, _, _ in nl.insts]
    assert cells.count(regfile.HD.latch.cell) == 64
    assert cells.count(regfile.HD.tbuf.cell) == 128
    assert len({n for _, n, _ in nl.insts}) == len(nl.insts)


def test_reference_values_distinct_and_reads_cover_equal_and_different_addresses():
    assert len(set(regfile.reference_values())) == 8
    pairs = regfile.read_pairs()
    assert any(a == b for a, b in pairs) and any(a != b for a, b in pairs) and len(pairs) == 64


def test_hd_netlist_reads_back_every_word(tmp_path):
    assert _sim(regfile.regfile(regfile.HD), tmp_path) == []


def test_swapped_read_bits_are_caught(tmp_path):
    nl = regfile.regfile(regfile.HD)
    for i, (cell, name, conn) in enumerate(nl.insts):
        if name.startswith("r1_rd") and conn.get("Z") in ("RD1[0]", "RD1[1]"):
            conn["Z"] = "RD1[1]" if conn["Z"] == "RD1[0]" else "RD1[0]"
    errors = _sim(nl, tmp_path)
    assert errors and all("RD1" in e for e in errors), errors[:5]


def test_knit_netlist_uses_our_cells_only():
    nl = regfile.regfile(regfile.KNIT)
    cells = [c for c, _, _ in nl.insts]
    assert all(c.startswith("knit_") for c in cells)
    assert cells.count(regfile.KNIT.latch.cell) == 64
    assert cells.count(regfile.KNIT.tbuf.cell) == 128
    assert set(cells) == regfile.KNIT.cells()
    assert len({n for _, n, _ in nl.insts}) == len(nl.insts)


def test_decoders_refuse_roles_they_cannot_use():
    import dataclasses
    with pytest.raises(ValueError):
        regfile.regfile(dataclasses.replace(regfile.KNIT, decoder="nand3"))
    with pytest.raises(ValueError):
        regfile.regfile(dataclasses.replace(regfile.KNIT, data_inv=None))


def test_knit_netlist_reads_back_every_word_with_our_models(knit_views, tmp_path):
    """Our cells' Verilog (specify delays from our tt Liberty) run the generated netlist."""
    assert _sim_knit(regfile.regfile(regfile.KNIT), knit_views, tmp_path) == []


def test_knit_swapped_read_bits_are_caught(knit_views, tmp_path):
    nl = regfile.regfile(regfile.KNIT)
    for cell, name, conn in nl.insts:
        if name.startswith("r0_rd") and conn.get("RBL") in ("RD0[2]", "RD0[5]"):
            conn["RBL"] = "RD0[5]" if conn["RBL"] == "RD0[2]" else "RD0[2]"
    errors = _sim_knit(nl, knit_views, tmp_path)
    assert errors and all("RD0" in e for e in errors), errors[:5]


def test_knit_netlist_times_read_and_write_paths_before_routing(knit_views, tmp_path):
    """OpenSTA with our Liberty at tt and ss finds the RA -> RD read path through the decoder,
    a wordline driver and a tri-state read port, and the write path to a latch bit."""
    from knit_regs.blocks import flow, sta
    src = tmp_path / "rf.v"
    src.write_text(regfile.regfile(regfile.KNIT).verilog())
    t = {c: sta.timing(c, knit_views["libs"][c], src, rf.DESIGN,
                       flow.design_dir(rf.DESIGN) / f"{rf.DESIGN}.sdc", None, tmp_path / "sta") for c in (TT, SS)}
    for c, tm in t.items():
        assert tm.read_path.startswith("RA") and tm.read_path.split(" -> ")[1].startswith("RD"), (c, tm)
        assert "bit" in tm.write_path, (c, tm)
        assert 0 < tm.read_ns < 5 and 0 < tm.write_ns < 5, (c, tm)
    assert t[SS].read_ns > t[TT].read_ns
