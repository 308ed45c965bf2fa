"""A negotiated-congestion maze router (PathFinder) over the grid problem of grid.py.

Every net is routed as a tree by shortest paths (Dijkstra from the tree to the nearest
terminal not yet reached, then to its pin's via1 pad and access points), over li1 and met1
with mcons, through the elements its rules allow.  Nets may share at first: an element is
dearer the more other nets use it or an element within the layer's spacing of it, or draw
a gate pad or pin pad beside it.  After each round the elements still shared cost more for
good (their history), the price of sharing rises, and the nets that share are routed again,
until none do or the rounds run out.  Everything is counted, nothing timed, and ties break
by index: the same problem gives the same routing.

What the maze leaves (shared elements, a notch no wire can close, a pin without its access
points) the caller hands to CP-SAT with the other nets fixed (cpsat.complete).
"""
from __future__ import annotations

import heapq
from collections import Counter, defaultdict

from ..tech import layers as L
from .grid import ACCESS_POINTS, COST_PER_NM, Problem, gap_box, pads_clash, pin_pad
from .solution import Solution

ROUNDS = 40             # PathFinder rounds at most
STALL = 10              # rounds without fewer nets sharing after which the maze stops
RESTARTS = 3            # trees a net starts from different terminals in one round at most
PRESENT = 0.5           # the price of sharing in the first round, per other net
PRESENT_GROWTH = 1.6    # and its growth per round
PRESENT_MAX = 50.0      # and its bound (beyond it the history decides)
HISTORY = 40            # the cost an element keeps per round in which it was shared
NOTCH = 100             # an element within spacing of the net's own, no wire between
SHAPE = 300             # a gate pad place or pin pad site per other net it meets, times the price
INF = float("inf")
LEAST_PER_NM = min(COST_PER_NM.values()) / 10   # the cheapest element per nm (grid.build_grid)


