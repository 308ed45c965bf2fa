"""Decap cells drawn on li1 only, so that they may be inserted after routing.

Two constructions, told apart by the schematic's devices:

pair: one nfet gated by VPWR (source and drain on VGND) and one pfet gated
by VGND (source and drain on VPWR).  The n device sits at the left, the p device
to its right; their gate bars share the gate-contact row, PAD_TO_PAD apart.  The
n-gate bar reaches up to the VPWR rail on li1 at its left end, the p-gate bar
down to the VGND rail at its right end: the two li1 paths never cross, so no
met1 is needed outside the rails (the rails' own mcons are the only vias).

ncap: one nfet gated by VPWR, source and drain on VGND, as a MOS capacitor in
two sites (tests/cases/decap_n.sch, knit_decap_2; not released: it leaks nothing
in the models, see docs/unmet.md).  Its gate crosses the n band as every
gate of the row (W along y), but it borders a source/drain strip at its left only:
its right edge, top and bottom are poly end-caps, so no second contact column is
needed.  The poly leaves the gate upwards to one contact in the gate-contact row
and runs right to the cell edge: beside its own mirror image it merges (one net),
beside any other cell it clears that cell's POLY_EDGE_MIN.  (A pfet drawn so would
put its hvtp, which Magic grows HVTP 0.18 um around the gate, past the cell edge.)
Why one site cannot hold a decap is in docs/template.md.
"""
from __future__ import annotations

from ..model import Layout
from ..schematic.netlist import Circuit, SchematicError
from ..tech import layers as L
from ..tech import pins as P
from ..tech import rules as R
from ..tech import template as T
from .draw import frame, power_labels

H = T.HEIGHT
HL = R.LICON_1.value // 2          # half a licon
HG = R.POLY_1A.value // 2          # half a gate
LIW = R.LI_1.value
PITCH = 2 * T.CONTACT_TO_GATE      # contact to contact along one diffusion run
FIRST_CONTACT = T.DIFF_EDGE_MARGIN + T.DIFF_END   # first contact centre: diffusion 0.14 from the edge


# ncap: the gate runs across the n band (W along y, as every gate of the row) and
# borders one source/drain strip at its left; its right edge, top and bottom are
# poly end-caps.  Magic measures an end-cap edge's depth into a standard-cell gate
# as a width, so L >= diff/tap.2.
NCAP_SD = max(R.POLY_7.value, R.LICON_5A.value + R.LICON_1.value + R.LICON_11_STDCELL.value)  # 260
NCAP_GATE_X0 = T.DIFF_EDGE_MARGIN + NCAP_SD                                  # 400
assert T.POLY_EDGE_MIN >= R.POLY_2.value     # poly at the right edge clears any other cell's poly


def _device(circ: Circuit, kind: str, gate: str, sd: str):
    devs = [d for d in circ.devices if d.kind == kind]
    if len(devs) != 1:
        raise SchematicError(f"{circ.source}: a decap has one {kind}fet, found {len(devs)}")
    d = devs[0]
    if d.g != gate or {d.d, d.s} != {sd}:
        raise SchematicError(f"{circ.source}: decap {kind}fet {d.name} must have its gate on {gate} "
                             f"and source/drain on {sd}")
    return d


def _is_ncap(circ: Circuit) -> bool:
    return [d.kind for d in circ.devices] == ["n"]


def _pair(circ: Circuit):
    nf = _fingers(circ, _device(circ, "n", P.VPWR, P.VGND), "n")
    pf = _fingers(circ, _device(circ, "p", P.VGND, P.VPWR), "p")
    return nf, pf


def _fingers(circ: Circuit, d, kind: str) -> list[int]:
    if d.l != R.POLY_1A.value:
        raise SchematicError(f"{circ.source}: decap {kind}fet {d.name} L={d.l / 1000} um; the pair's gates "
                             f"are L={R.POLY_1A.value / 1000} um")
    fingers = T.finger_widths(d.w, kind)
    if fingers is None or len(set(fingers)) != 1:
        raise SchematicError(f"{circ.source}: decap {kind}fet {d.name} W={d.w / 1000} um does not fold "
                             f"into equal fingers")
    return fingers


def min_width(n_fingers: int, p_fingers: int) -> int:
    last_n_gate = FIRST_CONTACT + T.CONTACT_TO_GATE + PITCH * (n_fingers - 1)
    last_p_gate = last_n_gate + T.PAD_TO_PAD + PITCH * (p_fingers - 1)
    return last_p_gate + T.CONTACT_TO_GATE + T.DIFF_END + T.DIFF_EDGE_MARGIN


def ncap_min_width(l: int) -> int:
    """Cell width (nm) an ncap of gate length l needs: its diffusion keeps the row's
    edge margin at both sides."""
    return NCAP_GATE_X0 + l + T.DIFF_EDGE_MARGIN


def _ncap(circ: Circuit):
    d = _device(circ, "n", P.VPWR, P.VGND)
    if not (R.NFET_WMIN.value <= d.w <= T.N_W_MAX and d.l >= R.DIFFTAP_2_STDCELL.value):
        raise SchematicError(f"{circ.source}: ncap nfet {d.name} W={d.w / 1000} L={d.l / 1000} um; the n band "
                             f"holds W of {R.NFET_WMIN.value / 1000} to {T.N_W_MAX / 1000} um, and an "
                             f"end-cap edge needs L >= {R.DIFFTAP_2_STDCELL.value / 1000} um (diff/tap.2)")
    return d


def sites_needed(circ: Circuit) -> int:
    """The fewest sites that hold this decap's devices."""
    if _is_ncap(circ):
        return T.width_in_sites(ncap_min_width(_ncap(circ).l))
    nf, pf = _pair(circ)
    return T.width_in_sites(min_width(len(nf), len(pf)))


