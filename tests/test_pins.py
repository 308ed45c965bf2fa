"""Every signal pin of every built logic cell spans at least two met1 routing tracks:
track lines (either direction) along which an mcon fits wholly on the pin's li1 or met1
(knit_regs/checks/pin_tracks.py)."""
from __future__ import annotations

import pytest

from knit_regs.build import GENERATED, specs
from knit_regs import paths
from knit_regs.model import CellRecord, Layout
from knit_regs.tech.pins import POWER_PINS
from knit_regs.checks.pin_tracks import MIN_TRACKS, pin_tracks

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
