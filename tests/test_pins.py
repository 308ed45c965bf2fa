"""Every signal pin of every logic cell spans at least two met1 routing tracks:
track lines (either direction) along which an mcon fits wholly on the pin's li1."""
from __future__ import annotations

import pytest

from knit_regs.build import GENERATED, specs
from knit_regs.layout.draw import draw
from knit_regs.placement.placer import place
from knit_regs.routing import route
from knit_regs.schematic import xschem
from knit_regs.schematic.netlist import parse
from knit_regs.tech import layers as L
from knit_regs.tech import rules as R
from knit_regs.tech import template as T

LOGIC = [s for s in specs() if s.kind in GENERATED]


def tracks_spanned(shapes, width: int) -> set[tuple[str, int]]:
    """met1 track lines (horizontal 'y' or vertical 'x') along which an mcon fits on the shapes."""
    h = R.CT_1.value // 2
    x0, px = T.TRACKS_MET1["x"]
    y0, py = T.TRACKS_MET1["y"]
    out = set()
    for r in shapes:
        if r.x1 - r.x0 >= 2 * h:
            out |= {("y", y) for y in range(y0, T.HEIGHT, py) if r.y0 <= y - h and y + h <= r.y1}
        if r.y1 - r.y0 >= 2 * h:
            out |= {("x", x) for x in range(x0, width, px) if r.x0 <= x - h and x + h <= r.x1}
    return out


@pytest.mark.parametrize("spec", LOGIC, ids=[s.name for s in LOGIC])
def test_signal_pins_have_two_access_points(spec, tmp_path):
    ref = xschem.instantiate(xschem.lvs_netlist(spec.sch, tmp_path), dict(spec.params), spec.name)
    circ = parse(ref, dict(spec.params), spec.sch)
    pl = place(circ)
    lay = draw(circ, pl, route(pl))
    for pin in circ.signal_ports:
        li = [r for r in lay.rects if r.layer == L.LI and r.net == pin]
        assert li, f"{spec.name}: pin {pin} has no li1 shape"
        spanned = tracks_spanned(li, lay.width)
        assert len(spanned) >= 2, f"{spec.name}: pin {pin} spans only {sorted(spanned)}"
