"""Placement and routing of hand-built circuits (fast tier: no Magic, netgen or KLayout)."""
import re
from collections import defaultdict

import pytest

from knit_regs.model import Rect
from knit_regs.placement.placer import fingers, place
from knit_regs.routing import base, route
from knit_regs.schematic import netlist
from knit_regs.schematic.netlist import Circuit, Device
from knit_regs.tech import layers as L
from knit_regs.tech import rules as R
from knit_regs.tech import template as T
from knit_regs.tech.pins import RAIL_Y, RAILS

PWR = ["VPWR", "VGND", "VPB", "VNB"]


def N(name, d, g, s, w=420):
    return Device(name, "n", d, g, s, "VNB", w, 150)


def P(name, d, g, s, w=550):
    return Device(name, "p", d, g, s, "VPB", w, 150)


def circuit(name, signals, devices):
    return Circuit(name, signals + PWR, {}, devices)


CIRCUITS = {
    "inv": circuit("inv", ["A", "Y"], [N("MN1", "Y", "A", "VGND"), P("MP1", "Y", "A", "VPWR")]),
    "inv_x4": circuit("inv_x4", ["A", "Y"], [N("MN1", "Y", "A", "VGND", 1680), P("MP1", "Y", "A", "VPWR", 2200)]),
    "buf": circuit("buf", ["A", "X"], [
        N("MN1", "n1", "A", "VGND"), P("MP1", "n1", "A", "VPWR"),
        N("MN2", "X", "n1", "VGND", 840), P("MP2", "X", "n1", "VPWR", 1100)]),
    "nand2": circuit("nand2", ["A", "B", "Y"], [
        N("MNA", "Y", "A", "x"), N("MNB", "x", "B", "VGND"),
        P("MPA", "Y", "A", "VPWR"), P("MPB", "Y", "B", "VPWR")]),
    "latch_core": circuit("latch_core", ["Q", "QB"], [
        N("MN1", "Q", "QB", "VGND"), P("MP1", "Q", "QB", "VPWR"),
        N("MN2", "QB", "Q", "VGND"), P("MP2", "QB", "Q", "VPWR")]),
}

# the 2:1 TG mux and the tri-state inverter with its enable inverter, which the
# router cannot route yet, are rows of docs/unmet.md (netlists in tests/cases/)


def cases():
    return list(CIRCUITS)


# ---------------------------------------------------------------------------
# placement only
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", list(CIRCUITS))
def test_gates_strictly_increase_at_pad_pitch(name):
    pl = place(CIRCUITS[name])
    assert len(pl.gates) == len(pl.slots)
    for a, b in zip(pl.gates, pl.gates[1:]):
        assert b - a >= T.PAD_TO_PAD, f"gates at {a} and {b}"
    assert pl.width % T.SITE_W == 0
    assert all(0 < x < pl.width for x in pl.gates)


@pytest.mark.parametrize("name", list(CIRCUITS))
def test_every_device_placed_once_with_fingers_in_budget(name):
    c = CIRCUITS[name]
    pl = place(c)
    fs = [f for s in pl.slots for f in (s.n, s.p) if f]
    by_dev = defaultdict(list)
    for f in fs:
        wmax = T.N_W_MAX if f.kind == "n" else T.P_W_MAX
        assert f.w <= wmax, f"{f.dev} finger {f.w} nm > {wmax}"
        by_dev[f.dev.rsplit(".", 1)[0]].append(f)
    assert set(by_dev) == {d.name for d in c.devices}
    for d in c.devices:
        got = by_dev[d.name]
        assert sum(f.w for f in got) == d.w, f"{d.name}: fingers {[f.w for f in got]} != W={d.w}"
        assert all(f.kind == d.kind and f.gate == d.g and {f.left, f.right} == {d.s, d.d} for f in got)


def test_wide_nfet_folds_into_four_fingers():
    c = CIRCUITS["inv_x4"]
    fs = [f for f in fingers(c) if f.kind == "n"]
    assert [f.w for f in fs] == [420] * 4
    ps = [f for f in fingers(c) if f.kind == "p"]
    assert [f.w for f in ps] == [550] * 4


# The finger rules: each finger at least diff/tap.2 (0.36 um) and at least the device's
# model minimum (0.42 um, n and p), at most the row's finger width (T.N_W_MAX 0.42 um,
# T.P_W_MAX 0.555 um), on the 5 nm grid.  So an nfet folds only as k x 0.42 um; a pfet
# folds into k fingers when k x 0.42 <= W <= k x 0.555 um.
def _finger_min(kind: str) -> int:
    model = R.NFET_WMIN if kind == "n" else R.PFET_HVT_WMIN
    return max(R.DIFFTAP_2_STDCELL.value, model.value)


