"""Generator v2 (CP-SAT placer and router), fast tier: no Magic, netgen or KLayout.

The geometry checks here re-derive the design rules that the router encodes
(spacing per layer between nets, mcon spacing, cell boundary) from the drawn
rectangles, independently of the router's own element model."""
from __future__ import annotations

import itertools

import pytest

from knit_regs import gen2, paths
from knit_regs.placement import rows
from knit_regs.placement.placer import fingers
from knit_regs.routing import cpsat, grid, solution
from knit_regs.model import Rect
from knit_regs.schematic.netlist import Circuit, Device, parse
from knit_regs.tech import rules as R
from knit_regs.tech import template as T
from knit_regs.tools import cores

from test_placer_router import CIRCUITS as _BASE, N, P, PWR, circuit

CIRCUITS = dict(_BASE)
CIRCUITS.update({
    "tinv": circuit("tinv", ["A", "EN", "ENB", "Y"], [
        N("MN1", "n1", "A", "VGND"), N("MN2", "Y", "EN", "n1"),
        P("MP1", "p1", "A", "VPWR"), P("MP2", "Y", "ENB", "p1")]),
})
# the two netlists the first router could not route (tests/cases/*.spice, once rows of docs/unmet.md)
CIRCUITS.update({c: parse((paths.CASES / f"{c}.spice").read_text(), {}, paths.CASES / f"{c}.spice")
                 for c in ("mux2_tg", "tinv_en_inv")})

