"""Bad schematics fail before any layout is written (fast tier: xschem only).

build_cell() runs Magic only after the schematic parses, so every case here
stops in xschem/netlist; the error must name the .sch file and the culprit.
"""
from pathlib import Path

import pytest

from knit_regs.build import Spec, build_cell, specs
from knit_regs import paths
from knit_regs.paths import cell_dir
from knit_regs.schematic import xschem
from knit_regs.schematic.netlist import SchematicError, drives

CASES = Path(__file__).parent / "cases"
ONE_DRIVE = (("wn", 0.42), ("wp", 0.55))


def spec_of(stem: str) -> Spec:
    sch = CASES / f"{stem}.sch"
    text = sch.read_text()
    try:
        params = tuple(sorted(drives(text, sch)["X1"].items()))
    except SchematicError:
        params = ()                       # no knit_drives: build with no parameters at all
    return Spec(sch, "X1", params, xschem.kind(text))


@pytest.mark.parametrize("stem,culprit", [
    ("bad_nvt", "MN1"),           # sky130_fd_pr__nfet_03v3_nvt: not a core device of the row
    ("bad_res", "R1"),            # a poly resistor
    ("bad_no_vgnd", "VGND"),      # the VGND port is missing
    ("bad_narrow", "MN1"),        # W=0.3 below the 0.42 um minimum
    ("bad_long", "MP1"),          # L=0.5, the row's gates are 0.15
    ("bad_no_drives", "MP1"),     # no knit_drives: W=wp (first device) cannot be evaluated
    ("bad_decap_short", "MN1"),   # an nfet-only decap with L=0.3, below diff/tap.2 at its end-cap edge
    ("bad_decap_x1", "MN1"),      # an nfet-only decap in one site
])
def test_bad_schematic_fails_without_layout(stem, culprit, tmp_path):
    spec = spec_of(stem)
    res = build_cell(spec, tmp_path)
    assert res.error, f"{stem}: build_cell reported no error"
    assert "SchematicError" in res.error, res.error
    assert spec.sch.name in res.error, res.error
    assert culprit in res.error, res.error
    work = cell_dir(spec.name, tmp_path)
    left = list(work.glob("*.mag")) + list(work.glob("*.gds"))
    assert not left, f"{stem}: layout left behind: {left}"
    assert not res.ok


@pytest.mark.parametrize("stem,words", [
    ("bad_nvt", ["nfet_03v3_nvt"]),
    ("bad_res", ["res_generic_po"]),
    ("bad_narrow", ["0.3", "minimum"]),
    ("bad_long", ["L=0.5"]),
    ("bad_decap_short", ["L=0.3", "diff/tap.2"]),
    ("bad_decap_x1", ["needs 0.92 um", "1 sites"]),
])
def test_error_says_what_is_wrong(stem, words, tmp_path):
    res = build_cell(spec_of(stem), tmp_path)
    for w in words:
        assert w in res.error, res.error


def test_no_knit_drives_is_named_by_specs(tmp_path):
    sch = tmp_path / "bad_no_drives.sch"
    sch.write_text((CASES / "bad_no_drives.sch").read_text())
    with pytest.raises(SchematicError) as e:
        specs(cells_dir=tmp_path)
    assert "bad_no_drives.sch" in str(e.value) and "knit_drives" in str(e.value)


def test_good_cases_are_listed_by_specs(tmp_path):
    """The bad cases that have a drive table give one spec each (drive X1)."""
    for stem in ("bad_nvt", "bad_narrow"):
        (tmp_path / f"{stem}.sch").write_text((CASES / f"{stem}.sch").read_text())
    got = specs(cells_dir=tmp_path)
    assert [s.name for s in got] == ["knit_bad_narrow_1", "knit_bad_nvt_1"]
    assert all(s.kind == "logic" and dict(s.params) == dict(ONE_DRIVE) for s in got)


def test_two_schematics_of_one_cell_name_are_refused(tmp_path):
    """knit_family lets two schematics share a family, never a cell name."""
    text = (paths.CELLS / "decap_n.sch").read_text()
    (tmp_path / "decap_n.sch").write_text(text)
    (tmp_path / "decap_m.sch").write_text(text)
    with pytest.raises(SchematicError) as e:
        specs(cells_dir=tmp_path)
    assert "knit_decap_2" in str(e.value) and "decap_m.sch" in str(e.value)


@pytest.mark.parametrize("home", ["empty", "missing"])
def test_netlists_whatever_the_users_home(home, tmp_path, monkeypatch):
    """xschem writes no netlist and says nothing when HOME is not writable, and runs starting
    together race to create $HOME/.xschem: each run has its own HOME in its run folder, so
    eight netlists at once work with HOME an empty folder or one that does not exist."""
    from concurrent.futures import ThreadPoolExecutor
    user_home = tmp_path / "home"
    if home == "empty":
        user_home.mkdir()
    monkeypatch.setenv("HOME", str(user_home))
    sch = paths.CELLS / "inv.sch"
    with ThreadPoolExecutor(8) as ex:
        texts = list(ex.map(lambda i: xschem.lvs_netlist(sch, tmp_path / f"run{i}"), range(8)))
    assert all(".subckt inv" in t.lower() for t in texts)
    assert len(set(texts)) == 1
    assert not (user_home / ".xschem").exists()
