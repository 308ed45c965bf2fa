"""Pin access inside a cell: the met1 track lines on which a router can reach a pin.

A track line counts when an mcon fits wholly on one of the pin's li1 or met1
shapes along it (horizontal lines at the template's met1 y tracks, vertical at
its x tracks).  Issue 9 asks for at least two per signal pin.

An access window (issue 18) is a point of the block router's via1 grid (a site
centre on a met1 track line) where a via1 pad (``T.G2_PIN_PAD_HALF``) overlaps the
pin's met1 by met1.1 one way, with every other net's met1 at least met1.2 away:
OpenROAD's via1 lands there in every orientation.  The generator's model keeps
``routing.grid.ACCESS_POINTS`` of them per pin; this counts them on the drawn layout.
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


def _square_gap(a: Rect, b: tuple[int, int, int, int]) -> int:
    return max(b[0] - a.x1, a.x0 - b[2], b[1] - a.y1, a.y0 - b[3], 0)


def access_windows(lay: Layout, pin: str) -> list[tuple[int, int]]:
    """(x, y) of the via1 grid points where a pad fits on ``pin``'s met1 (see above)."""
    hx, hy = T.G2_PIN_PAD_HALF
    w = R.M1_1.value
    m1 = [r for r in lay.rects if r.layer == L.M1]
    out = []
    for y in sorted(set(T.G2_PIN_PAD_Y.values())):
        for x in T.pin_pad_xs(lay.width):
            box = (x - hx, y - hy, x + hx, y + hy)
            over = [(min(r.x1, box[2]) - max(r.x0, box[0]), min(r.y1, box[3]) - max(r.y0, box[1]))
                    for r in m1 if r.net == pin]
            if any(ox > 0 and oy > 0 and (ox >= w or oy >= w) for ox, oy in over) and \
                    all(_square_gap(r, box) >= R.M1_2.value for r in m1 if r.net != pin):
                out.append((x, y))
    return out
