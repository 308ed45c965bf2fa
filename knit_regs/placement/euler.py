"""Euler-path ordering of transistors over the N and P diffusion graphs.

A diffusion graph has one vertex per diffusion net and one edge per transistor
finger.  A trail through it is a row of gates in which neighbours share their
diffusion; the fewest trails that cover every edge is the fewest diffusion
breaks.  For a CMOS cell both graphs must be walked in the same gate order, so
the placer searches sequences of *slots* (an N finger and a P finger on the same
gate net, or one of them alone) that are trails in both graphs at once.
"""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass


# ---------------------------------------------------------------------------
# single graph: minimum trail cover (Hierholzer after pairing odd vertices)
# ---------------------------------------------------------------------------
def trails(edges: list[tuple[str, str, str]]) -> list[list[tuple[str, str, str]]]:
    """Cover the multigraph ``edges`` = [(u, v, label)] with the fewest trails.

    Each trail is a list of (from, to, label) in walking order.  The count is
    max(1, odd/2) per connected component (Euler's theorem).
    """
    adj: dict[str, list[int]] = defaultdict(list)
    for i, (u, v, _) in enumerate(edges):
        adj[u].append(i)
        adj[v].append(i)
    used = [False] * len(edges)
    out = []
    for comp in _components(edges, adj):
        odd = sorted(v for v in comp if len(adj[v]) % 2)
        # join odd vertices in pairs with virtual edges, walk one Euler circuit, cut at them
        virtual = [(odd[i], odd[i + 1], None) for i in range(2, len(odd), 2)]
        all_e = [e for e in edges] + virtual
        vadj: dict[str, list[int]] = defaultdict(list)
        for i, (u, v, _) in enumerate(all_e):
            if u in comp:
                vadj[u].append(i)
                vadj[v].append(i)
        start = odd[0] if odd else sorted(comp)[0]
        vused = [u for u in used] + [False] * len(virtual)
        circuit = _hierholzer(start, all_e, vadj, vused)
        for i, flag in enumerate(vused[:len(edges)]):
            used[i] = used[i] or flag
        out.extend(_split_virtual(circuit, all_e))
    return [t for t in out if t]


def _components(edges, adj) -> list[set[str]]:
    seen: set[str] = set()
    comps = []
    for v in sorted(adj):
        if v in seen:
            continue
        stack, comp = [v], set()
        while stack:
            x = stack.pop()
            if x in comp:
                continue
            comp.add(x)
            for i in adj[x]:
                u, w, _ = edges[i]
                stack.append(w if u == x else u)
        seen |= comp
        comps.append(comp)
    return comps


def _hierholzer(start, edges, adj, used) -> list[tuple[str, int | None]]:
    """Iterative Hierholzer: returns [(vertex, edge index that led here)]."""
    stack: list[tuple[str, int | None]] = [(start, None)]
    path = []
    ptr: dict[str, int] = defaultdict(int)
    while stack:
        v, via = stack[-1]
        lst = adj[v]
        while ptr[v] < len(lst) and used[lst[ptr[v]]]:
            ptr[v] += 1
        if ptr[v] == len(lst):
            path.append(stack.pop())
        else:
            i = lst[ptr[v]]
            used[i] = True
            u, w, _ = edges[i]
            stack.append((w if u == v else u, i))
    path.reverse()
    return path


def _split_virtual(circuit, edges) -> list[list[tuple[str, str, str]]]:
    out, cur = [], []
    for (a, _), (b, i) in zip(circuit, circuit[1:]):
        if edges[i][2] is None:
            out.append(cur)
            cur = []
        else:
            cur.append((a, b, edges[i][2]))
    out.append(cur)
    return out


# ---------------------------------------------------------------------------
# both graphs at once: order slots so that N and P trails break least
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Finger:
    """One transistor finger: a diffusion edge between left and right nets."""
    dev: str
    kind: str
    left: str
    gate: str
    right: str
    w: int

    def flipped(self) -> "Finger":
        return Finger(self.dev, self.kind, self.right, self.gate, self.left, self.w)


@dataclass(frozen=True)
class Slot:
    """One gate column: an N finger and/or a P finger."""
    n: Finger | None
    p: Finger | None

    @property
    def gate_nets(self) -> tuple[str, ...]:
        return tuple(sorted({f.gate for f in (self.n, self.p) if f}))

    def variants(self):
        for n in ((self.n, self.n.flipped()) if self.n else (None,)):
            for p in ((self.p, self.p.flipped()) if self.p else (None,)):
                yield Slot(n, p)


def breaks_between(a: Slot, b: Slot) -> int:
    """Diffusion breaks between two neighbouring slots (0, 1 or 2)."""
    cost = 0
    for fa, fb in ((a.n, b.n), (a.p, b.p)):
        if fa and fb and fa.right != fb.left:
            cost += 1
        elif (fa is None) != (fb is None):
            cost += 1          # a diffusion ends: as wide as a break
    return cost


def order(slots: list[Slot], beam: int = 400) -> list[Slot]:
    """Beam search for the slot sequence (with orientations) of fewest breaks.

    Ties go to the lexicographically first sequence, so the result is
    deterministic.  For the cells of the row (<= ~16 slots) the beam is wide
    enough to be exhaustive in practice.
    """
    states: list[tuple[int, tuple[int, ...], tuple[Slot, ...]]] = [(0, (), ())]
    for _ in range(len(slots)):
        nxt = {}
        for cost, used, seq in states:
            for i, s in enumerate(slots):
                if i in used:
                    continue
                for v in s.variants():
                    c = cost + (breaks_between(seq[-1], v) if seq else 0)
                    key = (tuple(sorted(used + (i,))), _ends(v))
                    cand = (c, used + (i,), seq + (v,))
                    if key not in nxt or _rank(cand) < _rank(nxt[key]):
                        nxt[key] = cand
        states = sorted(nxt.values(), key=_rank)[:beam]
    return list(states[0][2])


def _ends(s: Slot) -> tuple:
    return (s.n.right if s.n else None, s.p.right if s.p else None)


def _rank(state) -> tuple:
    cost, used, seq = state
    return (cost, used)


def count_breaks(seq: list[Slot]) -> int:
    return sum(breaks_between(a, b) for a, b in zip(seq, seq[1:]))
