"""The register-file generator (knit_regs/blocks/regfile.py): its netlist, built from
sky130_fd_sc_hd cells and simulated with the kit's models, reads back what was
written through both ports; a damaged netlist is caught by the same check."""
from __future__ import annotations

from knit_regs.blocks import regfile, rf


def _sim(nl: regfile.Netlist, tmp_path) -> list[str]:
    src = tmp_path / "rf.v"
    src.write_text(nl.verilog())
    return rf.simulate("hd", src, tmp_path / "sim")


def _sim_knit(nl: regfile.Netlist, tmp_path) -> list[str]:
    src = tmp_path / "rf.v"
    src.write_text(nl.verilog())
    return rf.simulate("knit", src, tmp_path / "sim")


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
    import pytest
    with pytest.raises(ValueError):
        regfile.regfile(dataclasses.replace(regfile.KNIT, decoder="nand3"))
    with pytest.raises(ValueError):
        regfile.regfile(dataclasses.replace(regfile.KNIT, data_inv=None))


def test_knit_netlist_reads_back_every_word_with_our_models(library, tmp_path):
    """Our cells' Verilog (specify delays from our tt Liberty) run the generated netlist."""
    assert _sim_knit(regfile.regfile(regfile.KNIT), tmp_path) == []


def test_knit_swapped_read_bits_are_caught(library, tmp_path):
    nl = regfile.regfile(regfile.KNIT)
    for cell, name, conn in nl.insts:
        if name.startswith("r0_rd") and conn.get("RBL") in ("RD0[2]", "RD0[5]"):
            conn["RBL"] = "RD0[5]" if conn["RBL"] == "RD0[2]" else "RD0[2]"
    errors = _sim_knit(nl, tmp_path)
    assert errors and all("RD0" in e for e in errors), errors[:5]


def test_knit_netlist_times_read_and_write_paths_before_routing(library, tmp_path):
    """OpenSTA with our Liberty at tt and ss finds the RA -> RD read path through the decoder,
    a wordline driver and a tri-state read port, and the write path to a latch bit."""
    from knit_regs import paths
    from knit_regs.blocks import flow, sta
    from knit_regs.tech.corners import SLOW, TYPICAL
    src = tmp_path / "rf.v"
    src.write_text(regfile.regfile(regfile.KNIT).verilog())
    t = {c: sta.timing(c, paths.liberty(c), src, rf.DESIGN, flow.design_dir(rf.DESIGN) / f"{rf.DESIGN}.sdc",
                       None, tmp_path / "sta") for c in (TYPICAL.name, SLOW.name)}
    for c, tm in t.items():
        assert tm.read_path.startswith("RA") and tm.read_path.split(" -> ")[1].startswith("RD"), (c, tm)
        assert "bit" in tm.write_path, (c, tm)
        assert 0 < tm.read_ns < 5 and 0 < tm.write_ns < 5, (c, tm)
    assert t[SLOW.name].read_ns > t[TYPICAL.name].read_ns
