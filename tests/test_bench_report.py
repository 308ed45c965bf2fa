"""docs/reports/bench.md (`knit-regs bench`) has a row for every library cell: one that
failed to build or to characterize is marked, never left out (fast: no tool runs)."""
from __future__ import annotations

import pytest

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


def _table(tmp_path, name: str, rows: list[tuple[str, int, float]], n: int):
    lines = ["| stage | cells | passed | failed | seconds |", "|---|---:|---:|---:|---:|"]
    lines += [f"| {s} | - | {p} | 0 | {sec:.1f} |" for s, p, sec in rows]
    lines += ["| **total** | | 3 | 0 | 30.0 |", "| background: cases | | | | 12.5 |",
              "| **wall clock** | | | | 41.0 |", "", f"{n} cores."]
    f = tmp_path / name
    f.write_text("\n".join(lines) + "\n")
    return f


def test_ci_report_puts_the_runs_side_by_side(tmp_path):
    two = _table(tmp_path, "two.md", [("kit lookup", 1, 1.0), ("block P&R + signoff", 2, 29.0)], 2)
    eight = _table(tmp_path, "eight.md", [("kit lookup", 1, 0.5), ("block P&R + signoff", 2, 9.0)], 8)
    text = bench.ci_report([two, eight])
    assert ("| stage | passed (2 cores) | failed (2 cores) | s (2 cores) | passed (8 cores) | failed (8 cores) "
            "| s (8 cores) |") in text
    assert "| block P&R + signoff | 2 | 0 | 29.0 | 2 | 0 | 9.0 |" in text
    assert "| background: cases | - | - | 12.5 | - | - | 12.5 |" in text
    assert "| wall clock | - | - | 41.0 | - | - | 41.0 |" in text


def test_ci_report_refuses_a_file_that_is_no_stage_table(tmp_path):
    f = tmp_path / "x.md"
    f.write_text("| stage | cells | passed | failed | seconds |\n")
    with pytest.raises(SystemExit, match="x.md: not a stage table"):
        bench.ci_report([f])
