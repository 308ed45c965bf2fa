"""Cells without a transistor graph: well taps and fillers, on the row frame."""
from __future__ import annotations

from ..model import Layout
from ..schematic.netlist import Circuit, SchematicError
from ..tech import layers as L
from ..tech import pins as P
from ..tech import rules as R
from ..tech import template as T
from .draw import frame, power_labels

# cells drawn here, by the schematic's knit_kind, and the ports each must have
KINDS = ("tap", "fill")
REQUIRED_PORTS = {"fill": P.POWER_PINS, "tap": P.RAILS}

HALF = R.LICON_1.value // 2
# Tap implants: psdm from the VGND edge up to nsdm.1 below the logic cells' psdm
# band, nsdm above.  Beside a logic cell (nsdm below IMPLANT_Y, psdm above) the
# same layers then overlap by nsdm.1 or keep psdm.1 apart, never meet at a corner.
TAP_PSDM_TOP = T.IMPLANT_Y - R.NSDM_1.value                       # 745
# the mirrored row's nsdm reaches IMPLANT_OVER_RAIL into this row: keep the tap out of it
_P_TAP = (T.IMPLANT_OVER_RAIL, TAP_PSDM_TOP - R.PSD_5A.value)     # p-tap diffusion, y
_P_MID = (_P_TAP[0] + _P_TAP[1]) // 2 // 5 * 5
P_TAP_LICON = (_P_MID - R.LICON_1.value // 2, _P_MID + R.LICON_1.value // 2)
_TAP_ENC = T.TAP_LICON_ENC
N_TAP_LICON = (T.IMPLANT_Y + R.NSD_5A.value + _TAP_ENC,
               T.IMPLANT_Y + R.NSD_5A.value + _TAP_ENC + R.LICON_1.value)
assert _TAP_ENC >= R.LICON_7.value and min(P_TAP_LICON[0] - _P_TAP[0], _P_TAP[1] - P_TAP_LICON[1]) >= R.LICON_7.value
assert _P_TAP[1] + R.DIFFTAP_11.value <= T.NWELL_Y
assert N_TAP_LICON[0] - _TAP_ENC >= T.NWELL_Y + R.DIFFTAP_10.value
assert R.LICON_1.value * (R.LICON_1.value + 2 * _TAP_ENC) >= R.PSD_10B.value

def draw_special(kind: str, circ: Circuit, sites: int) -> Layout:
    if circ.devices:
        raise SchematicError(f"{circ.source}: a {kind} cell has no transistors, found {len(circ.devices)}")
    width = sites * T.SITE_W
    if kind == "tap":
        lay = _tap(circ.name, width)
        lay.lef_class = "CORE WELLTAP"
    elif kind == "fill":
        lay = frame(circ.name, width, implants=False)
        lay.lef_class = "CORE SPACER"
    else:
        raise SchematicError(f"{circ.source}: unknown knit_kind '{kind}' (logic, tap or fill)")
    power_labels(lay, circ.ports)
    return lay


def _tap(name: str, width: int) -> Layout:
    """One p-tap (to VGND) and one n-tap (to VPWR) per site, at the site centre."""
    lay = frame(name, width, implants=False)
    lay.hints[L.HINT_PSDM] = [(0, -T.IMPLANT_OVER_RAIL, width, TAP_PSDM_TOP)]
    lay.hints[L.HINT_NSDM] = [(0, TAP_PSDM_TOP, width, T.HEIGHT + T.IMPLANT_OVER_RAIL)]
    for x in range(T.SITE_W // 2, width, T.SITE_W):
        for diff, cont, (c0, c1), (d0, d1), net in (
                (L.PTAP, L.PTAPC, P_TAP_LICON, _P_TAP, P.VGND),
                (L.NTAP, L.NTAPC, N_TAP_LICON, (N_TAP_LICON[0] - _TAP_ENC, N_TAP_LICON[1] + _TAP_ENC), P.VPWR)):
            lay.add(diff, x - HALF, d0, x + HALF, d1, net)
            lay.add(cont, x - HALF, c0, x + HALF, c1, net)
            y0, y1 = (0, c1 + R.LI_5.value) if net == P.VGND else (c0 - R.LI_5.value, T.HEIGHT)
            lay.add(L.LI, x - R.LI_1.value // 2, y0, x + R.LI_1.value // 2, y1, net)
    return lay
