"""In-cell routing of a generator v2 placement: the maze router first (maze.py), CP-SAT only
to complete what it leaves.

``route`` compiles the placement's grid problem (grid.py), lets the negotiated-congestion
maze route every net, closes the notches it leaves with wires, and checks the result against
every rule (solution.violations).  Where a rule is still broken, the nets it names, and the
nets within spacing of them, are freed; every other net stays as the maze drew it, and a
CP-SAT model of the same rules searches the freed nets (one worker, a fixed seed, a limit in
deterministic seconds: the same placement gives the same routing).

The model: each (net, element) pair a literal; two elements closer than the layer's spacing
carry one net at most, and one net only where a wire closes the gap; each net one
single-commodity flow from its first terminal to the others and to its pin's pads.
"""
from __future__ import annotations

import time
from collections import defaultdict

from ortools.sat.python import cp_model

from ..placement.rows import Placement2
from ..tech import layers as L
from .base import RoutingError
from .grid import (ACCESS_POINTS, SUPPLY_Y, Problem, compile_problem, gap_box, pads_clash, pin_pad)
from .maze import Maze, close_notches
from .solution import Routing2, Solution, draw_routing, violations

__all__ = ["SUPPLY_Y", "Routing2", "RoutingError", "MazeLeft", "Unroutable", "route", "exact", "complete"]

# deterministic seconds CP-SAT may spend completing the maze's routing: this many per 1000
# model variables (and at least the caller's limit)
WORK_PER_KVAR = 1.0
# CP-SAT completes a routing only where the maze left at most this many nets breaking a rule:
# more, and the placement is taken as one that does not route (a search of the whole cell
# costs seconds, and at widths below the narrowest routing it is spent for nothing: issue 36)
CLOSE = 2
# the search of a whole cell (``exact``) on the placement the maze came closest on, one width
# below the narrowest it routed: the deterministic seconds per 1000 variables of the router
# before issue 37, which routed every placement so, within these bounds
EXACT_PER_KVAR = 4.0
EXACT_TIME = (4.0, 20.0)


class MazeLeft(RoutingError):
    """The maze's routing of a placement still breaks a rule and CP-SAT did not complete it
    (or was not asked to): the problem, that routing and the nets breaking a rule, for a search
    of the whole cell from it (``exact``)."""

    def __init__(self, msg: str, work: float, prob: Problem, sol: Solution, nets: set, rounds: int):
        super().__init__(msg, work)
        self.prob, self.sol, self.nets, self.rounds = prob, sol, nets, rounds


class Unroutable(RoutingError):
    """CP-SAT proved that the placement does not route (every net free): no search of it
    with more time would find a routing."""


def route(pl: Placement2, time_limit: float = 2.0, ports: frozenset | set = frozenset()) -> Routing2:
    """Route ``pl``: the maze, then, where it leaves at most CLOSE nets breaking a rule, CP-SAT
    on those nets and their neighbours with the others fixed.  ``ports`` are the cell's signal
    pins: each gets one met1 via1 pad that the routing reaches and ACCESS_POINTS access points.
    ``time_limit``: the least deterministic seconds the completion may take.  MazeLeft (a
    RoutingError) names the cell and the nets that could not be routed."""
    t0 = time.perf_counter()
    prob = compile_problem(pl, ports)
    sol, rounds = Maze(prob).run()
    sol = close_notches(prob, sol)
    bad = violations(prob, sol)
    if not bad:
        return _drawn(prob, sol, "maze", 0.0, t0, rounds)
    free = set().union(*(nets for _, nets in bad))
    nets = ", ".join(sorted(free))
    if len(free) > CLOSE:
        raise MazeLeft(f"{pl.cell}: cannot route net {nets} on li1/met1 (maze: {bad[0][0]} and "
                       f"{len(bad) - 1} more after {rounds} rounds)", 0.0, prob, sol, free, rounds)
    done, status, work = complete(prob, sol, free | _neighbours(prob, sol, free), time_limit)
    if done is None:
        raise MazeLeft(f"{pl.cell}: cannot route net {nets} on li1/met1 (maze: {bad[0][0]}; CP-SAT "
                       f"{status} after {work:.1f} det s)", work, prob, sol, free, rounds)
    return _checked(prob, done, status, work, t0, rounds)