class Maze:
    def __init__(self, prob: Problem):
        self.p = prob
        n = len(prob.elems)
        self.nbr: list[list[int]] = [[] for _ in range(n)]        # may not carry another net
        self.notch: list[list[tuple]] = [[] for _ in range(n)]    # same net only with a wire between
        self.mcon_near: list[list[int]] = [[] for _ in range(n)]  # not even the same net
        for layer, i, j, d, over in prob.near:
            self.nbr[i].append(j)
            self.nbr[j].append(i)
            if layer == L.MCON:
                self.mcon_near[i].append(j)
                self.mcon_near[j].append(i)
            elif not over and d > 0 and not prob.elems[i].kind == prob.elems[j].kind == "cap":
                br = tuple(prob.covering(layer, gap_box(prob.elems[i].rect, prob.elems[j].rect)))
                self.notch[i].append((j, br))
                self.notch[j].append((i, br))
        self.allowed = [set(a) for a in prob.allowed]
        self.opt_block: dict[int, list] = defaultdict(list)    # option -> (element, net) it blocks
        self.own: dict[tuple, list] = defaultdict(list)           # (element, net) -> its own shapes' rules
        self.own_of_opt: dict[int, list] = defaultdict(list)      # option -> (element, bridges, conflict)
        for i, net, oid, br, conflict in prob.cond:
            if conflict and oid is not None and prob.owner[oid] != net:
                self.opt_block[oid].append((i, net))
            else:
                self.own[(i, net)].append((oid, tuple(br), conflict))
                if oid is not None:
                    self.own_of_opt[oid].append((i, tuple(br), conflict))
        self.clash: dict[int, list[int]] = defaultdict(list)
        for a, b in prob.clash:
            self.clash[a].append(b)
            self.clash[b].append(a)
        self.site_near: dict[int, list[int]] = defaultdict(list)  # met1 element -> sites it is near
        for s, site in enumerate(prob.sites):
            for i in site.near:
                self.site_near[i].append(s)
        self.hist = [0.0] * n
        self.opt_hist: Counter = Counter()
        self.site_hist: Counter = Counter()
        self.pres = PRESENT
        self.users: dict[int, set] = defaultdict(set)             # element -> nets on it
        self.load: list[dict] = [{} for _ in range(n)]           # nets on it or within spacing: count
        self.blocked: list[Counter] = [Counter() for _ in range(n)]  # nets barred by drawn options
        self.site_users: dict[int, set] = defaultdict(set)        # site -> pins with a pad or window
        self.route_of: dict[str, set] = {}                        # net -> its elements
        self.opts_of: dict[str, set] = {}                         # net -> its options drawn
        self.pads: dict[str, int] = {}
        self.windows: dict[str, list[int]] = {}
        self.always = {o.id for o in prob.options if o.always}
        self.keep_off: set = set()          # met1 the net being routed leaves free beside its pad
        self.cur_opts: set = set()          # the options the net being routed draws
        self.drawn = {o: prob.owner[o] for o in self.always}   # option drawn -> its net

    # ------------------------------------------------------------------ costs
    def others(self, n: str, i: int) -> int:
        """Other nets on element i or within spacing of it, and the drawn shapes that bar n."""
        load = self.load[i]
        k = len(load) - (n in load) + self.blocked[i].get(n, 0)
        for s in self.site_near.get(i, ()):
            k += len(self.site_users[s]) - (n in self.site_users[s])
        return k

    def cost(self, n: str, i: int, mine: set, path: frozenset = frozenset()) -> float:
        """The price of element i for net n, whose elements are ``mine`` and ``path`` (the
        path so far): INF where it may not carry n."""
        if n not in self.allowed[i] or i in self.keep_off:
            return INF
        if any(j in mine or j in path for j in self.mcon_near[i]):
            return INF
        c = (self.p.elems[i].cost + 1 + self.hist[i]) * (1 + self.pres * self.others(n, i))
        for j, br in self.notch[i]:
            if (j in mine or j in path) and not any(b in mine or b in path for b in br):
                if not br:
                    return INF                      # a notch no wire can close
                c += NOTCH
        for oid, br, conflict in self.own.get((i, n), ()):
            if oid is None or oid in self.cur_opts:
                if conflict:
                    return INF
                if not any(b in mine or b in path for b in br):
                    if not br:
                        return INF
                    c += NOTCH
        return c

    def opt_cost(self, n: str, oid: int) -> float:
        k = sum(1 for o in self.clash[oid] if self.drawn.get(o, n) != n)
        k += sum(1 for i, m in self.opt_block[oid] if m != n and m in self.users.get(i, ()))
        return (self.opt_hist[oid] + self.pres * k) * SHAPE

    def site_cost(self, n: str, s: int, pad: bool) -> float:
        site = self.p.sites[s]
        k = sum(len(self.users.get(i, set()) - {n}) for i in site.near)
        mine = self.route_of.get(n, set())
        if pad and any(i in mine and not any(k in mine for k in br) for i, br in site.notch.items()):
            return INF                              # a pad beside its own met1 leaves a notch
        box = pin_pad(n, site.x, site.y)
        for m, ps in self.pads.items():
            if m != n and pads_clash(box, pin_pad(m, self.p.sites[ps].x, self.p.sites[ps].y)):
                k += 1
        if pad:
            for m, ws in self.windows.items():
                if m != n and any(pads_clash(box, pin_pad(m, self.p.sites[w].x, self.p.sites[w].y)) for w in ws):
                    k += 1
        return (self.site_hist[s] + self.pres * k) * SHAPE

    # ------------------------------------------------------------------ occupancy
    def _occupy(self, n: str, i: int, sign: int) -> None:
        if sign > 0:
            self.users[i].add(n)
        else:
            self.users[i].discard(n)
        for j in [i] + self.nbr[i]:
            load = self.load[j]
            load[n] = load.get(n, 0) + sign
            if not load[n]:
                del load[n]          # a net counts while it has an element here

    def _draw_option(self, n: str, oid: int, sign: int) -> None:
        if sign > 0:
            self.drawn[oid] = n
        elif oid not in self.always:           # a terminal's only place is drawn whatever the net does
            self.drawn.pop(oid, None)
        for i, m in self.opt_block[oid]:
            if m != n:
                self.blocked[i][m] += sign

    def rip_up(self, n: str) -> None:
        for i in self.route_of.pop(n, set()):
            self._occupy(n, i, -1)
        for oid in self.opts_of.pop(n, set()):
            self._draw_option(n, oid, -1)
        for s in [self.pads.pop(n, None)] + self.windows.pop(n, []):
            if s is not None:
                self.site_users[s].discard(n)

    # ------------------------------------------------------------------ one net
    def route_net(self, n: str) -> bool:
        """Route net n as a tree: False where some terminal, pad or access point has no path.
        A terminal the tree cannot reach (its own elements leave it no path that keeps their
        notches and mcon spacing) starts the tree once more."""
        terms = self.p.by_net[n]
        first = min(range(len(terms)), key=lambda k: (len(terms[k].options) > 1, k))
        tried = []
        while first is not None and len(tried) < RESTARTS:
            if tried:
                self.rip_up(n)
            tried.append(first)
            missed = self._tree(n, first)
            if missed is None:
                return self._pin(n) if n in self.p.ports else True
            first = missed if missed not in tried else None
        return False

    def _tree(self, n: str, first: int) -> int | None:
        """Route net n from its terminal ``first`` to the others: None, or the terminal (index)
        that it could not reach."""
        p = self.p
        mine: set = set()
        opts: set = set()
        self.route_of[n], self.opts_of[n] = mine, opts
        self.cur_opts = opts
        terms = list(p.by_net[n])
        start = min(terms[first].options, key=lambda o: (self.opt_cost(n, o.id), o.id))
        self._choose(n, start.id, opts)
        self.tree = set(start.members)
        rest = [k for k in range(len(terms)) if k != first]
        while rest:
            targets = {}
            for k in rest:
                for o in terms[k].options:
                    oc = self.opt_cost(n, o.id)
                    for v in o.members:
                        targets.setdefault(v, []).append((oc, k, o.id, None))
            found = self._path(n, self.tree, targets, mine)
            if found is None:
                return rest[0]
            path, (_, k, oid, _), _ = found
            self._take(n, path, mine)
            self.tree |= {v for v in path if isinstance(v, tuple)}
            self.tree |= set(p.options[oid].members)
            self._choose(n, oid, opts)
            rest.remove(k)
        return None

    def _choose(self, n: str, oid: int, opts: set) -> None:
        opts.add(oid)
        self._draw_option(n, oid, +1)

    def _pin(self, n: str) -> bool:
        """The pin's via1 pad and ACCESS_POINTS access points, reached over met1 of the net."""
        p = self.p
        tree, mine = self.tree, self.route_of[n]
        chosen: list[int] = []
        for want in range(ACCESS_POINTS):
            pad = want == 0
            best = self._joined(n, chosen, mine, pad)
            if best is None or best[0] > self.site_hist[best[1]] * SHAPE:
                targets = {}
                for s, site in enumerate(p.sites):
                    if s in chosen:
                        continue
                    c = self.site_cost(n, s, pad)
                    if c == INF:
                        continue
                    for j in site.joins:
                        if p.elems[j].kind == "node" and n in self.allowed[j]:
                            targets.setdefault(p.elems[j].nodes[0], []).append((c, 0, None, s))
                found = self._path(n, tree, targets, mine)
                if found is not None and (best is None or found[2] < best[0]):
                    self._take(n, found[0], mine)
                    tree |= {v for v in found[0] if isinstance(v, tuple)}
                    best = self._joined(n, chosen, mine, pad)
            if best is None:
                self.keep_off = set()
                return False
            chosen.append(best[1])
            if pad:
                self.keep_off = {i for i, br in p.sites[best[1]].notch.items() if not any(k in mine for k in br)}
        self.keep_off = set()
        self.pads[n], self.windows[n] = chosen[0], chosen
        for s in chosen:
            self.site_users[s].add(n)
        return True

    def _joined(self, n: str, chosen: list, mine: set, pad: bool) -> tuple | None:
        """(cost, site) of the cheapest site not ``chosen`` that met1 of the net joins."""
        best = None
        for s, site in enumerate(self.p.sites):
            if s in chosen or not any(j in mine for j in site.joins):
                continue
            c = self.site_cost(n, s, pad)
            if c < INF and (best is None or (c, s) < best):
                best = (c, s)
        return best

    def _take(self, n: str, path: list, mine: set) -> None:
        if len(path) == 1:              # a target in the tree already: nothing drawn
            return
        for x in path:
            if isinstance(x, int) and x not in mine:
                mine.add(x)
                self._occupy(n, x, +1)
                if self.p.elems[x].kind == "via":
                    mine.add(x + 1)
                    self._occupy(n, x + 1, +1)
        for v in path:
            if isinstance(v, tuple):
                i = self.p.index[v]
                if i not in mine:
                    mine.add(i)
                    self._occupy(n, i, +1)

    def _path(self, n: str, tree: set, targets: dict, mine: set):
        """The cheapest path from the tree to a target node, with the target's own cost:
        (nodes and elements of the path, the target's entry) or None; and its cost."""
        p = self.p
        dist: dict = {}
        prev: dict = {}
        heap = []
        xs = [p.cols[v[1]] for v in targets]
        lo, hi = (min(xs), max(xs)) if xs else (0, 0)

        def h(v) -> float:                  # no path is cheaper than li1 straight along x (A*)
            x = p.cols[v[1]]
            return LEAST_PER_NM * max(lo - x, x - hi, 0)
        for v in sorted(tree):
            i = p.index[v]
            c0 = 0.0 if i in mine else self.cost(n, i, mine)
            if c0 < INF:
                dist[v] = c0
                heapq.heappush(heap, (c0 + h(v), 0, v))
        seq = 1
        done = set()
        while heap:
            f, _, v = heapq.heappop(heap)
            if v[0] == "T":                               # a target reached with its own cost
                node, entry = v[1], v[2]
                return self._trace(prev, node), entry, f
            if v in done:
                continue
            done.add(v)
            d = dist[v]
            for entry in targets.get(v, ()):
                extra = self._own_shape(n, entry[2], mine, self._recent(prev, v, len(prev))) if entry[2] is not None else 0
                if extra < INF:
                    heapq.heappush(heap, (d + entry[0] + extra, seq, ("T", v, entry)))
                    seq += 1
            back = frozenset(self._recent(prev, v))
            for e in p.incident.get(v, ()):
                w = next(x for x in p.elems[e].nodes if x != v)
                if w in done:
                    continue
                ce = 0.0 if e in mine else self.cost(n, e, mine, back)
                if ce == INF:
                    continue
                if p.elems[e].kind == "via" and e not in mine:
                    cc = self.cost(n, e + 1, mine, back)
                    if cc == INF:
                        continue
                    ce += cc
                wi = p.index[w]
                cw = 0.0 if wi in mine else self.cost(n, wi, mine, back | {e})
                if cw == INF:
                    continue
                nd = d + ce + cw
                if nd < dist.get(w, INF):
                    dist[w] = nd
                    prev[w] = (v, e)
                    heapq.heappush(heap, (nd + h(w), seq, w))
                    seq += 1
        return None

    def _own_shape(self, n: str, oid: int, mine: set, path: tuple) -> float:
        """What drawing option ``oid`` of net n adds beside the net's elements: INF where one
        may not stand so near it, NOTCH per notch no wire of the net closes yet."""
        c = 0
        for i, br, conflict in self.own_of_opt.get(oid, ()):
            if i in mine or i in path:
                if conflict or not br:
                    return INF
                if not any(b in mine or b in path for b in br):
                    c += NOTCH
        return c

    def _recent(self, prev: dict, v, steps: int = 4) -> tuple:
        """The elements (and their node elements) of the last ``steps`` steps of the path to v:
        what a step from v must keep its mcon spacing and notches to."""
        out = [self.p.index[v]]
        while v in prev and steps:
            v, e = prev[v]
            out += [e, e + 1, self.p.index[v]] if self.p.elems[e].kind == "via" else [e, self.p.index[v]]
            steps -= 1
        return tuple(out)

    def _trace(self, prev: dict, v) -> list:
        out = [v]
        while v in prev:
            v, e = prev[v]
            out += [e, v]
        return out

    # ------------------------------------------------------------------ the rounds
    def shared(self) -> set[str]:
        """Nets on an element that another net uses or comes within spacing of, or that a
        drawn shape or another pin's pad bars."""
        bad = set()
        for n, els in self.route_of.items():
            for i in els:
                if self.others(n, i):
                    bad.add(n)
                    self.hist[i] += HISTORY
        for n, os in self.opts_of.items():
            for oid in os:
                if self.opt_cost(n, oid) > self.opt_hist[oid] * SHAPE:
                    bad.add(n)
                    self.opt_hist[oid] += self.pres
        for n, ws in self.windows.items():
            for s in ws:
                c = self.site_cost(n, s, s == self.pads.get(n))
                if c > self.site_hist[s] * SHAPE:
                    bad.add(n)
                    self.site_hist[s] += self.pres
        return bad

    def run(self, rounds: int = ROUNDS) -> tuple[Solution, int]:
        """Route every net, then again, one at a time and each beside all the others, those
        that share, until none does, the rounds run out, or STALL rounds pass without fewer
        nets sharing: (the routing, the rounds it took)."""
        p = self.p
        order = sorted(p.nets, key=lambda n: (-_span(p, n), n))
        todo = list(order)
        fewest, since = len(order) + 1, 0
        k = 0
        for k in range(1, rounds + 1):
            failed = set()
            for n in todo:
                self.rip_up(n)
                if not self.route_net(n):
                    failed.add(n)
            bad = self.shared() | failed
            if not bad:
                break
            fewest, since = (len(bad), 0) if len(bad) < fewest else (fewest, since + 1)
            if since >= STALL:
                break
            self.pres = min(self.pres * PRESENT_GROWTH, PRESENT_MAX)
            todo = [n for n in order if n in bad]
        return self.solution(), k

    def solution(self) -> Solution:
        use = {(n, i) for n, els in self.route_of.items() for i in els}
        chosen = set(self.always) | {o for os in self.opts_of.values() for o in os}
        return Solution(use, chosen, dict(self.pads), {n: list(w) for n, w in self.windows.items()})


