"""Euler trails over one diffusion graph, and slot ordering over both (fast tier)."""
import itertools
from collections import Counter, defaultdict

import pytest

from knit_regs.placement import euler
from knit_regs.placement.euler import Finger, Slot, count_breaks, order, trails


# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------
def _components(edges):
    adj = defaultdict(set)
    for u, v, _ in edges:
        adj[u].add(v)
        adj[v].add(u)
    seen, comps = set(), []
    for v in sorted(adj):
        if v in seen:
            continue
        comp, stack = set(), [v]
        while stack:
            x = stack.pop()
            if x not in comp:
                comp.add(x)
                stack.extend(adj[x])
        seen |= comp
        comps.append(comp)
    return comps


def expected_trails(edges) -> int:
    deg = Counter()
    for u, v, _ in edges:
        deg[u] += 1
        deg[v] += 1
    return sum(max(1, sum(1 for x in c if deg[x] % 2) // 2) for c in _components(edges))


def check_cover(edges, ts):
    """Every edge exactly once, in its own orientation or flipped; each trail a connected walk."""
    by_label = {lab: (u, v) for u, v, lab in edges}
    walked = [lab for t in ts for _, _, lab in t]
    assert sorted(walked) == sorted(by_label), f"edges covered {walked}, expected each of {sorted(by_label)} once"
    for t in ts:
        assert t, "empty trail"
        for a, b, lab in t:
            assert (a, b) in (by_label[lab], by_label[lab][::-1]), f"edge {lab} walked as {a}-{b}"
        for (_, b, _), (c, _, _) in zip(t, t[1:]):
            assert b == c, f"trail {t} is not a walk"
    assert len(ts) == expected_trails(edges)


# ---------------------------------------------------------------------------
# trails()
# ---------------------------------------------------------------------------
def test_inverter_chain_n_graph_is_one_trail():
    edges = [("Y1", "VGND", "MN1"), ("Y2", "VGND", "MN2")]
    ts = trails(edges)
    check_cover(edges, ts)
    assert len(ts) == 1


def test_nand2_series_and_parallel_are_one_trail_each():
    n = [("Y", "x", "MNA"), ("x", "VGND", "MNB")]
    p = [("Y", "VPWR", "MPA"), ("Y", "VPWR", "MPB")]
    for edges in (n, p):
        ts = trails(edges)
        check_cover(edges, ts)
        assert len(ts) == 1


def test_star_has_no_single_euler_path():
    edges = [("VGND", "Y1", "a"), ("VGND", "Y2", "b"), ("VGND", "Y3", "c")]   # four odd vertices
    ts = trails(edges)
    check_cover(edges, ts)
    assert len(ts) == 2


def test_star_with_six_odd_vertices():
    edges = [("VGND", f"Y{i}", f"e{i}") for i in range(5)]   # VGND odd + 5 leaves
    ts = trails(edges)
    check_cover(edges, ts)
    assert len(ts) == 3


def test_disconnected_graph():
    edges = [("a", "b", "1"), ("b", "c", "2"),                  # a path
             ("x", "y", "3"), ("y", "z", "4"), ("z", "x", "5")]  # a cycle (no odd vertex)
    ts = trails(edges)
    check_cover(edges, ts)
    assert len(ts) == 2
    assert {frozenset(lab for *_, lab in t) for t in ts} == {frozenset("12"), frozenset("345")}


def test_multigraph_and_self_loop():
    edges = [("a", "b", "1"), ("a", "b", "2"), ("a", "b", "3"), ("b", "b", "4"),
             ("c", "d", "5"), ("c", "e", "6"), ("c", "f", "7"), ("c", "g", "8")]
    check_cover(edges, trails(edges))


def test_random_multigraphs():
    import random
    for seed in range(500):
        r = random.Random(seed)
        nv, ne = r.randint(1, 6), r.randint(1, 8)
        edges = [(f"v{r.randrange(nv)}", f"v{r.randrange(nv)}", f"e{i}") for i in range(ne)]
        check_cover(edges, trails(edges))


# ---------------------------------------------------------------------------
# order() / count_breaks()
# ---------------------------------------------------------------------------
def nf(dev, left, gate, right, w=420):
    return Finger(dev, "n", left, gate, right, w)


def pf(dev, left, gate, right, w=550):
    return Finger(dev, "p", left, gate, right, w)


def inv(i, a, y):
    return Slot(nf(f"MN{i}", "VGND", a, y), pf(f"MP{i}", "VPWR", a, y))


def brute_min(slots):
    best = None
    for perm in itertools.permutations(slots):
        for seq in itertools.product(*(list(s.variants()) for s in perm)):
            c = count_breaks(list(seq))
            best = c if best is None else min(best, c)
    return best


def check_order(slots):
    """order() returns each slot once (possibly flipped) and is minimal; returns the break count."""
    seq = order(slots)
    assert len(seq) == len(slots)
    left = list(slots)
    for s in seq:
        match = next((o for o in left if s in set(o.variants())), None)
        assert match is not None, f"{s} is not a variant of an input slot"
        left.remove(match)
    b = count_breaks(seq)
    if len(slots) <= 5:
        assert b == brute_min(slots)
    # neither diffusion can beat its own minimum trail cover
    for kind in "np":
        edges = [(f.left, f.right, f.dev) for s in slots for f in [getattr(s, kind)] if f]
        if edges:
            fs = [getattr(s, kind) for s in seq]
            runs = sum(1 for i, f in enumerate(fs)
                       if f and not (i and fs[i - 1] and fs[i - 1].right == f.left))
            assert runs >= len(trails(edges))
    return b


def test_inverter_chain_shares_supplies():
    slots = [inv(1, "A", "Y1"), inv(2, "Y1", "Y2")]
    assert check_order(slots) == 0


def test_three_inverter_chain_breaks_once_per_diffusion():
    # VGND-Y1, VGND-Y2, VGND-Y3 is a star: one break in N and one in P is the best
    slots = [inv(1, "A", "Y1"), inv(2, "Y1", "Y2"), inv(3, "Y2", "Y3")]
    assert check_order(slots) == 2


def test_nand2():
    slots = [Slot(nf("MNA", "Y", "A", "x"), pf("MPA", "VPWR", "A", "Y")),
             Slot(nf("MNB", "x", "B", "VGND"), pf("MPB", "VPWR", "B", "Y"))]
    seq = order(slots)
    assert count_breaks(seq) == 0 == check_order(slots)
    assert [s.gate_nets for s in seq] in ([("A",), ("B",)], [("B",), ("A",)])


def test_transmission_gate_and_inverter():
    # TG between A and Y: N gated by S, P gated by SB -> separate slots; inverter S -> SB
    tg_n = Slot(nf("MNT", "A", "S", "Y"), None)
    tg_p = Slot(None, pf("MPT", "A", "SB", "Y"))
    slots = [tg_n, tg_p, inv(1, "S", "SB")]
    b = check_order(slots)
    assert b >= 1          # the inverter's diffusions share no net with the TG's


def test_cross_coupled_pair():
    slots = [inv(1, "QB", "Q"), inv(2, "Q", "QB")]
    assert check_order(slots) == 0


def test_unavoidable_break():
    # three inverters with distinct inputs and outputs: the N graph is a star
    # VGND-Y1, VGND-Y2, VGND-Y3 with four odd vertices -> two trails at least
    slots = [inv(1, "A1", "Y1"), inv(2, "A2", "Y2"), inv(3, "A3", "Y3")]
    n_edges = [(s.n.left, s.n.right, s.n.dev) for s in slots]
    assert len(trails(n_edges)) == 2
    b = check_order(slots)
    assert b >= 1
    assert b == brute_min(slots)


def test_five_slots_mixed():
    slots = [inv(1, "A", "Y1"), inv(2, "B", "Y2"),
             Slot(nf("MNA", "Y3", "C", "x"), pf("MPA", "VPWR", "C", "Y3")),
             Slot(nf("MNB", "x", "D", "VGND"), pf("MPB", "VPWR", "D", "Y3")),
             Slot(None, pf("MPX", "Y1", "E", "Y2"))]
    check_order(slots)


def test_random_slots_match_brute_force():
    import random
    nets = ["VGND", "VPWR", "a", "b", "c"]
    for seed in range(150):
        r = random.Random(seed)
        slots = []
        for i in range(r.randint(1, 5)):
            k = r.random()
            n = nf(f"n{i}", r.choice(nets), "g", r.choice(nets)) if k < 0.8 else None
            p = pf(f"p{i}", r.choice(nets), "g", r.choice(nets)) if k > 0.5 or n is None else None
            slots.append(Slot(n, p))
        seq = order(slots)
        assert count_breaks(seq) == brute_min(slots), f"seed {seed}"


def test_order_is_deterministic():
    slots = [inv(1, "A1", "Y1"), inv(2, "A2", "Y2"), inv(3, "A3", "Y3")]
    assert order(slots) == order(list(slots)) == order(slots)


def test_breaks_between():
    a = inv(1, "A", "Y")
    assert euler.breaks_between(a, inv(2, "B", "Y")) == 2            # Y|VGND and Y|VPWR
    assert euler.breaks_between(a, inv(2, "B", "Y").variants().__next__()) == 2
    flipped = Slot(a.n.flipped(), a.p.flipped())
    assert euler.breaks_between(a, flipped) == 0
    assert euler.breaks_between(a, Slot(a.n.flipped(), None)) == 1   # p ends


@pytest.mark.parametrize("n", [0, 1])
def test_tiny(n):
    slots = [inv(1, "A", "Y")][:n]
    assert count_breaks(order(slots)) == 0
