"""Our cells beside the kit's, extracted and simulated by the same deck
(knit_regs/views/side_by_side.py; docs/reports/compare_hd.md).

The deck runs now, on every pair (the deck the report was written from), at tt and ss:
the report's latch rows and its goal line must be what the run gives today; the kit
cells' values must agree with the kit's own Liberty (each delay and setup within 25 % at
the deck's slew and load, rise and fall in the Liberty's order), so that the deck cannot
silently measure the wrong edge or the wrong arc; and that comparison must fail when it
is handed a halved, doubled or edge-swapped value.  The cells are those of the last
build (build/cells, as tests/test_unmet.py measures them), built first if a pair's
extraction is missing.
"""
from __future__ import annotations

import pytest

from knit_regs import build, paths
from knit_regs.liberty import reader as libread
from knit_regs.views import side_by_side as sbs
from knit_regs.views.compare import REPORT

LATCHES = [p for p in sbs.PAIRS if p.kind == "latch"]


@pytest.fixture(scope="module")
def rows():
    missing = sorted({p.ours for p in sbs.PAIRS
                      if not (paths.cell_dir(p.ours) / f"{p.ours}_pex.spice").is_file()})
    if missing:
        build.build_all(missing, array=False)
    return sbs.rows_now()


def _kit_lib(corner: str) -> dict:
    return libread.cells((sbs.kit_dir() / "lib" / f"sky130_fd_sc_hd__{corner}.lib").read_text())


def test_the_latch_pair_is_compared():
    assert sbs.LATCH in sbs.PAIRS
    assert sbs.LATCH.kit == "sky130_fd_sc_hd__dlxtp_1"
    lib = _kit_lib("tt_025C_1v80")[sbs.LATCH.kit]
    assert set(sbs.KIT_PINS["latch"]) <= set(lib["pins"])      # D, GATE, Q as the kit names them


def test_report_latch_rows_are_current(rows):
    """The latch rows and the goal table of docs/reports/compare_hd.md, as the deck gives them now."""
    now = sbs.report(rows).splitlines()
    committed = REPORT.read_text().splitlines()
    cells = {c for p in LATCHES for c in (p.ours, p.kit)}
    corners = {r.corner for r in rows}

    def is_latch_row(ln: str) -> bool:            # | corner | cell | ...
        c = [x.strip() for x in ln.split("|")]
        return ln.startswith("| ") and len(c) > 3 and c[1] in corners and c[2] in cells

    latch_rows = [ln for ln in now if is_latch_row(ln)]
    assert len(latch_rows) == 2 * 2 * 2 * len(LATCHES)            # 2 cells x 2 corners x 2 loads
    goal = [ln for p in LATCHES for ln in now if ln.startswith(f"| {p.ours} | {p.kit} |")]
    assert len(goal) == len(LATCHES)
    for ln in latch_rows + goal:
        assert ln in committed, f"{REPORT.name} is stale: missing the current row\n{ln}\n" \
                                "(regenerate: python -m knit_regs.views.compare)"
    # and no other (older) latch row is left beside them
    old = [ln for ln in committed if (is_latch_row(ln) or any(ln.startswith(f"| {p.ours} | {p.kit} |")
                                                          for p in LATCHES)) and ln not in latch_rows + goal]
    assert not old, f"{REPORT.name}: stale latch rows\n" + "\n".join(old)


def test_every_latch_row_has_setup_and_gate_delays(rows):
    for r in rows:
        if r.cell in {c for p in LATCHES for c in (p.ours, p.kit)}:
            for k in ("rise", "fall", "grise", "gfall", "setup_rise", "setup_fall"):
                assert 0 < r.values[k] < 2.0, (r.corner, r.cell, r.load, k, r.values[k])
            assert r.values["energy_fJ"] > 0


def test_kit_cells_agree_with_the_kits_liberty(rows):
    """The deck on the kit's own cells against the kit's Liberty: buf_4 (A->X) and dlxtp_1
    (D->Q, G->Q, setup), both corners, both loads."""
    kinds = {p.kit: p.kind for p in sbs.PAIRS}
    libs = {c: _kit_lib(c) for c in {r.corner for r in rows}}
    checked, bad = 0, []
    for r in rows:
        if r.cell in kinds:
            checked += 1
            bad += [f"{r.corner} {r.cell} {r.load}: {b}"
                    for b in sbs.liberty_disagreements(r.values, libs[r.corner][r.cell], kinds[r.cell], r.load_ff)]
    assert checked == 2 * 2 * len(sbs.PAIRS)          # 2 corners x 2 loads, one kit cell a pair
    assert not bad, "\n".join(bad)


def _wrong(values: dict, how: str, pair: tuple[str, str]) -> dict:
    v = dict(values)
    a, b = pair
    if how == "swapped":
        v[a], v[b] = v[b], v[a]
    else:
        v[a] *= {"halved": 0.5, "doubled": 2.0}[how]
    return v


@pytest.mark.parametrize("how", ["swapped", "halved", "doubled"])
def test_liberty_comparison_fails_on_a_wrong_value(rows, how):
    """The same comparison with one measure's edges swapped, or one value halved or doubled,
    fails, and names the measure: for every measure of the kit latch, at both corners."""
    libs = {c: _kit_lib(c) for c in {r.corner for r in rows}}
    tried = 0
    for r in rows:
        if r.cell not in {p.kit for p in LATCHES} or r.load != "FO4":
            continue
        lib = libs[r.corner][r.cell]
        assert not sbs.liberty_disagreements(r.values, lib, "latch", r.load_ff)
        for name, keys in sbs.MEASURE_KEYS.items():
            if name == "A->X":
                continue
            bad = sbs.liberty_disagreements(_wrong(r.values, how, keys), lib, "latch", r.load_ff)
            assert bad and all(b.startswith(name) for b in bad), (r.corner, name, how, bad)
            tried += 1
    assert tried == 2 * 3 * len(LATCHES)
