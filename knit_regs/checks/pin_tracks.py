"""Pin access inside a cell: the met1 track lines on which a router can reach a pin.

A track line counts when an mcon fits wholly on one of the pin's li1 or met1
shapes along it (horizontal lines at the template's met1 y tracks, vertical at
its x tracks).  Issue 9 asks for at least two per signal pin.
"""
from __future__ import annotations

from ..model import Layout, Rect
from ..tech import layers as L
from ..tech import rules as R
from ..tech import template as T

MIN_TRACKS = 2


def tracks_spanned(shapes: list[Rect], width: int) -> set[tuple[str, int]]:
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


def pin_tracks(lay: Layout, signals: list[str]) -> dict[str, set[tuple[str, int]]]:
    """Signal pin -> the track lines its li1 and met1 shapes span."""
    return {p: tracks_spanned([r for r in lay.rects if r.layer in (L.LI, L.M1) and r.net == p], lay.width)
            for p in signals}


def short_pins(lay: Layout, signals: list[str]) -> list[str]:
    """Pins reachable on fewer than MIN_TRACKS track lines."""
    return [p for p, t in pin_tracks(lay, signals).items() if len(t) < MIN_TRACKS]
