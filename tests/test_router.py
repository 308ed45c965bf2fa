"""The in-cell router (routing/grid.py, maze.py, solution.py, cpsat.py), fast tier: the rule
check that decides whether the maze's routing stands catches each kind of broken rule planted
in a legal routing; the maze is deterministic; CP-SAT completes a net the maze left, with the
other nets fixed; a routing the maze leaves far from legal fails without a CP-SAT search."""
from __future__ import annotations

import copy

import pytest

from knit_regs import gen2
from knit_regs.routing import cpsat, grid, maze, solution
from knit_regs.tech import layers as L

from test_gen2 import CIRCUITS


def _routed(name: str):
    """The first placement of ``name`` (narrowest width first) that the maze routes with no
    rule broken, its problem and the maze's routing."""
    c = CIRCUITS[name]
    ports = set(c.signal_ports)
    for cands in gen2.placements(c).values():
        for _, _, pl, _ in cands:
            prob = grid.compile_problem(pl, ports)
            sol, _ = maze.Maze(prob).run()
            sol = maze.close_notches(prob, sol)
            if not solution.violations(prob, sol):
                return prob, sol
    raise AssertionError(f"{name}: the maze routes no placement")


@pytest.fixture(scope="module")
def nand2():
    return _routed("nand2")


def _kinds(prob, sol) -> str:
    return " | ".join(what for what, _ in solution.violations(prob, sol))


def _owner(sol) -> dict:
    return {i: n for n, i in sol.use}


def test_a_legal_routing_breaks_no_rule(nand2):
    prob, sol = nand2
    assert solution.violations(prob, sol) == []
    assert set(sol.pads) == set(prob.ports) and all(len(w) == grid.ACCESS_POINTS for w in sol.windows.values())


def test_an_element_of_two_nets_is_caught(nand2):
    prob, sol = nand2
    bad = copy.deepcopy(sol)
    n, i = min(k for k in sol.use if prob.elems[k[1]].kind == "wire")
    other = next(m for m in prob.nets if m != n)
    bad.use.add((other, i))
    found = solution.violations(prob, bad)
    assert any(what == f"element {i} shared" and nets == {n, other} for what, nets in found), _kinds(prob, bad)


def test_another_net_within_spacing_is_caught(nand2):
    """An element of one net within the layer's spacing of another net's element (one pair of
    the rule table; the table's pairs are every pair closer than the spacing:
    test_gen2.test_rule_table_by_sweep_equals_every_pair)."""
    prob, sol = nand2
    owner = _owner(sol)
    for layer, i, j, d, over in prob.near:
        if i in owner and j not in owner and any(m != owner[i] for m in prob.allowed[j]):
            m = next(m for m in prob.allowed[j] if m != owner[i])
            bad = copy.deepcopy(sol)
            bad.use.add((m, j))
            found = solution.violations(prob, bad)
            assert any(what == f"{layer} {i} and {j} too close" for what, _ in found), _kinds(prob, bad)
            return
    pytest.fail("no free element within spacing of the routing")


def test_two_mcons_of_one_net_too_close_are_caught(nand2):
    prob, sol = nand2
    bad = copy.deepcopy(sol)
    for layer, i, j, d, over in prob.near:
        if layer == L.MCON:
            n = next(iter(set(prob.allowed[i]) & set(prob.allowed[j])), None)
            if n is not None:
                bad.use |= {(n, i), (n, j)}
                assert any(what == f"mcons {i} and {j} too close" for what, _ in solution.violations(prob, bad))
                return
    pytest.fail("no pair of mcons within mcon spacing")


def test_a_wire_taken_out_of_a_tree_is_caught(nand2):
    """Each wire of a net taken out, one at a time: the net falls apart or a node is left
    under no wire, or the wire closed a notch (a dead end that only prune_stubs would drop
    breaks nothing)."""
    prob, sol = nand2
    caught = 0
    for n, i in sorted(sol.use):
        if prob.elems[i].kind != "wire":
            continue
        bad = copy.deepcopy(sol)
        bad.use.discard((n, i))
        if solution.violations(prob, bad):
            caught += 1
    assert caught > 0


def test_a_pin_without_its_pad_or_an_access_point_is_caught(nand2):
    prob, sol = nand2
    pin = sorted(sol.pads)[0]
    bad = copy.deepcopy(sol)
    del bad.pads[pin]
    assert any(what.startswith(f"pin {pin} without") for what, _ in solution.violations(prob, bad))
    bad = copy.deepcopy(sol)
    bad.windows[pin] = bad.windows[pin][:1]
    assert any(what.startswith(f"pin {pin} without") for what, _ in solution.violations(prob, bad))


def test_two_clashing_pad_places_are_caught(nand2):
    prob, sol = nand2
    a, b = next((a, b) for a, b in prob.clash if a in sol.chosen or b in sol.chosen)
    bad = copy.deepcopy(sol)
    bad.chosen |= {a, b}
    assert any(what == f"options {a} and {b} clash" for what, _ in solution.violations(prob, bad))


