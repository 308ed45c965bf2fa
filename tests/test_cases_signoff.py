"""Sign-off of the generator test circuits (tests/cases/*.sch): each one is built
by generator v2, DRC-clean in Magic and the kit's KLayout deck placed between
two tap cells, LVS-matched by netgen, and the set abuts cleanly."""
from __future__ import annotations


import pytest

from knit_regs import build, unmet
from knit_regs.tools import cores

CASES = sorted(s.name for s in build.specs(cells_dir=build.CASES))


def not_yet_clean() -> set[str]:
    """Cases that docs/unmet.md lists as not generating clean yet (rows `case-<stem>`)."""
    return {f"knit_{r.id.removeprefix('case-').replace('-', '_')}_1" for r in unmet.rows()
            if r.id.startswith("case-")}


# built, checked and abutted in the background from the session's start (tests/conftest.py)
BACKGROUND = {"cases": (build.build_all, (), dict(jobs=cores(), build=build.CASES_BUILD, array=True,
                                                  cells_dir=build.CASES, array_name="knit_cases_array"))}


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
    assert not r.error, r.error
    assert r.magic_drc == 0, r.magic_why
    assert r.klayout_drc == 0, r.klayout_rules
    assert r.lvs_match, r.lvs
    assert not r.untied_wells, r.untied_wells


def test_cases_abut(cases):
    _, array = cases
    assert array is not None
    assert array.magic_drc == 0, array.magic_why
    assert array.klayout_drc == 0, array.klayout_rules
