"""Deliberate test bugs: the damaged layouts made here (copies in memory or a temp folder)
are planted faults that the check must catch, never a change to the product.

Every signal pin of every built logic cell spans at least two met1 routing tracks:
track lines (either direction) along which an mcon fits wholly on the pin's li1 or met1
(knit_regs/checks/pin_tracks.py); and has ACCESS_POINTS access windows, via1 grid points
where a pad fits on its met1 with met1.2 to every other net (issue 18)."""
from __future__ import annotations

import pytest

from knit_regs.build import GENERATED, specs
from knit_regs import paths
from knit_regs.model import CellRecord, Layout
from knit_regs.tech.pins import POWER_PINS
from knit_regs.checks.pin_tracks import MIN_TRACKS, access_windows, pin_tracks
from knit_regs.model import Rect
from knit_regs.routing.grid import ACCESS_POINTS
from knit_regs.tech import layers as L
from knit_regs.tech import rules as R
from knit_regs.tech import template as T

LOGIC = [s for s in specs() if s.kind in GENERATED]


@pytest.mark.parametrize("spec", LOGIC, ids=[s.name for s in LOGIC])
def test_signal_pins_have_two_access_points(library, spec):
    """On the layout the build made (whichever generator drew it), every signal pin's
    li1 and met1 shapes span at least two met1 track lines."""
    lay = Layout.from_json((paths.cell_dir(spec.name) / "layout.json").read_text())
    rec = CellRecord.read(paths.cell_dir(spec.name))
    signals = [p for p in rec.port_names if p not in POWER_PINS]
    assert signals, spec.name
    for pin, spanned in pin_tracks(lay, signals).items():
        assert len(spanned) >= MIN_TRACKS, f"{spec.name}: pin {pin} spans only {sorted(spanned)}"


def _signals(name: str) -> tuple[Layout, list[str]]:
    lay = Layout.from_json((paths.cell_dir(name) / "layout.json").read_text())
    rec = CellRecord.read(paths.cell_dir(name))
    return lay, [p for p in rec.port_names if p not in POWER_PINS]


@pytest.mark.parametrize("spec", LOGIC, ids=[s.name for s in LOGIC])
def test_signal_pins_have_access_windows(library, spec):
    """Counted on the drawn layout, not taken from the solver: every signal pin has
    ACCESS_POINTS via1 grid points where a pad fits on its met1."""
    lay, signals = _signals(spec.name)
    for pin in signals:
        got = access_windows(lay, pin)
        assert len(got) >= ACCESS_POINTS, f"{spec.name}: pin {pin} has access windows only at {got}"


def test_a_window_beside_another_net_is_lost(library):
    """Another net's met1 drawn 0.135 um (met1.2 - 5 nm) beside a window of knit_inv_1's A
    takes that window away; at met1.2 it stays."""
    lay, _ = _signals("knit_inv_1")
    wins = access_windows(lay, "A")
    assert len(wins) >= ACCESS_POINTS
    x, y = wins[0]
    hx, hy = T.G2_PIN_PAD_HALF
    for gap, kept in ((R.M1_2.value - 5, False), (R.M1_2.value, True)):
        damaged = Layout.from_json(lay.to_json())
        damaged.rects.append(Rect(L.M1, x + hx + gap, y - hy, x + hx + gap + 140, y + hy, "other"))
        assert ((x, y) in access_windows(damaged, "A")) == kept, gap
