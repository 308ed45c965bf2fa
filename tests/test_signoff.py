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
    assert kinds == {"knit_inv", "knit_buf", "knit_tie", "knit_tap", "knit_fill", "knit_decap", "knit_diode"}
    assert len(RELEASE) == 19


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


def test_two_site_decap_is_clean(tmp_path):
    """The 2-site decap (tests/cases/decap_n.sch: one nfet gated by VPWR, an end-cap-only
    gate) is clean in both DRC engines between two taps, matches in LVS, keeps met1 to the
    rails and shows more than 1 fF between the rails.  It is not in the release set: its
    VPWR reaches a gate only, so the models give it no leakage at all (docs/unmet.md)."""
    from pathlib import Path
    from knit_regs.checks import context, post_route
    from knit_regs.checks import vectors as V
    from knit_regs.model import CellRecord
    from knit_regs.schematic import xschem
    from knit_regs.schematic.netlist import drives
    from knit_regs.tech.corners import TYPICAL
    sch = Path(__file__).parent / "cases" / "decap_n.sch"
    text = sch.read_text()
    spec = build.Spec(sch, "X2", tuple(sorted(drives(text, sch)["X2"].items())), xschem.kind(text),
                      xschem.family(text))
    tap = next(s for s in build.specs() if s.name == context.TAP)
    widths = {s.name: build.build_cell(s, tmp_path).width for s in (tap,)}
    r = build.build_cell(spec, tmp_path)
    widths[spec.name] = r.width
    r = build.check_cell(r, widths, tmp_path)
    assert spec.name == "knit_decap_2" and r.width == 920
    assert r.ok and r.magic_drc == 0 and r.klayout_drc == 0 and r.lvs_match, (r.error, r.magic_why,
                                                                               r.klayout_rules, r.lvs)
    d = paths.cell_dir(spec.name, tmp_path)
    assert post_route.check_mag(d / f"{spec.name}.mag") == []
    v = V.check_supply_only(CellRecord.read(d), d / f"{spec.name}_pex.spice", TYPICAL, tmp_path / "v")
    assert v.values["cap_fF"] > 1.0, v.values
