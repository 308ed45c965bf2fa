"""docs/reports/bench.md (`knit-regs bench`) has a row for every library cell: one that
failed to build or to characterize is marked, never left out (fast: no tool runs)."""
from __future__ import annotations

from knit_regs import bench, build

LIBRARY = [s.name for s in build.specs()]


def _results(names):
    return [build.CellResult(name=n, ok=True, seconds={"generate": 1.0, "magic": 2.0}) for n in names]


def test_build_table_lists_every_library_cell():
    built = LIBRARY[:3]
    text = bench.report(_results(built), None, 10.0, 2, LIBRARY)
    rows = {ln.split("|")[1].strip(): ln for ln in text.splitlines() if ln.startswith("| knit_")}
    assert set(rows) == set(LIBRARY), sorted(set(LIBRARY) - set(rows))
    assert all(rows[n].endswith("| clean |") for n in built)
    assert all(rows[n].endswith("| not built |") for n in LIBRARY[3:])
    assert f"3 of the {len(LIBRARY)} cells clean." in text


def test_characterization_table_lists_every_library_cell():
    char = {"tt_025C_1v80": [{"name": LIBRARY[0], "seconds": 4.0}], "ss_100C_1v60": []}
    text = bench.char_report(char, 5.0, LIBRARY)
    rows = {ln.split("|")[1].strip(): ln for ln in text.splitlines() if ln.startswith("| knit_")}
    assert set(rows) == set(LIBRARY)
    assert rows[LIBRARY[0]] == f"| {LIBRARY[0]} | 4.0 | not characterized |"
    assert f"0 of the {len(LIBRARY)} cells characterized at every corner." in text
