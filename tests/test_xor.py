"""Rule "no cell of ours equals a kit cell" (knit_regs.checks.xor), against the kit's
sky130_fd_sc_hd and sky130_fd_sc_hdll GDS.

Every cell of the release set (from the session's library build) is compared.  A negative test proves the check can fail: a
kit cell extracted into a temp GDS must be reported identical to itself.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from knit_regs.build import specs
from knit_regs.paths import cell_dir
from knit_regs.checks import xor

CELLS = sorted(s.name for s in specs())


@pytest.fixture(scope="module")
def built(library) -> list[Path]:
    """The whole release set, from the session's library build."""
    gds = [cell_dir(n) / f"{n}.gds" for n in CELLS]
    for g in gds:
        assert g.is_file(), f"no GDS {g}"
    return gds


def test_our_cells_equal_no_kit_cell(built, tmp_path):
    results = xor.xor_against_kit(built, tmp_path)
    assert [r.cell for r in results] == CELLS
    report = (tmp_path / "xor.txt").read_text()
    for r in results:
        assert r.compared >= 1, f"{r.cell}: no kit cell compared\n{report}"
        assert r.same_size == 0            # 2.04 um vs the kit's 2.72 um: no kit cell has our size
        assert r.ok and not r.identical, f"{r.cell} identical to {[p.kit for p in r.identical]}\n{report}"
        assert r.min_area > 0
        assert r.cell in report
    assert "PASS" in report.splitlines()[-1]


def test_kit_cell_against_itself_is_identical(tmp_path):
    gds = xor.extract_kit_cell("sky130_fd_sc_hd__inv_1", tmp_path / "sky130_fd_sc_hd__inv_1.gds")
    (r,) = xor.xor_against_kit([gds], tmp_path / "work")
    assert r.cell == "sky130_fd_sc_hd__inv_1"
    assert not r.ok
    assert "sky130_fd_sc_hd__inv_1" in [p.kit for p in r.identical]
    assert r.min_area == 0 and r.closest.same_size
    assert "FAIL" in (tmp_path / "work" / "xor.txt").read_text().splitlines()[-1]