def _span(p: Problem, n: str) -> int:
    xs = [o.x for t in p.by_net[n] for o in t.options if o.shape is not None]
    return max(xs) - min(xs) if xs else p.pl.width


def close_notches(prob: Problem, sol: Solution) -> Solution:
    """A notch between two elements of one net closed by a wire that covers it, where the wire
    and its nodes may carry the net and no other net uses them or comes within spacing."""
    used = set(sol.use)
    owner = {i: n for n, i in used}
    near = defaultdict(list)
    for layer, i, j, d, over in prob.near:
        near[i].append(j)
        near[j].append(i)
    for _ in range(4):
        added = False
        for layer, i, j, d, over in prob.near:
            n = owner.get(i)
            if n is None or owner.get(j) != n or layer == L.MCON or over or d == 0 \
                    or prob.elems[i].kind == prob.elems[j].kind == "cap":
                continue
            cover = prob.covering(layer, gap_box(prob.elems[i].rect, prob.elems[j].rect))
            if any((n, k) in used for k in cover):
                continue
            for k in cover:
                need = [k] + [prob.index[v] for v in prob.elems[k].nodes]
                if all(n in prob.allowed[x] and owner.get(x, n) == n
                       and all(owner.get(y, n) == n for y in near[x]) for x in need):
                    for x in need:
                        used.add((n, x))
                        owner[x] = n
                    added = True
                    break
        if not added:
            break
    return Solution(used, sol.chosen, sol.pads, sol.windows)
