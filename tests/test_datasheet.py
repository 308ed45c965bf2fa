"""Datasheets (knit_regs.views.datasheet): one PDF page per cell, and the delay table
prints the Liberty numbers unchanged.

Cells come from the `library` fixture's build/cells; the Liberty from the committed
lib/*.lib. Output goes to tmp_path, never to build/.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from knit_regs import paths
from knit_regs.liberty import reader as libread
from knit_regs.tech.corners import SLOW, TYPICAL
from knit_regs.views import datasheet
from test_liberty import lib_table

CORNERS = (TYPICAL.name, SLOW.name)
CELLS = ("knit_inv_1", "knit_tie_1", "knit_decap_4")


@pytest.fixture(scope="module")
def libs() -> dict[str, str]:
    return {c: paths.liberty(c).read_text() for c in CORNERS}


def _pages(pdf: Path) -> int:
    return len(re.findall(rb"/Type\s*/Page(?!s)", pdf.read_bytes()))


def test_one_page_per_cell(library, libs, tmp_path):
    parsed = {c: libread.cells(t) for c, t in libs.items()}
    for name in CELLS:
        pdf = datasheet.datasheet(paths.cell_dir(name), libs, tmp_path, _parsed=parsed)
        assert pdf == tmp_path / f"{name}.pdf" and pdf.is_file()
        assert _pages(pdf) == 1, name
        assert (tmp_path / f"{name}.png").stat().st_size > 10_000


def test_delay_table_prints_liberty_values(libs):
    parsed = {c: libread.cells(t) for c, t in libs.items()}
    dt = datasheet.delay_table(parsed, "knit_inv_1")
    assert dt is not None
    assert dt.slew == 0.1225 and dt.slew_index == 2       # index_1 point closest to 0.1 ns
    assert {(r.corner, r.kind) for r in dt.rows} == {(c, k) for c in CORNERS for k in ("cell_rise", "cell_fall")}
    for r in dt.rows:
        assert r.arc == "A->Y"
        # independent reader: the regex one of the Liberty tests
        _, _, vals = lib_table(libs[r.corner], "knit_inv_1", "Y", "A", r.kind)
        want = vals[dt.slew_index]
        assert r.values == want
        assert [float(t) for t in r.text] == want          # printed digits are the Liberty's


def test_cells_without_arcs_have_no_delay_table(libs):
    parsed = {c: libread.cells(t) for c, t in libs.items()}
    for name in ("knit_tie_1", "knit_decap_4"):
        assert datasheet.delay_table(parsed, name) is None
        corners, rows = datasheet.leakage_rows(parsed, name)
        assert corners == list(CORNERS) and rows[-1][0].startswith("average")