def _foldable(kind: str, w: int) -> bool:
    wmax = T.N_W_MAX if kind == "n" else T.P_W_MAX
    lo = _finger_min(kind)
    return w % 5 == 0 and any(k * lo <= w <= k * wmax for k in range(1, w // lo + 1))


ACCEPTED = [("n", 420), ("n", 840), ("n", 1260), ("n", 1680),
            ("p", 420), ("p", 555), ("p", 840), ("p", 1000), ("p", 1110), ("p", 1260), ("p", 1300),
            ("p", 1650), ("p", 1665)]
REFUSED = [("n", 400), ("p", 415),                       # below the model minimum
           ("n", 450), ("n", 850), ("n", 1000), ("n", 1100), ("n", 1265),   # not k x 0.42
           ("p", 560), ("p", 600), ("p", 835),           # between 1 x 0.555 and 2 x 0.42
           ("p", 1115), ("p", 1255)]                     # between 2 x 0.555 and 3 x 0.42


def test_width_table_follows_the_rules():
    """The two lists above are what the finger rules say (a rule change must revisit them)."""
    assert all(_foldable(k, w) for k, w in ACCEPTED), [(k, w) for k, w in ACCEPTED if not _foldable(k, w)]
    assert not any(_foldable(k, w) for k, w in REFUSED), [(k, w) for k, w in REFUSED if _foldable(k, w)]


def _one_device(kind: str, w: int, tmp_path):
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8_hvt"
    bulk, rail = ("VNB", "VGND") if kind == "n" else ("VPB", "VPWR")
    text = (f".subckt odd A Y VPWR VGND VPB VNB\n"
            f"XM1 Y A {rail} {bulk} {model} L=0.15 W={w / 1000} nf=1 m=1\n.ends\n")
    return netlist.parse(text, {}, tmp_path / "odd.sch")


@pytest.mark.parametrize("kind,w", ACCEPTED)
def test_folded_fingers_are_legal_and_sum_to_width(kind, w, tmp_path):
    """A width the rules allow is accepted and folds into legal fingers of the same total."""
    fs = fingers(_one_device(kind, w, tmp_path))
    wmax = T.N_W_MAX if kind == "n" else T.P_W_MAX
    assert all(_finger_min(kind) <= f.w <= wmax for f in fs), f"W={w}: fingers {[f.w for f in fs]}"
    assert all(f.w % 5 == 0 for f in fs), [f.w for f in fs]
    assert sum(f.w for f in fs) == w, f"W={w}: fingers {[f.w for f in fs]}"
    assert len(fs) == -(-w // wmax), f"W={w}: {len(fs)} fingers, not the fewest"


@pytest.mark.parametrize("kind,w", REFUSED)
def test_unfoldable_widths_are_refused(kind, w, tmp_path):
    """A width no legal folding gives is refused by the schematic check, naming the width."""
    with pytest.raises(netlist.SchematicError, match=re.escape(f"W={w / 1000} ")):
        _one_device(kind, w, tmp_path)


def test_nand2_has_no_break():
    assert place(CIRCUITS["nand2"]).breaks == 0


# ---------------------------------------------------------------------------
# routing
# ---------------------------------------------------------------------------
def physical_terminals(pl):
    """net -> set of (kind/row, x): diffusion contacts and gate groups."""
    out = defaultdict(set)
    for c in pl.contacts:
        out[c.net].add((c.kind, c.x))
    for net, xs in base.gate_groups(pl):
        out[net].add(("g", xs[0]))
    return out


@pytest.mark.parametrize("name", cases())
def test_route(name):
    pl = place(CIRCUITS[name])
    rt = route(pl)
    m1 = list(rt.m1)
    assert all(r.layer == L.M1 and r.net for r in m1)
    # every non-supply net with more than one terminal is joined: on met1 or by an li1 crossing
    pr = base.problem(pl)
    terms = pr.terminals
    assert pr.crossing == rt.crossing
    for net, phys in physical_terminals(pl).items():
        if net in RAILS or len(phys) < 2:
            continue
        has_m1 = any(r.net == net for r in m1)
        crossed = len(terms[net]) == 1 and terms[net][0].row == "x" and terms[net][0].x in rt.crossing
        assert has_m1 or crossed, f"{name}: net {net} with terminals {sorted(phys)} is not routed"
    # each terminal of a met1-routed net has an mcon of its net at its row, at one of its places
    for net, ts in terms.items():
        if not any(r.net == net for r in m1):
            continue
        for t in ts:
            xs = {o.x for o in t.options()}
            ys = set(T.M1_ROWS.values()) if t.row == "x" else {T.M1_ROWS[t.row]}
            assert any(v.net == net and (v.x0 + v.x1) // 2 in xs and (v.y0 + v.y1) // 2 in ys
                       for v in rt.mcon), f"{name}: no mcon on {t}"
    # met1.2 between nets, rails included
    rails = [Rect(L.M1, 0, y - T.RAIL_M1_HALF, pl.width, y + T.RAIL_M1_HALF, net) for net, y in RAIL_Y.items()]
    shapes = m1 + rails
    for i, a in enumerate(shapes):
        for b in shapes[i + 1:]:
            if a.net != b.net:
                assert a.spaced(b, R.M1_2.value), f"{name}: met1 {a} and {b} closer than met1.2"
    # mcon.2 between mcons
    for i, a in enumerate(rt.mcon):
        for b in rt.mcon[i + 1:]:
            assert a.spaced(b, R.CT_2.value), f"{name}: mcon {a} and {b} closer than mcon.2"
    # met1 stays inside the cell
    for r in m1:
        assert 0 <= r.x0 and r.x1 <= pl.width, f"{name}: {r} outside the cell (width {pl.width})"


def test_rect_spaced():
    a = Rect("m1", 0, 0, 100, 100, "a")
    assert a.spaced(Rect("m1", 240, 0, 300, 100, "b"), 140)
    assert not a.spaced(Rect("m1", 230, 0, 300, 100, "b"), 140)
    assert not a.spaced(Rect("m1", 198, 198, 300, 300, "b"), 140)   # diagonal: 98*sqrt2 < 140
    assert a.spaced(Rect("m1", 200, 200, 300, 300, "b"), 140)       # 100*sqrt2 >= 140
