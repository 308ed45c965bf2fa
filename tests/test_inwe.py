"""INWE sweep: one ngspice run gives a finite Vth for every (device, W, supply).

No skips: a missing ngspice or kit makes sweep() raise, so the test fails.
The Vth-vs-W trend is reported in docs/reports/inwe.md, not asserted here.
"""
import math

import pytest

from knit_regs.characterize import inwe
from knit_regs.tech import kit


def test_sweep_gives_finite_vth_everywhere(tmp_path):
    rows = inwe.sweep(tmp_path)
    expected = {(dev, w, vd) for dev in inwe.DEVICES
                for w in inwe.WIDTHS[dev] for vd in inwe.SUPPLIES}
    assert len(rows) == len(expected) == 2 * 11 * 4
    assert {(r["device"], r["w_um"], r["supply_v"]) for r in rows} == expected
    bad = [r for r in rows if not math.isfinite(r["vth_v"])]
    assert not bad, f"no Vth for {bad}"
    assert (tmp_path / "inwe.sp").is_file() and (tmp_path / "inwe.log").is_file()
    deck = (tmp_path / "inwe.sp").read_text()
    assert deck.count(".lib ") == 1 and str(kit.section_lib("tt")) in deck


def test_missing_ngspice_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kit.ToolError):
        inwe.sweep(tmp_path / "out")