def test_the_maze_is_deterministic(nand2):
    prob, sol = nand2
    again = grid.compile_problem(prob.pl, prob.ports)
    second, _ = maze.Maze(again).run()
    assert maze.close_notches(again, second) == sol


def test_cp_sat_completes_a_net_the_maze_left(nand2):
    """One net taken out of the maze's routing, pads and all: CP-SAT routes it again with
    every other net fixed as the maze drew it, and nothing breaks a rule."""
    prob, sol = nand2
    net = sorted(sol.pads)[0]
    left = solution.Solution({(n, i) for n, i in sol.use if n != net},
                             {o for o in sol.chosen if prob.owner[o] != net or prob.options[o].always},
                             {n: s for n, s in sol.pads.items() if n != net},
                             {n: w for n, w in sol.windows.items() if n != net})
    assert solution.violations(prob, left)
    done, status, work = cpsat.complete(prob, left, {net}, 2.0)
    assert done is not None, status
    assert solution.violations(prob, done, islands=False) == []
    assert {(n, i) for n, i in done.use if n != net} == {(n, i) for n, i in sol.use if n != net}


def test_a_routing_far_from_legal_fails_without_a_search(monkeypatch):
    """Where the maze leaves more than cpsat.CLOSE nets breaking a rule, the placement fails
    at once: no CP-SAT search, no deterministic seconds spent."""
    c = CIRCUITS["nand2"]
    pl = next(iter(gen2.placements(c).values()))[0][2]
    monkeypatch.setattr(maze.Maze, "run", lambda self, rounds=0: (solution.Solution(set(), set()), 1))
    with pytest.raises(cpsat.RoutingError) as e:
        cpsat.route(pl, 2.0, ports=set(c.signal_ports))
    assert e.value.work == 0 and "maze:" in str(e.value)
    assert len(grid.compile_problem(pl, set(c.signal_ports)).nets) > cpsat.CLOSE


def test_a_terminal_that_joins_two_pieces_is_counted_after_every_join():
    """A net whose third terminal's shape joins the pieces the first two reached is one piece,
    whatever the order of its terminals (the pieces are counted once every terminal has joined
    its nodes: counting them terminal by terminal once split this net in two)."""
    from types import SimpleNamespace
    a, b, c, d = (("li", k, "g") for k in range(4))
    elems = [grid.Elem("node", "li", (v,), (0, 0, 1, 1)) for v in (a, b, c, d)]
    elems += [grid.Elem("wire", "li", (a, b), (0, 0, 1, 1)), grid.Elem("wire", "li", (c, d), (0, 0, 1, 1))]
    shape = [grid.Option(None, [a], id=0), grid.Option(None, [d], id=1), grid.Option(None, [b, c], id=2)]
    for order in ([0, 1, 2], [2, 0, 1], [0, 2, 1]):
        prob = SimpleNamespace(nets=["X"], by_net={"X": [grid.Terminal("X", [shape[k]]) for k in order]},
                               index={v: i for i, v in enumerate((a, b, c, d))}, elems=elems)
        sol = solution.Solution({("X", i) for i in range(6)}, {0, 1, 2})
        assert solution._unconnected(prob, sol, islands=True) == [], order
        split = solution.Solution({("X", i) for i in range(6)}, {0, 1})
        assert any("not" in what or "pieces" in what for what, _ in solution._unconnected(prob, split, islands=True))


@pytest.mark.parametrize("name", ["nand2", "tinv", "mux2_tg"])
def test_what_cp_sat_routes_breaks_no_rule(name):
    """The CP-SAT model and the rule check say the same: every net routed by CP-SAT from
    nothing (no maze routing to start from) breaks no rule that solution.violations knows
    (a pad place clashing with a terminal's only place was once allowed by the model)."""
    prob, _ = _routed(name)
    done, status, _ = cpsat.complete(prob, solution.Solution(set(), set()), set(prob.nets), 4.0)
    assert done is not None, status
    assert solution.violations(prob, done, islands=False) == []


def test_a_place_clashing_with_a_terminals_only_place_is_barred():
    """A gate pad place that clashes with another terminal's only place (always drawn) is
    barred in the CP-SAT model by a clause of its own (the model once let both be drawn; the
    rule check then refused the routing)."""
    c = CIRCUITS["tinv_en_inv"]
    pl = gen2.placements(c)[5 * grid.T.SITE_W][0][2]
    prob = grid.compile_problem(pl, set(c.signal_ports))
    a, b = next((a, b) for a, b in prob.clash if prob.options[a].always != prob.options[b].always)
    free = b if prob.options[a].always else a
    model = cpsat._Model(prob, set(prob.nets), solution.Solution(set(), set()))
    lit = model.sel[free].Index()
    barred = [c for c in model.m.Proto().constraints if list(c.bool_or.literals) == [-lit - 1]]
    assert barred, f"no clause bars option {free}, which clashes with an always-drawn place"
