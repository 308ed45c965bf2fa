"""Sign-off tier: every cell of the release set is clean in both DRC engines
(placed between two tap cells), matches its schematic in LVS, and the whole set
abuts cleanly in rows of alternating orientation."""
from __future__ import annotations

import pytest

from knit_regs import paths
from knit_regs import build

RELEASE = sorted(s.name for s in build.specs())


def test_release_set_is_complete():
    kinds = {n.rsplit("_", 1)[0] for n in RELEASE}
    assert kinds == {"knit_inv", "knit_buf", "knit_tie", "knit_tap", "knit_fill", "knit_decap", "knit_diode",
                     # Milestone 2 (docs/sequential.md; the rest is staged in cells_m2/)
                     "knit_rdt1", "knit_wldrv", "knit_nand2", "knit_nor2", "knit_and2",
                     "knit_dlatp", "knit_dlatn", "knit_webit", "knit_rdtg1"}
    assert len(RELEASE) == 35


@pytest.mark.parametrize("cell", RELEASE)
def test_cell_clean(library, cell):
    results, _ = library
    r = results[cell]
    assert not r.error, r.error
    assert r.magic_drc == 0, r.magic_why
    assert r.klayout_drc == 0, r.klayout_rules
    assert r.lvs_match, r.lvs
    assert (paths.cell_dir(cell) / f"{cell}.mag").is_file()
    assert (paths.cell_dir(cell) / f"{cell}.gds").is_file()
    assert r.width % 460 == 0 and r.height == 2040


def test_abutment_array(library):
    results, array = library
    assert array is not None
    assert array.magic_drc == 0, array.magic_why
    assert array.klayout_drc == 0, array.klayout_rules


def test_array_holds_every_cell(library):
    text = (paths.BUILD / "array" / "knit_array.mag").read_text()
    used = {ln.split()[1] for ln in text.splitlines() if ln.startswith("use ")}
    assert used == set(RELEASE)


def test_committed_lef_equals_regenerated(library):
    """lib/knit_regs.lef is exactly what the generator writes from today's layouts."""
    from knit_regs.views import cli as views
    assert paths.CELL_LEF.read_text() == views.lef_library(paths.built_cells())