SPACE = {"li": R.LI_3.value, "m1": R.M1_2.value, "mcon": R.CT_2.value}
MARGIN = {"li": R.LI_3.value // 2, "m1": R.M1_2.value // 2, "mcon": 0}


def merged(rects: list[Rect]) -> list[list[Rect]]:
    """Groups of same-layer, same-net rectangles that touch or overlap (one polygon each)."""
    groups: list[list[Rect]] = []
    for r in rects:
        hit = [g for g in groups if any(o.layer == r.layer and o.net == r.net and touch(o, r) for o in g)]
        new = [r] + [o for g in hit for o in g]
        groups = [g for g in groups if g not in hit] + [new]
    return groups


def touch(a: Rect, b: Rect) -> bool:
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


# every circuit generated once, in the background from the session's start (tests/conftest.py)
# the logic gates with their pads required, as build.py generates every logic cell
LOGIC = tuple(n for n in ("inv", "inv_x4", "buf", "nand2", "nor2") if n in CIRCUITS)
BACKGROUND = {"gen2_circuits": (gen2.generate_all, (CIRCUITS,), {"jobs": cores(), "pads_required": LOGIC})}


@pytest.fixture(scope="module")
def results(background):
    return background("gen2_circuits")


@pytest.fixture(scope="module", params=sorted(CIRCUITS))
def generated(results, request):
    return request.param, results[request.param]


def test_generates(generated):
    """A whole number of sites; the solver time is a figure of docs/unmet.md, not a test."""
    name, res = generated
    assert res.layout.width % T.SITE_W == 0


def test_spacing_between_nets(generated):
    """li1, met1 and mcon shapes of different nets keep the layer's spacing, as do
    separate polygons of one net (a notch is an error to the rule deck too)."""
    name, res = generated
    shapes = [r for r in res.layout.rects if r.layer in SPACE and r.net]
    for layer in SPACE:
        polys = merged([r for r in shapes if r.layer == layer]) if layer != "mcon" else \
            [[r] for r in shapes if r.layer == "mcon"]
        for pa, pb in itertools.combinations(polys, 2):
            for a, b in itertools.product(pa, pb):
                if layer == "mcon" and a == b:
                    continue
                assert a.spaced(b, SPACE[layer]), f"{name}: {layer} {a} and {b} closer than {SPACE[layer]}"


def test_inside_the_cell(generated):
    name, res = generated
    w = res.layout.width
    for r in res.routing.rects:
        assert r.x0 >= MARGIN[r.layer] and r.x1 <= w - MARGIN[r.layer], f"{name}: {r} too near the cell edge"


def test_every_mcon_sits_on_li1_and_met1_of_its_net(generated):
    name, res = generated
    rs = res.layout.rects
    for v in (r for r in rs if r.layer == "mcon" and r.y0 > 0 and r.y1 < T.HEIGHT):
        for layer in ("li", "m1"):
            assert any(o.layer == layer and o.net == v.net and o.x0 <= v.x0 and v.x1 <= o.x1
                       and o.y0 <= v.y0 and v.y1 <= o.y1 for o in rs), f"{name}: {v} not on {layer}"


def test_pin_pads_on_the_block_routers_via1_grid(generated):
    """Each pin pad is centred where OpenROAD lands via1 on its grid (issue 17): x on a met2
    track, y on a met1 track line, from the kit's pitches and the site; a pad off the met2
    grid left the router a met1 jog between the cell's wires.  Logic cells (generated with their
    pads required, as build.py generates them) have every pad."""
    name, res = generated
    m2_off, m2_pitch = T.KIT_TRACKS["met2"]["x"]
    m1_off, m1_pitch = T.TRACKS_MET1["y"]
    assert m2_pitch == T.SITE_W                  # the cell edge is on the met2 grid's phase
    for pin, pad in res.routing.pin_pads.items():
        cx, cy = (pad.x0 + pad.x1) // 2, (pad.y0 + pad.y1) // 2
        assert (cx - m2_off) % m2_pitch == 0, f"{name}/{pin}: pad centre x {cx} off the met2 tracks"
        assert (cy - m1_off) % m1_pitch == 0, f"{name}/{pin}: pad centre y {cy} off the met1 tracks"
        assert (T.HEIGHT - cy - m1_off) % m1_pitch == 0          # and in a mirrored row
    if name in ("inv", "nand2", "nor2"):
        assert res.pin_pads and set(res.routing.pin_pads) == set(CIRCUITS[name].signal_ports)


def test_dead_end_stubs_are_pruned():
    """A wire whose far node carries nothing else and is no terminal leads nowhere: the
    router drops it, and the stub of two wires beyond it; wires between terminals stay."""
    def node(c, r):
        return ("m1", c, r)

    def wire(a, b):
        return grid.Elem("wire", "m1", (a, b), (0, 0, 1, 1))
    a, b, c, d, e = node(0, "g"), node(1, "g"), node(2, "g"), node(1, "c"), node(1, "p")
    elems = [grid.Elem("node", "m1", (v,), (0, 0, 1, 1)) for v in (a, b, c, d, e)]
    elems += [wire(a, b), wire(b, c), wire(b, d), wire(d, e)]
    chosen = {("X", i) for i in range(len(elems))}
    kept = solution.prune_stubs(elems, chosen, anchors={("X", a), ("X", c)})
    assert {elems[i].nodes for _, i in kept} == {(a,), (b,), (c,), (a, b), (b, c)}
    assert solution.prune_stubs(elems, chosen, anchors={("X", a), ("X", e)}) == chosen - {("X", 2), ("X", 6)}


def test_deterministic(results):
    """The same input gives the same layout, rectangle for rectangle (here and in the
    background process that generated the circuits first)."""
    a = results["tinv"].layout
    b = gen2.generate(CIRCUITS["tinv"]).layout
    assert a.width == b.width and a.rects == b.rects and [l.rect for l in a.labels] == [l.rect for l in b.labels]


@pytest.mark.parametrize("name", ["mux2_tg", "tinv_en_inv"])
def test_former_router_failures_route(results, name):
    """The two netlists the first router could not route (its strict xfails, then rows of
    docs/unmet.md), as tests/cases/<name>.spice gives them."""
    assert results[name].routing.nets


def test_split_gate_columns_are_staggered(results):
    """A tri-state inverter's EN (n only) and ENB (p only) gates get separate columns and pads."""
    pl = results["tinv"].placement
    by_net = {g.net: g for g in pl.groups}
    assert abs(by_net["EN"].pad - by_net["ENB"].pad) >= T.G2_PAD_TO_PAD
    halves = [s for s in pl.slots if (s.n is None) != (s.p is None)]
    assert halves, "no half column for the split gate"


def test_place_x_keeps_the_template_pitches():
    c = CIRCUITS["nand2"]
    fs = fingers(c)
    pl = rows.place_x(c, rows.orders(c, fs)[0], fs)
    pads = sorted(g.pad for g in pl.groups)
    assert all(b - a >= T.G2_PAD_TO_PAD for a, b in zip(pads, pads[1:]))
    for ct in pl.contacts:
        assert all(abs(ct.x - g) >= T.G2_CONTACT_TO_GATE for g in pl.gates)


def test_unroutable_names_cell_and_net(monkeypatch):
    """With no room to widen and a single order, the TG mux cannot be routed: the
    error names the cell and a net, and no layout is returned."""
    monkeypatch.setattr(gen2, "MAX_EXTRA_SITES", 0)
    monkeypatch.setattr(gen2, "ORDERS", 1)
    with pytest.raises(cpsat.RoutingError) as e:
        gen2.generate(CIRCUITS["mux2_tg"])
    msg = str(e.value)
    assert msg.startswith("mux2_tg:") and "net " in msg


def test_single_device_rom_bit():
    c = Circuit("rom", ["WL", "BL"] + PWR, {}, [Device("MN1", "n", "BL", "WL", "VGND", "VNB", 420, 150)])
    res = gen2.generate(c)
    assert res.layout.width == 3 * T.SITE_W



def _ring(x0: int, y0: int, x1: int, y1: int, w: int = 140) -> list[Rect]:
    """A met1 ring of net n around the hole (x0, y0)-(x1, y1)."""
    return [Rect("m1", x0 - w, y0 - w, x1 + w, y0, "n"), Rect("m1", x0 - w, y1, x1 + w, y1 + w, "n"),
            Rect("m1", x0 - w, y0, x0, y1, "n"), Rect("m1", x1, y0, x1 + w, y1, "n")]


def test_each_hole_below_m1_7_is_filled_by_its_own_area():
    """m1.7 (hole area >= 0.14 um^2): one polygon with two holes, 5 nm-steps either side of the
    limit; only the small one is filled, whatever the other's area."""
    limit = R.M1_7.value
    small = _ring(0, 0, 200, limit // 200 - 5)                 # 0.139 um^2: filled
    big = _ring(1000, 0, 1200, limit // 200 + 5)               # 0.141 um^2: kept
    bar = [Rect("m1", 0, -140, 1200, 0, "n")]                  # joins the two rings into one polygon
    fill = solution.close_holes(small + big + bar)
    assert fill and all(r.x0 >= 0 and r.x1 <= 200 for r in fill)
    assert sum((r.x1 - r.x0) * (r.y1 - r.y0) for r in fill) == 200 * (limit // 200 - 5)
    assert not solution.close_holes(_ring(0, 0, 200, limit // 200 + 5))


def _near_pairs_by_every_pair(elems, ids, spacing):
    """The reference the sweep replaced: every pair compared (O(n^2))."""
    out = []
    for i, j in itertools.combinations(ids, 2):
        d, over = grid.gap(elems[i].rect, elems[j].rect)
        if d < spacing and not set(elems[i].nodes) & set(elems[j].nodes):
            out.append((i, j, d, over))
    return out


@pytest.mark.parametrize("name", ["nand2", "tinv", "mux2_tg"])
def test_rule_table_by_sweep_equals_every_pair(name):
    """The pairwise rule table that the x-sorted sweep builds is the one comparing every pair
    gives, pair for pair and in the same order (so the model is the same), on each layer."""
    c = CIRCUITS[name]
    fs = fingers(c)
    pl = rows.place_x(c, rows.orders(c, fs)[0], fs, extra_sites=1)
    elems = grid.build_grid(pl, {"VGND", "VPWR"})
    for layer in ("li", "m1", "mcon"):
        ids = [i for i, e in enumerate(elems) if e.layer == layer]
        swept = grid.near_pairs(elems, ids, SPACE[layer])
        assert swept and swept == _near_pairs_by_every_pair(elems, ids, SPACE[layer]), layer


def _renamed(pl: rows.Placement2, names: dict) -> rows.Placement2:
    import copy
    out = copy.deepcopy(pl)
    out.contacts = [rows.Contact(c.kind, names.get(c.net, c.net), c.x) for c in pl.contacts]
    for g in out.groups:
        g.net = names.get(g.net, g.net)
    return out


def test_placements_alike_up_to_net_names_are_routed_once():
    """Two placements that differ only by the names of two pins (A and B of a NAND swapped)
    are one routing problem; a pin renamed to an internal net, or one contact moved by 5 nm,
    is another."""
    c = CIRCUITS["nand2"]
    fs = fingers(c)
    pl = rows.place_x(c, rows.orders(c, fs)[0], fs)
    ports = {"A", "B", "Y"}
    form = gen2.routing_form(pl, ports)
    assert gen2.routing_form(_renamed(pl, {"A": "B", "B": "A"}), ports) == form
    assert gen2.routing_form(_renamed(pl, {"A": "x"}), ports) != form
    moved = _renamed(pl, {})
    moved.contacts[1] = rows.Contact(moved.contacts[1].kind, moved.contacts[1].net, moved.contacts[1].x + 5)
    assert gen2.routing_form(moved, ports) != form


def _fake_router(monkeypatch, routes) -> list:
    """gen2.route replaced: a placement routes where ``routes(placement, ports)``; the calls
    are recorded as (sites, first contact's net, pads)."""
    calls = []

    def fake(pl, time_limit, ports=()):
        calls.append((pl.sites, pl.contacts[0].net, bool(ports)))
        if not routes(pl, ports):
            raise cpsat.RoutingError(f"{pl.cell}: cannot route net x", 1.0)
        return solution.Routing2([], [], work=1.0, width=pl.width)
    monkeypatch.setattr(gen2, "route", fake)
    monkeypatch.setattr(gen2, "draw", lambda circ, pl, rt: None)
    return calls


def test_a_placement_renamed_is_routed_once_per_width(monkeypatch):
    """Of the placements of one width, each routing form is routed once: a copy with two
    pins' names swapped is not routed again."""
    c = CIRCUITS["nand2"]
    fs = fingers(c)
    pl = rows.place_x(c, rows.orders(c, fs)[0], fs)
    ports = {"A", "B", "Y"}
    twin = _renamed(pl, {"A": "B", "B": "A"})
    cands = [(0, 0, pl, gen2.routing_form(pl, ports)), (1, 0, twin, gen2.routing_form(twin, ports))]
    calls = _fake_router(monkeypatch, lambda p, pads: False)
    assert gen2._Search(2.0).at(cands, ports) is None
    assert len(calls) == 1


@pytest.mark.parametrize("routes_from", [0, 1, 2])
def test_width_search_goes_up_from_the_narrowest_and_stops_at_the_first_that_routes(monkeypatch, routes_from):
    """The widths are routed from the narrowest placement up; the first width at which a
    placement routes is kept, and no wider one is tried.  Pads are required here, so every
    routing asks for them."""
    c = CIRCUITS["nand2"]
    narrowest = min(gen2.placements(c)) // T.SITE_W
    calls = _fake_router(monkeypatch, lambda p, pads: p.sites >= narrowest + routes_from)
    res = gen2.generate(c, pads_required=True)
    assert res.placement.sites == narrowest + routes_from
    widths = [s for s, _, _ in calls]
    assert widths == sorted(widths) and widths[0] == narrowest and widths[-1] == narrowest + routes_from
    assert all(pads for _, _, pads in calls)


def test_a_test_circuit_without_room_for_pads_is_drawn_without_at_its_width(monkeypatch):
    """A circuit that may do without pads (a test circuit) routes without them at a width where
    no placement routes with them, and is never drawn wider for its pads."""
    c = CIRCUITS["nand2"]
    narrowest = min(gen2.placements(c)) // T.SITE_W
    _fake_router(monkeypatch, lambda p, pads: not pads or p.sites >= narrowest + 2)
    res = gen2.generate(c)
    assert res.placement.sites == narrowest and not res.pin_pads