def exact(left: MazeLeft, time_limit: float) -> Routing2:
    """CP-SAT on every net of the placement the maze left, from the maze's routing, for
    ``time_limit`` deterministic seconds or EXACT_PER_KVAR per 1000 variables of the model
    if that is more (within EXACT_TIME): the search the router ran on every placement before
    issue 37, now on one placement a width.  RoutingError where it finds nothing."""
    t0 = time.perf_counter()
    prob = left.prob
    lo, hi = EXACT_TIME
    done, status, work = complete(prob, left.sol, set(prob.nets), max(time_limit, lo), EXACT_PER_KVAR, hi)
    if done is None:
        kind = Unroutable if status == "INFEASIBLE" else RoutingError
        raise kind(f"{prob.pl.cell}: cannot route net {', '.join(sorted(left.nets))} on li1/met1 "
                   f"(CP-SAT on every net: {status} after {work:.1f} det s)", work)
    return _checked(prob, done, status, work, t0, left.rounds)


def _checked(prob: Problem, sol: Solution, status: str, work: float, t0: float, rounds: int) -> Routing2:
    """A routing CP-SAT completed, drawn once the rule check finds nothing in it."""
    left = violations(prob, sol, islands=False)
    if left:
        raise RoutingError(f"{prob.pl.cell}: the completed routing breaks a rule: {left[0][0]}", work)
    return _drawn(prob, sol, status, work, t0, rounds)


def _drawn(prob: Problem, sol: Solution, status: str, work: float, t0: float, rounds: int) -> Routing2:
    try:
        return draw_routing(prob, sol, status, work, time.perf_counter() - t0, rounds)
    except RoutingError as e:         # a piece that cannot be drawn: the search's work was spent all the same
        raise RoutingError(str(e), work) from None


def _neighbours(prob: Problem, sol: Solution, nets: set) -> set:
    """Nets with an element within spacing of an element of ``nets``."""
    owner = defaultdict(set)
    for n, i in sol.use:
        owner[i].add(n)
    out = set()
    for _, i, j, _, _ in prob.near:
        a, b = owner.get(i, set()), owner.get(j, set())
        if a & nets:
            out |= b
        if b & nets:
            out |= a
    return out


def _solver(limit: float) -> cp_model.CpSolver:
    """One worker, a fixed seed and a limit in deterministic seconds: the same model gives the
    same result on every machine."""
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 1
    solver.parameters.max_deterministic_time = limit
    return solver