def draw(circ: Circuit, sites: int) -> Layout:
    if _is_ncap(circ):
        return _draw_ncap(circ, sites)
    nf, pf = _pair(circ)
    width = sites * T.SITE_W
    need = min_width(len(nf), len(pf))
    if need > width:
        raise SchematicError(f"{circ.source}: decap needs {need / 1000} um, {sites} sites give {width / 1000}")
    lay = frame(circ.name, width)
    lay.lef_class = "CORE SPACER"
    n_gates = [FIRST_CONTACT + T.CONTACT_TO_GATE + PITCH * i for i in range(len(nf))]
    p0 = n_gates[-1] + T.PAD_TO_PAD
    p_gates = [p0 + PITCH * i for i in range(len(pf))]
    for kind, gates, fingers, net, gnet in (("n", n_gates, nf, P.VGND, P.VPWR), ("p", p_gates, pf, P.VPWR, P.VGND)):
        w = fingers[0]
        dy = (T.N_DIFF_TOP - w, T.N_DIFF_TOP) if kind == "n" else (T.P_DIFF_BOT, T.P_DIFF_BOT + w)
        contacts = [g - T.CONTACT_TO_GATE for g in gates] + [gates[-1] + T.CONTACT_TO_GATE]
        lay.add(L.NDIFF if kind == "n" else L.PDIFF, contacts[0] - T.DIFF_END, dy[0],
                contacts[-1] + T.DIFF_END, dy[1])
        licon = T.N_LICON if kind == "n" else T.P_LICON
        stripe = (0, T.N_LI[1]) if kind == "n" else (T.P_LI[0], H)
        for x in contacts:
            lay.add(L.NDC if kind == "n" else L.PDC, x - HL, licon[0], x + HL, licon[1], net)
            lay.add(L.LI, x - LIW // 2, stripe[0], x + LIW // 2, stripe[1], net)
        # gates: poly over the diffusion, a poly pad and a contact in the gate row
        py = ((dy[0] - R.POLY_8.value, T.GATE_POLY_Y[1]) if kind == "n"
              else (T.GATE_POLY_Y[0], dy[1] + R.POLY_8.value))
        for g in gates:
            lay.add(L.POLY, g - HG, py[0], g + HG, py[1], gnet)
            lay.add(L.NGATE if kind == "n" else L.PGATE, g - HG, dy[0], g + HG, dy[1])
            lay.add(L.POLYC, g - HL, T.GATE_LICON_BOT, g + HL, T.GATE_LICON_TOP, gnet)
        lay.add(L.POLY, gates[0] - T.GATE_POLY_HALF, T.GATE_POLY_Y[0], gates[-1] + T.GATE_POLY_HALF,
                T.GATE_POLY_Y[1], gnet)
        bar = (gates[0] - T.GATE_LI_HALF, gates[-1] + T.GATE_LI_HALF)
        lay.add(L.LI, bar[0], T.GATE_LI[0], bar[1], T.GATE_LI[1], gnet)
        # the bar's own li1 path to its rail: up at the left end (n), down at the right end (p)
        if kind == "n":
            lay.add(L.LI, bar[0], T.GATE_LI[0], bar[0] + LIW, H, gnet)
        else:
            lay.add(L.LI, bar[1] - LIW, 0, bar[1], T.GATE_LI[1], gnet)
    power_labels(lay, circ.ports)
    return lay


def _draw_ncap(circ: Circuit, sites: int) -> Layout:
    d = _ncap(circ)
    width = sites * T.SITE_W
    if ncap_min_width(d.l) > width:
        raise SchematicError(f"{circ.source}: ncap {d.name} needs {ncap_min_width(d.l) / 1000} um, {sites} sites "
                             f"give {width / 1000}")
    lay = frame(circ.name, width)
    lay.lef_class = "CORE SPACER"
    y0, y1 = T.N_DIFF_TOP - d.w, T.N_DIFF_TOP
    gx1 = NCAP_GATE_X0 + d.l
    lay.add(L.NDIFF, T.DIFF_EDGE_MARGIN, y0, gx1, y1)
    # the gate and its poly: end-caps above and below, to the cell's right edge
    # (beside its own mirror image it merges, one net), up to one poly contact
    lay.add(L.POLY, NCAP_GATE_X0, y0 - R.POLY_8.value, width, y1 + R.POLY_8.value, P.VPWR)
    lay.add(L.NGATE, NCAP_GATE_X0, y0, gx1, y1)
    gc = (NCAP_GATE_X0 + gx1) // 2
    lay.add(L.POLY, gc - T.GATE_POLY_HALF, y1, gc + T.GATE_POLY_HALF, T.GATE_POLY_Y[1], P.VPWR)
    lay.add(L.POLYC, gc - HL, T.GATE_LICON_BOT, gc + HL, T.GATE_LICON_TOP, P.VPWR)
    lay.add(L.LI, gc - LIW // 2, T.GATE_LICON_BOT - R.LI_5.value, gc + LIW // 2, H, P.VPWR)
    # the source/drain strip: one licon at its bottom, li1 down to the VGND rail
    sx = T.DIFF_EDGE_MARGIN + R.LICON_5A.value + HL
    c0 = y0 + R.LICON_5C.value
    lay.add(L.NDC, sx - HL, c0, sx + HL, c0 + R.LICON_1.value, P.VGND)
    lay.add(L.LI, sx - LIW // 2, 0, sx + LIW // 2, c0 + R.LICON_1.value + R.LI_5.value, P.VGND)
    power_labels(lay, circ.ports)
    return lay
