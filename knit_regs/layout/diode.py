"""The antenna diode cell: one sky130_fd_pr__diode_pw2nd_05v5 (n+ diffusion in
the p-well, anode VNB, cathode the DIODE pin), drawn in the n band of the row.

The diffusion is as tall as the widest n finger and as wide as the schematic's
area asks; its perimeter must then equal the schematic's.  A row of diffusion
contacts joins it to an li1 pad, which rises as a stripe to the 1.53 um met1
track so that a router finds the pin on several tracks.  Only li1 below the rails.
"""
from __future__ import annotations

from ..model import Label, Layout
from ..schematic.netlist import Circuit, SchematicError
from ..tech import layers as L
from ..tech import pins as P
from ..tech import rules as R
from ..tech import template as T
from .draw import frame, power_labels

HL = R.LICON_1.value // 2


def _snap(v: float) -> int:
    return int(round(v / 5)) * 5


def draw(circ: Circuit, sites: int) -> Layout:
    if circ.devices or len(circ.diodes) != 1:
        raise SchematicError(f"{circ.source}: a diode cell has one diode and no transistors")
    d = circ.diodes[0]
    if d.anode != P.VNB or d.cathode not in circ.signal_ports:
        raise SchematicError(f"{circ.source}: diode {d.name} must have its anode on VNB and its cathode on a pin")
    h = T.N_W_MAX
    w = _snap(d.area * 1e6 / h)
    if abs(2 * (w + h) / 1000 - d.perim) > 0.01 * d.perim:
        raise SchematicError(f"{circ.source}: diode {d.name} area {d.area} um^2 on a {h / 1000} um tall "
                             f"diffusion has perimeter {2 * (w + h) / 1000} um, not {d.perim}")
    width = sites * T.SITE_W
    x0 = (width - w) // 2 // 5 * 5
    if x0 < T.DIFF_EDGE_MARGIN:
        raise SchematicError(f"{circ.source}: diode {d.name} {w / 1000} um wide does not fit {sites} sites")
    lay = frame(circ.name, width)
    lay.lef_class = "CORE ANTENNACELL"
    y0, y1 = T.N_DIFF_TOP - h, T.N_DIFF_TOP
    lay.add(L.NDIODE, x0, y0, x0 + w, y1, d.cathode)
    pitch = R.LICON_1.value + R.LICON_2.value
    n = (w - 2 * R.LICON_5C.value - R.LICON_1.value) // pitch + 1
    cx = [x0 + w // 2 + (i - (n - 1) / 2) * pitch for i in range(n)]
    cx = [_snap(x) for x in cx]
    for x in cx:
        lay.add(L.NDIODEC, x - HL, T.N_LICON[0], x + HL, T.N_LICON[1], d.cathode)
    pad = lay.add(L.LI, cx[0] - HL, T.N_LI[0], cx[-1] + HL, T.N_LI[1], d.cathode)
    mid = _snap(x0 + w / 2)
    lay.add(L.LI, mid - R.LI_1.value // 2, T.N_LI[0], mid + R.LI_1.value // 2, T.P_LI[1], d.cathode)
    lay.labels.append(Label(d.cathode, L.LI, pad, circ.ports.index(d.cathode) + 1, "input", "signal"))
    power_labels(lay, circ.ports)
    return lay