class _Model:
    """The CP-SAT model of a grid problem, every rule of solution.violations as constraints, over
    the nets ``free``; the other nets stand as ``fixed`` draws them, and the elements, gate pad
    places and pin pad sites they bar are left out of the model."""

    def __init__(self, prob: Problem, free: set, fixed: Solution):
        self.p = prob
        self.nets = [n for n in prob.nets if n in free]
        self.fixed = fixed
        m = self.m = cp_model.CpModel()
        barred, banned = self._barred(free)
        self.use = {}
        for i, ns in enumerate(prob.allowed):
            for n in ns:
                if n in free and (n, i) not in barred:
                    self.use[(n, i)] = m.NewBoolVar(f"u_{n}_{i}")
        self._needs()
        self.allowed = [[n for n in ns if (n, i) in self.use] for i, ns in enumerate(prob.allowed)]
        self.sel = {o.id: m.NewBoolVar(f"sel_{o.id}") for o in prob.options
                    if not o.always and prob.owner[o.id] in free}
        for oid in sorted(banned & set(self.sel)):
            m.Add(self.sel[oid] == 0)
        self.pad: dict = {}
        self.win: dict = {}
        self._terminals()
        self._elements()
        self._pairs()
        self._pins()
        self._flows()

    def _barred(self, free: set) -> tuple[set, set]:
        """(net, element) pairs of the free nets that the fixed nets' elements, drawn options and
        pin pads forbid, and the free nets' options that a drawn option of a fixed net bars."""
        p, sol = self.p, self.fixed
        near = defaultdict(list)
        for _, i, j, _, _ in p.near:
            near[i].append(j)
            near[j].append(i)
        taken = {i: n for n, i in sol.use if n not in free}
        barred = set()
        for i, n in taken.items():
            for j in [i] + near[i]:
                barred |= {(m, j) for m in p.allowed[j] if m != n}
        drawn = {oid for oid in sol.chosen if p.owner[oid] not in free}
        for i, n, oid, _, conflict in p.cond:
            if conflict and oid in drawn:
                barred.add((n, i))
        for n, ss in sol.windows.items():
            if n not in free:
                for s in ss:
                    barred |= {(m, i) for i in p.sites[s].near for m in p.allowed[i] if m != n}
        banned = set()
        for a, b in p.clash:
            if a in drawn:
                banned.add(b)
            if b in drawn:
                banned.add(a)
        return barred, banned

    def _needs(self) -> None:
        """A wire or mcon only where its nodes (and an mcon's cap) may carry the net too."""
        p = self.p
        changed = True
        while changed:
            changed = False
            for (n, i) in list(self.use):
                e = p.elems[i]
                need = [p.index[v] for v in e.nodes] if e.kind in ("wire", "via") else []
                need += [i + 1] if e.kind == "via" else [i - 1] if e.kind == "cap" else []
                if any((n, j) not in self.use for j in need):
                    del self.use[(n, i)]
                    changed = True

    def _terminals(self) -> None:
        m, p = self.m, self.p
        for n in self.nets:
            for t in p.by_net[n]:
                if len(t.options) > 1:
                    m.AddExactlyOne([self.sel[o.id] for o in t.options])
        for a, b in p.clash:
            if any(x not in self.sel and not p.options[x].always for x in (a, b)):
                continue                      # a fixed net's option: _barred bans what it clashes with
            m.AddBoolOr([self.sel[x].Not() for x in (a, b) if x in self.sel])   # an always-drawn one bars the other
        for i, n, oid, br, conflict in p.cond:
            if (n, i) not in self.use or (oid is not None and oid not in self.sel and not p.options[oid].always):
                continue
            u = self.use[(n, i)]
            off = [] if oid is None or oid not in self.sel else [self.sel[oid].Not()]
            if conflict:
                m.AddBoolOr([u.Not()] + off)
            else:
                m.AddBoolOr([u.Not()] + off + [self.use[(n, k)] for k in br if (n, k) in self.use])

    def _elements(self) -> None:
        m, p, use = self.m, self.p, self.use
        for i, e in enumerate(p.elems):
            ns = self.allowed[i]
            if len(ns) > 1:
                m.AddAtMostOne([use[(n, i)] for n in ns])
            for n in ns:
                if e.kind in ("wire", "via"):
                    for v in e.nodes:
                        m.AddImplication(use[(n, i)], use[(n, p.index[v])])
                if e.kind == "via":
                    m.Add(use[(n, i)] == use[(n, i + 1)])     # an mcon and its cap together (grid._allowed:
                                                              # a cap may carry the nets its mcon may)
                if e.kind == "node":
                    m.AddBoolOr([use[(n, i)].Not()] + [use[(n, k)] for k in p.incident.get(e.nodes[0], [])
                                                       if (n, k) in use])

    def _pairs(self) -> None:
        m, p, use = self.m, self.p, self.use
        for layer, i, j, d, over in p.near:
            a, b = p.elems[i], p.elems[j]
            for n in self.allowed[i]:
                others = [use[(k, j)] for k in self.allowed[j] if k != n]
                if others:
                    m.Add(use[(n, i)] + sum(others) <= 1)
                caps = a.kind == b.kind == "cap"     # a notch between caps of one row: fill_notches closes it
                if n in self.allowed[j] and not caps and (layer == L.MCON or (not over and d > 0)):
                    br = [] if layer == L.MCON else [use[(n, k)] for k in p.covering(layer, gap_box(a.rect, b.rect))
                                                     if (n, k) in use]
                    m.AddBoolOr([use[(n, i)].Not(), use[(n, j)].Not()] + br)

    def _pins(self) -> None:
        m, p, use, sol = self.m, self.p, self.use, self.fixed
        pins = sorted(p.ports & set(self.nets))
        box = {s: pin_pad("", site.x, site.y) for s, site in enumerate(p.sites)}
        fixed_pads = [box[s] for n, s in sol.pads.items() if n not in self.nets]
        fixed_windows = [box[s] for n, ss in sol.windows.items() if n not in self.nets for s in ss]
        taken = {i for n, i in sol.use if n not in self.nets}
        for s, site in enumerate(p.sites):
            if any(i in taken for i in site.near):
                continue                              # another net's met1 beside it
            for n in pins:
                att = [j for j in site.joins if (n, j) in use]
                if not att or any(pads_clash(box[s], b) for b in fixed_pads):
                    continue
                f = self.pad[(n, s)] = m.NewBoolVar(f"pad_{n}_{s}")
                w = self.win[(n, s)] = m.NewBoolVar(f"window_{n}_{s}")
                m.AddImplication(f, w)
                if any(pads_clash(box[s], b) for b in fixed_windows):
                    m.Add(f == 0)
                m.AddBoolOr([w.Not()] + [use[(n, j)] for j in att])
                for i in site.near:
                    for n2 in self.allowed[i]:
                        if n2 != n:
                            m.AddImplication(w, use[(n2, i)].Not())
                        elif i in site.notch:         # an own shape this close but not joined leaves a notch
                            m.AddBoolOr([f.Not(), use[(n2, i)].Not()] + [use[(n2, k)] for k in site.notch[i]
                                                                        if (n2, k) in use])
        for n in pins:
            m.AddExactlyOne([v for (k, _), v in self.pad.items() if k == n])
            m.Add(sum(v for (k, _), v in self.win.items() if k == n) == ACCESS_POINTS)
        keys = sorted(self.pad)
        for a, (na, sa) in enumerate(keys):
            for nb, sb in keys[a + 1:]:
                if na != nb and pads_clash(box[sa], box[sb]):
                    fa, fb, wa, wb = self.pad[(na, sa)], self.pad[(nb, sb)], self.win[(na, sa)], self.win[(nb, sb)]
                    m.AddBoolOr([fa.Not(), fb.Not()])          # two pins' pads keep met1.2
                    m.AddBoolOr([fa.Not(), wb.Not()])          # and a pad keeps another pin's window free
                    m.AddBoolOr([wa.Not(), fb.Not()])

    def _flows(self) -> None:
        """One flow per net from its first terminal to the others; a pin's pad and each of its
        windows take one unit, reached from the met1 they join."""
        m, p, use = self.m, self.p, self.use
        for n in self.nets:
            ts = p.by_net[n]
            k = len(ts) - 1 + (1 + ACCESS_POINTS) * (n in p.ports)
            bal: dict = defaultdict(list)
            for i, e in enumerate(p.elems):
                if e.kind in ("node", "cap") or (n, i) not in use:
                    continue
                pair = []
                for a, b in (e.nodes, e.nodes[::-1]):
                    f = m.NewIntVar(0, k, "")
                    m.Add(f <= k * use[(n, i)])
                    bal[a].append((-1, f))
                    bal[b].append((+1, f))
                    pair.append(f)
                m.Add(sum(pair) >= use[(n, i)])          # no wire without flow: no dangling stubs
            for ti, t in enumerate(ts):
                tn = ("T", n, ti)
                for o in t.options:
                    for v in o.members:
                        j = p.index.get(v)
                        if j is None or (n, j) not in use:
                            continue
                        for sgn in (+1, -1):
                            f = m.NewIntVar(0, k, "")
                            m.Add(f <= k * use[(n, j)])
                            if o.id in self.sel:
                                m.Add(f <= k * self.sel[o.id])
                            bal[tn].append((-sgn, f))
                            bal[v].append((sgn, f))
                if not bal[tn]:
                    raise RoutingError(f"{p.pl.cell}: cannot route net {n}: a terminal has no free grid node")
            sinks = {}
            for kind, lits in (("P", self.pad), ("W", self.win)):
                for (net, s), lit in lits.items():
                    if net != n:
                        continue
                    sinks[(kind, n, s)] = lit
                    for j, v in p.sites[s].joins.items():
                        if (n, j) not in use:
                            continue
                        f = m.NewIntVar(0, k, "")
                        m.Add(f <= k * lit)
                        m.Add(f <= k * use[(n, j)])
                        bal[v].append((-1, f))
                        bal[(kind, n, s)].append((+1, f))
            for v, lst in bal.items():
                net_in = sum(sgn * f for sgn, f in lst)
                if v[0] in ("P", "W"):
                    m.Add(net_in == sinks[v])
                elif v[0] == "T":
                    m.Add(net_in == (-k if v[2] == 0 else 1))
                else:
                    m.Add(net_in == 0)

    def hint(self, sol: Solution) -> None:
        """Start the search from ``sol`` (the maze's routing of the free nets)."""
        m = self.m
        for (n, i), v in sorted(self.use.items()):
            m.AddHint(v, (n, i) in sol.use)
        for oid, v in sorted(self.sel.items()):
            m.AddHint(v, oid in sol.chosen)
        pads = set(sol.pads.items())
        windows = {(n, s) for n, ss in sol.windows.items() for s in ss}
        for (n, s), v in sorted(self.pad.items()):
            m.AddHint(v, (n, s) in pads)
        for (n, s), v in sorted(self.win.items()):
            m.AddHint(v, (n, s) in windows)

    def solution(self, solver: cp_model.CpSolver) -> Solution:
        """The fixed nets as they stand and the free ones as the solver routed them."""
        p, sol, free = self.p, self.fixed, set(self.nets)
        use = {(n, i) for n, i in sol.use if n not in free} | {k for k, v in self.use.items() if solver.Value(v)}
        chosen = {o.id for o in p.options if o.always} | {oid for oid in sol.chosen if p.owner[oid] not in free}
        chosen |= {k for k, v in self.sel.items() if solver.Value(v)}
        pads = {n: s for n, s in sol.pads.items() if n not in free}
        pads.update({n: s for (n, s), v in self.pad.items() if solver.Value(v)})
        windows = {n: list(ss) for n, ss in sol.windows.items() if n not in free}
        for (n, s), v in sorted(self.win.items()):
            if solver.Value(v):
                windows.setdefault(n, []).append(s)
        return Solution(use, chosen, pads, windows)


def complete(prob: Problem, sol: Solution, free: set, time_limit: float, per_kvar: float = 0.0,
             most: float = float("inf")) -> tuple[Solution | None, str, float]:
    """CP-SAT on the nets ``free``, every other net fixed as in ``sol``, for ``time_limit``
    deterministic seconds or ``per_kvar`` (WORK_PER_KVAR) per 1000 model variables if that is
    more, and ``most`` at most: (the routing or None, the solver's status, its deterministic
    seconds)."""
    try:
        model = _Model(prob, free, sol)
    except RoutingError as e:                 # a terminal the fixed nets leave no node
        return None, str(e), 0.0
    model.hint(sol)
    limit = min(most, max(time_limit, (per_kvar or WORK_PER_KVAR) * len(model.m.Proto().variables) / 1000))
    solver = _solver(limit)
    st = solver.Solve(model.m)
    work = solver.ResponseProto().deterministic_time
    if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return None, solver.StatusName(st), work
    return model.solution(solver), solver.StatusName(st), work
