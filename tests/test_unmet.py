"""docs/unmet.md stays true: every row is re-measured; a met figure or a stale
value fails.  And nothing else in the tests may be skipped or xfailed."""
from __future__ import annotations

import re

import pytest

from knit_regs import paths, unmet

from test_cases_signoff import BACKGROUND   # noqa: F401  the same stage: rows read its builds

ROWS = unmet.rows()


@pytest.fixture(scope="module")
def builds(library, background):
    """The library, the test circuits and the staged schematics as this run builds them, which
    the rows measure."""
    background("cases")
    background("staged")


def test_list_has_the_columns_and_ids_are_unique():
    header = next(ln for ln in paths.UNMET.read_text().splitlines() if ln.startswith("|"))
    assert [c.strip() for c in header.strip("|").split("|")] == list(unmet.COLUMNS)
    ids = [r.id for r in ROWS]
    assert len(ids) == len(set(ids)), ids


@pytest.mark.parametrize("row", ROWS, ids=[r.id for r in ROWS])
def test_row_is_still_unmet_and_its_value_current(builds, row):
    m = unmet.measure(row.id)
    assert not m.met, f"{row.id}: the figure is met now ({m.value}): remove the row from {paths.UNMET.name}"
    assert m.value == row.measured, f"{row.id}: measured now {m.value!r}, the list says {row.measured!r}"


def test_every_measurement_has_its_row():
    assert set(unmet.MEASURES) == {r.id for r in ROWS}


def test_every_brief_item_is_listed_or_checked():
    assert not unmet.brief_problems(), "\n".join(unmet.brief_problems())


def _copy_without(tmp_path, row_id: str):
    out = tmp_path / "unmet.md"
    out.write_text("".join(ln for ln in paths.UNMET.read_text().splitlines(keepends=True)
                           if not ln.startswith(f"| `{row_id}`")))
    return out


def test_a_brief_item_without_its_row_is_caught(tmp_path):
    """A copy of the list with one brief row removed is incomplete."""
    row = next(r.id for r in ROWS if r.id.startswith("brief-"))
    probs = unmet.brief_problems(_copy_without(tmp_path, row))
    assert probs == [f"{row[len('brief-'):]}: no row {row} and no check that shows it built"]


def test_a_built_item_still_listed_is_caught(tmp_path):
    """A copy of the list that still lists a built item (one with its checks) is wrong."""
    built = next(iter(unmet.BRIEF_CHECKS))
    out = _copy_without(tmp_path, "")
    out.write_text(out.read_text() + f"| `brief-{built}` | x | x | x | x |\n")
    assert any(p.startswith(f"{built}: built") and "still listed" in p for p in unmet.brief_problems(out))


def test_a_check_that_does_not_exist_is_caught(monkeypatch):
    built = next(iter(unmet.BRIEF_CHECKS))
    monkeypatch.setitem(unmet.BRIEF_CHECKS, built, ("tests/test_unmet.py::test_that_was_never_written",))
    assert unmet.brief_problems() == [f"{built}: check tests/test_unmet.py::test_that_was_never_written does not exist"]


def test_release_gate_refuses_while_rows_are_listed(tmp_path, monkeypatch, capsys):
    import argparse
    assert unmet.run(argparse.Namespace(measure=None, check_empty=True)) == (1 if ROWS else 0)
    empty = tmp_path / "unmet.md"
    empty.write_text("| " + " | ".join(unmet.COLUMNS) + " |\n|---|---|---|---|---|\n")
    monkeypatch.setattr(paths, "UNMET", empty)
    assert unmet.run(argparse.Namespace(measure=None, check_empty=True)) == 0


def test_no_test_is_skipped_or_xfailed():
    """An unmet figure goes into docs/unmet.md, never into a skip or an xfail."""
    words = ["mark." + "skip", "mark." + "xfail", "pytest." + "skip(", "pytest." + "xfail(", "import" + "orskip"]
    bad = []
    for f in sorted((paths.ROOT / "tests").glob("*.py")):
        for i, ln in enumerate(f.read_text().splitlines(), 1):
            if any(w in ln for w in words):
                bad.append(f"{f.name}:{i}: {ln.strip()}")
    assert not bad, "skip/xfail in the tests:\n" + "\n".join(bad)


