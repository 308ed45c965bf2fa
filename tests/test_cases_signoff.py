"""Sign-off of the generator test circuits (tests/cases/*.sch) and of the schematics staged
for the library (cells_m2/*.sch): each one is built by generator v2, DRC-clean in Magic and
the kit's KLayout deck placed between two tap cells, LVS-matched by netgen, and each set
abuts cleanly."""
from __future__ import annotations


import pytest

from knit_regs import build, paths, unmet
from knit_regs.tools import cores

CASES = sorted(s.name for s in build.specs(cells_dir=build.CASES))
STAGED = sorted(s.name for s in build.specs(cells_dir=paths.STAGED))


def not_yet_clean(prefix: str = "case-") -> set[str]:
    """Cells that docs/unmet.md lists as not generating clean yet (rows `case-<stem>` of the test
    circuits, `staged-<name>` of the staged schematics)."""
    return {f"knit_{r.id.removeprefix(prefix).replace('-', '_')}_1" for r in unmet.rows()
            if r.id.startswith(prefix)}


# built, checked and abutted in the background from the session's start (tests/conftest.py)
BACKGROUND = {"cases": (build.build_all, (), dict(jobs=cores(), build=build.CASES_BUILD, array=True,
                                                  cells_dir=build.CASES, array_name="knit_cases_array")),
              "staged": (build.build_all, (), dict(jobs=cores(), build=build.STAGED_BUILD, array=True,
                                                   cells_dir=paths.STAGED, array_name="knit_staged_array"))}


@pytest.fixture(scope="module")
def cases(background):
    results, array = background("cases")
    return {r.name: r for r in results}, array


def test_case_list():
    assert {"knit_mux2_tg_1", "knit_tinv_en_1"} <= set(CASES)
    assert not any(n.startswith("knit_bad_") for n in CASES)


@pytest.mark.parametrize("cell", CASES)
def test_case_clean(cases, cell):
    """Clean, or listed in docs/unmet.md and still not clean (the list stays true)."""
    results, _ = cases
    r = results[cell]
    if cell in not_yet_clean():
        assert not r.ok, f"{cell} now generates clean: remove its row from docs/unmet.md"
        return
    _clean(r)


def _clean(r) -> None:
    """Built with no error, DRC 0 in Magic and the kit's KLayout deck, LVS match, wells tied."""
    assert not r.error, r.error
    assert r.magic_drc == 0, r.magic_why
    assert r.klayout_drc == 0, r.klayout_rules
    assert r.lvs_match, r.lvs
    assert not r.untied_wells, r.untied_wells


def test_cases_abut(cases):
    _abut(cases[1])


def _abut(array) -> None:
    assert array is not None
    assert array.magic_drc == 0, array.magic_why
    assert array.klayout_drc == 0, array.klayout_rules


@pytest.fixture(scope="module")
def staged(background):
    results, array = background("staged")
    return {r.name: r for r in results}, array


def test_staged_list():
    assert {"knit_dlatpe_1", "knit_dlatne_1", "knit_mux4_1"} <= set(STAGED)


@pytest.mark.parametrize("cell", STAGED)
def test_staged_clean(staged, cell):
    """A staged schematic generates clean with a via1 pad on every pin, as a library cell must
    (issue 37), or is listed in docs/unmet.md as a row `staged-<name>` and still is not."""
    results, _ = staged
    r = results[cell]
    if cell in not_yet_clean("staged-"):
        assert not r.ok, f"{cell} now generates clean: remove its row from docs/unmet.md"
        return
    _clean(r)
    assert r.pin_pads


def test_staged_abut(staged):
    _abut(staged[1])