def _report(tmp_path, monkeypatch, rows: list[tuple]) -> None:
    """A copy of docs/reports/generator.md with these (name, where, transistors, sites, s) rows."""
    lines = ["# Generator v2: seconds per cell", "", "| cell | where | transistors | sites | s | det s |",
             "|---|---|---:|---:|---:|---:|"]
    lines += [f"| {n} | {w} | {d} | {s} | {t} | 0.0 |" for n, w, d, s, t in rows]
    (tmp_path / "generator.md").write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(paths, "REPORTS", tmp_path)


@pytest.mark.parametrize("times", [(1.5, 2.1), (2.1, 1.5)], ids=["slow-last", "slow-first"])
def test_slowest_is_the_greatest_in_its_range(tmp_path, monkeypatch, times):
    """The rows gen-seconds-* take the greatest wall seconds of the cells in their transistor
    range, whichever comes first, and judge it against the goal just past and at its limit; a
    cell outside the range is not counted."""
    rows = [(f"knit_c{i}_1", "library", 4, 3, t) for i, t in enumerate(times)]
    _report(tmp_path, monkeypatch, rows + [("knit_big_1", "library", 16, 12, 99.0)])
    slow = f"knit_c{times.index(2.1)}_1"
    assert unmet._slowest(2, 6, 2.0) == unmet.Measure(f"2.1 s ({slow})", False)
    assert unmet._slowest(2, 6, 2.1) == unmet.Measure(f"2.1 s ({slow})", True)
    assert unmet._library_seconds(102.6) == unmet.Measure("103 s", True)
    assert unmet._library_seconds(102.5) == unmet.Measure("103 s", False)


def test_a_cell_that_does_not_route_is_named_not_timed(tmp_path, monkeypatch):
    _report(tmp_path, monkeypatch, [("knit_a_1", "staged", 16, "RoutingError", 1.0),
                                    ("knit_b_1", "test circuit", 18, 11, 5.0)])
    assert unmet._slowest(16, 18, 60.0) == unmet.Measure("RoutingError (knit_a_1)", False)


def test_a_garbled_or_missing_report_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "REPORTS", tmp_path)
    with pytest.raises(FileNotFoundError):
        unmet.generator_rows()
    (tmp_path / "generator.md").write_text("| knit_a_1 | library |\n")
    with pytest.raises(ValueError):
        unmet.generator_rows()
    (tmp_path / "make.md").write_text("| `make` | 12 |\n")
    with pytest.raises(ValueError):
        unmet._make_seconds(300)


@pytest.mark.parametrize("order", [(0.70, 0.80), (0.80, 0.70)], ids=["low-first", "high-first"])
@pytest.mark.parametrize("clean, value, met", [({0.70, 0.80}, "80 %", True), ({0.70}, "70 %", False),
                                               ({0.80}, "80 %", True), (set(), "below 70 %", False)])
def test_dense_utilisation_is_the_highest_that_routes_clean(monkeypatch, order, clean, value, met):
    """The row dense-utilisation takes the highest utilisation that routes with no violation,
    in whichever order dense.UTILISATIONS lists them; one violation, or a global routing that
    ends in congestion, is not clean; another failure of the flow is raised."""
    from types import SimpleNamespace

    from knit_regs.blocks import dense

    def routed(u):
        if u not in clean and u == 0.80:
            raise RuntimeError("OpenROAD flow failed (rc=1): [ERROR GRT-0116] Global routing finished with congestion")
        return None, SimpleNamespace(drt_violations=0 if u in clean else 1)
    monkeypatch.setattr(dense, "UTILISATIONS", order)
    monkeypatch.setattr(dense, "routed", routed)
    assert unmet._dense_utilisation() == unmet.Measure(value, met)
    monkeypatch.setattr(dense, "routed", lambda u: (_ for _ in ()).throw(RuntimeError("no openroad")))
    with pytest.raises(RuntimeError, match="no openroad"):
        unmet._dense_utilisation()
