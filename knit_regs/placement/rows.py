"""Generator v2 placement: slot order over both diffusion rows, then exact x by CP-SAT.

The order is the project's Euler-path idea (euler.py: a row of gates in which
neighbours share diffusion), generalised to split gates: a slot may carry only
an n finger or only a p finger, and the other row's diffusion then runs on under
it, so the N and P trails are followed row by row, not slot by slot.  A beam
search over slot sequences (with finger flips) estimates the width of each
prefix from the row template; the best few orders go to ``place_x``, a CP-SAT
model of every gate, pad and contact x under the v2 template rules, which
minimises the width in sites and then spreads the slack.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from ..schematic.netlist import Circuit
from ..tech import rules as R
from ..tech import template as T
from .euler import Finger, Slot
from ..tech.pins import SUPPLY
from .placer import _needs_contact, fingers

U = 5                                   # the manufacturing grid; CP-SAT works in these units
HG = R.POLY_1A.value // 2                # half a gate line


SPREAD_TIME = 0.5          # deterministic seconds for the spreading stage (a good spread, not the best)


class PlacementError(RuntimeError):
    pass


@dataclass(frozen=True)
class Contact:
    kind: str        # "n" or "p"
    net: str
    x: int


@dataclass
class Group:
    """Neighbouring gate columns on one net: one poly bar in the pad row and one pad."""
    net: str
    slots: list[int]
    pad: int = 0
    x0: int = 0      # extent of the poly in the pad row
    x1: int = 0


@dataclass
class Placement2:
    cell: str
    slots: list[Slot]
    gates: list[int]
    groups: list[Group]
    contacts: list[Contact]
    diffs: list[tuple[str, int, int, int]] = field(default_factory=list)   # (kind, x0, x1, w)
    width: int = 0
    breaks: int = 0

    @property
    def sites(self) -> int:
        return self.width // T.SITE_W


def gate_net(s: Slot) -> str:
    return (s.n or s.p).gate


# --------------------------------------------------------------------------- order
@dataclass(frozen=True)
class _State:
    x: int                    # x of the last gate
    last_net: str | None
    rows: tuple               # per row: (x of last gate in the row, right net) or None
    breaks: int
    seq: tuple
    left: tuple = (0, 0)      # fingers not yet placed, per row


def orders(circ: Circuit, fs: list[Finger] | None = None, keep: int = 6, beam: int = 600) -> list[list[Slot]]:
    """The ``keep`` best slot orders by estimated width (then breaks), deterministic.

    Pairing is part of the search: a step places an n and a p finger of one gate
    net in one column, or a single finger (a split-gate half column), with
    either flip; fingers that are alike are taken in index order only."""
    fs = fs if fs is not None else fingers(circ)
    need = {}

    def contact(net: str, kind: str) -> bool:
        if (net, kind) not in need:
            need[(net, kind)] = _needs_contact(net, kind, circ, fs)
        return need[(net, kind)]

    sig = [(f.kind, tuple(sorted((f.left, f.right))), f.gate, f.w) for f in fs]
    start = T.G2_DIFF_EDGE + T.G2_DIFF_END + T.G2_CONTACT_TO_GATE
    states: list[_State] = [_State(0, None, (None, None), 0, (),
                                    (sum(f.kind == "n" for f in fs), sum(f.kind == "p" for f in fs)))]
    done: list[_State] = []
    while states:
        nxt: dict = {}
        for st in states:
            used = _used(st)
            if len(used) == len(fs):
                done.append(st)
                continue
            free = [i for i, f in enumerate(fs) if i not in used
                    and not any(j < i and j not in used and sig[j] == sig[i] for j in range(len(fs)))]
            moves = [(i, None) if fs[i].kind == "n" else (None, i) for i in free]
            moves += [(i, j) for i in free for j in free
                      if fs[i].kind == "n" and fs[j].kind == "p" and fs[i].gate == fs[j].gate]
            for a, b in moves:
                slot = Slot(fs[a] if a is not None else None, fs[b] if b is not None else None)
                for v in slot.variants():
                    ns = _step(st, v, (a, b), start, contact)
                    key = (tuple(sorted(sig[k] for k in _used(ns))), ns.last_net,
                           tuple(r[1] if r else None for r in ns.rows))
                    if key not in nxt or _rank(ns) < _rank(nxt[key]):
                        nxt[key] = ns
        states = sorted(nxt.values(), key=_rank)[:beam]
    final = sorted(done, key=lambda s: (_width(s), s.breaks, _ids(s)))
    out, seen = [], set()
    for st in final:
        seq = tuple(v for _, v in st.seq)
        if seq not in seen:
            seen.add(seq)
            out.append(list(seq))
        if len(out) == keep:
            break
    return out


def _used(st: "_State") -> set[int]:
    return {k for ab, _ in st.seq for k in ab if k is not None}


def _ids(st: "_State") -> tuple:
    return tuple((-1 if a is None else a, -1 if b is None else b) for (a, b), _ in st.seq)


def _step(st: _State, v: Slot, i: int, start: int, contact) -> _State:
    net = gate_net(v)
    if st.last_net is None:
        x = start
    else:
        x = st.x + (T.G2_GATE_PITCH if net == st.last_net else T.G2_PAD_TO_PAD)
    rows = list(st.rows)
    breaks = st.breaks
    for k, f in enumerate((v.n, v.p)):
        if f is None:
            continue
        r = rows[k]
        if r is None:
            x = max(x, start)
        elif r[1] == f.left:
            x = max(x, r[0] + (2 * T.G2_CONTACT_TO_GATE if contact(f.left, f.kind) else T.G2_GATE_PITCH))
        else:
            x = max(x, r[0] + 2 * T.G2_CONTACT_TO_GATE + T.G2_BREAK)
            breaks += 1
    for k, f in enumerate((v.n, v.p)):
        if f is not None:
            rows[k] = (x, f.right)
    left = (st.left[0] - (v.n is not None), st.left[1] - (v.p is not None))
    return _State(x, net, tuple(rows), breaks, st.seq + ((i, v),), left)


def _width(st: _State) -> int:
    end = T.G2_CONTACT_TO_GATE + T.G2_DIFF_END + T.G2_DIFF_EDGE
    return max([r[0] + end for r in st.rows if r] + [st.x + T.G2_PAD_POLY_HALF + T.G2_POLY_EDGE])


def _rank(st: _State) -> tuple:
    """Position so far plus a bound on what the unplaced fingers still need (the
    longer row, at the contacted pitch): states of different progress compare fairly."""
    return (max([st.x] + [r[0] for r in st.rows if r]) + 2 * T.G2_CONTACT_TO_GATE * max(st.left),
            st.breaks, _ids(st))


# --------------------------------------------------------------------------- exact x
def place_x(circ: Circuit, seq: list[Slot], fs: list[Finger], extra_sites: int = 0,
            spread: bool = True, min_sites: int = 1) -> Placement2:
    """Exact x of gates, pads and contacts for one slot order (CP-SAT, units of 5 nm)."""
    def u(nm: int) -> int:
        assert nm % U == 0, nm
        return nm // U

    m = cp_model.CpModel()
    hi = u(T.SITE_W) * (4 * len(seq) + 4)
    g = [m.NewIntVar(0, hi, f"g{i}") for i in range(len(seq))]
    sites = m.NewIntVar(min_sites, max(min_sites, 4 * len(seq) + 4), "sites")
    W = m.NewIntVar(0, hi, "W")
    m.Add(W == u(T.SITE_W) * sites)
    for a, b in zip(g, g[1:]):
        m.Add(b - a >= u(T.G2_GATE_PITCH))
    # groups: neighbouring slots of one gate net
    groups: list[Group] = []
    for i, s in enumerate(seq):
        if groups and groups[-1].net == gate_net(s):
            groups[-1].slots.append(i)
        else:
            groups.append(Group(gate_net(s), [i]))
    pads, Ls, Rs = [], [], []
    for k, gr in enumerate(groups):
        p = m.NewIntVar(0, hi, f"pad{k}")
        lo, up = m.NewIntVar(0, hi, f"L{k}"), m.NewIntVar(0, hi, f"R{k}")
        a, b = g[gr.slots[0]], g[gr.slots[-1]]
        off = u(T.G2_PAD_POLY_HALF - HG)                      # the pad covers the whole line width
        m.Add(p >= a - off)
        m.Add(p <= b + off)
        m.Add(lo <= a - u(HG))
        m.Add(lo <= p - u(T.G2_PAD_POLY_HALF))
        m.Add(up >= b + u(HG))
        m.Add(up >= p + u(T.G2_PAD_POLY_HALF))
        pads.append(p)
        Ls.append(lo)
        Rs.append(up)
    for k in range(len(groups) - 1):
        m.Add(Ls[k + 1] - Rs[k] >= u(R.POLY_2.value))
    m.Add(Ls[0] >= u(T.G2_POLY_EDGE))
    m.Add(Rs[-1] <= W - u(T.G2_POLY_EDGE))
    # rows
    c2g, end, edge = u(T.G2_CONTACT_TO_GATE), u(T.G2_DIFF_END), u(T.G2_DIFF_EDGE)
    cvars: list[tuple[str, str, object]] = []
    near: list[tuple[str, object, int, int]] = []        # contact net, x, slots around it
    runs: list[tuple[str, int, int, object, object]] = []   # per finger: kind, slot, w, left x var, right x var
    gaps = []
    breaks = 0
    for kind in "np":
        row = [(i, getattr(s, kind)) for i, s in enumerate(seq) if getattr(s, kind)]
        if not row:
            continue
        left_edge = {}
        right_edge = {}
        i0, f0 = row[0]
        c = m.NewIntVar(0, hi, f"c{kind}s")
        m.Add(c <= g[i0] - c2g)
        m.Add(c - end >= edge)
        cvars.append((kind, f0.left, c))
        near.append((f0.left, c, i0 - 1, i0))
        left_edge[i0] = c - end
        for (i, a), (j, b) in zip(row, row[1:]):
            if a.right == b.left:
                if _needs_contact(a.right, kind, circ, fs):
                    c = m.NewIntVar(0, hi, f"c{kind}{i}")
                    m.Add(c >= g[i] + c2g)
                    m.Add(c <= g[j] - c2g)
                    cvars.append((kind, a.right, c))
                    near.append((a.right, c, i, j))
                    gaps.append((c, g[i], g[j]))
                mid = m.NewIntVar(0, hi, f"m{kind}{i}")
                m.Add(2 * mid <= g[i] + g[j])
                m.Add(2 * mid >= g[i] + g[j] - 1)
                right_edge[i], left_edge[j] = mid, mid
            else:
                breaks += 1
                cl, cr = m.NewIntVar(0, hi, f"cl{kind}{i}"), m.NewIntVar(0, hi, f"cr{kind}{j}")
                m.Add(cl >= g[i] + c2g)
                m.Add(cr <= g[j] - c2g)
                m.Add(cr - cl >= u(T.G2_BREAK))
                cvars += [(kind, a.right, cl), (kind, b.left, cr)]
                near += [(a.right, cl, i, i + 1), (b.left, cr, j - 1, j)]
                right_edge[i], left_edge[j] = cl + end, cr - end
        i1, f1 = row[-1]
        c = m.NewIntVar(0, hi, f"c{kind}e")
        m.Add(c >= g[i1] + c2g)
        m.Add(c + end + edge <= W)
        cvars.append((kind, f1.right, c))
        near.append((f1.right, c, i1, i1 + 1))
        right_edge[i1] = c + end
        for i, f in row:
            runs.append((kind, i, f.w, left_edge[i], right_edge[i]))
    m.Minimize(sites)
    solver = _solver()
    st = solver.Solve(m)
    if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise PlacementError(f"{circ.name}: no legal x placement for the slot order")
    best = solver.Value(sites)
    m.Add(sites == best + extra_sites)
    if spread:
        # spread the slack: gate-to-gate gaps up to a pad pitch, pad gaps, centred contacts
        terms = []
        for k, (a, b) in enumerate(zip(g, g[1:])):
            t = m.NewIntVar(0, hi, f"sp{k}")
            m.Add(t <= b - a)
            m.Add(t <= u(T.G2_PAD_TO_PAD + 120))
            terms.append(t)
        for k in range(len(groups) - 1):
            t = m.NewIntVar(0, hi, f"pg{k}")
            m.Add(t <= pads[k + 1] - pads[k])
            m.Add(t <= u(T.G2_PAD_TO_PAD + 240))
            terms.append(t)
        # room beside the pads: a signal contact as far from a foreign pad as an mcon pad
        # column needs (then li1 may cross the gap there, or met1 pass the pad's mcon)
        clear = u(T.G2_M1_PAD_HALF + R.M1_2.value + T.G2_M1_PAD_HALF)
        for k, (net, c, i, j) in enumerate(near):
            if net in SUPPLY.values():
                continue
            for q, gr in enumerate(groups):
                if gr.net == net or gr.slots[-1] < i - 1 or gr.slots[0] > j + 1:
                    continue
                if gr.slots[-1] <= i:            # the pad is left of the contact (pad-to-gate reach < c2g)
                    dist = c - pads[q]
                elif gr.slots[0] >= j:
                    dist = pads[q] - c
                else:
                    continue
                t = m.NewIntVar(0, clear, f"cl{k}_{q}")
                m.Add(t <= dist)
                terms.append(3 * t)
        for k, (c, a, b) in enumerate(gaps):
            d = m.NewIntVar(0, hi, f"cd{k}")
            m.Add(d >= 2 * c - a - b)
            m.Add(d >= a + b - 2 * c)
            terms.append(-d)
        m.Maximize(sum(terms))
        solver.parameters.max_deterministic_time = SPREAD_TIME
        st = solver.Solve(m)
        if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            raise PlacementError(f"{circ.name}: spreading failed")
    val = lambda v: solver.Value(v) * U if not isinstance(v, int) else v * U  # noqa: E731
    gates = [val(x) for x in g]
    for k, gr in enumerate(groups):
        gr.pad, gr.x0, gr.x1 = val(pads[k]), val(Ls[k]), val(Rs[k])
    contacts = sorted({Contact(kind, net, val(c)) for kind, net, c in cvars}, key=lambda c: (c.x, c.kind))
    diffs = [(kind, _ev(solver, lo) * U, _ev(solver, hi_) * U, w) for kind, i, w, lo, hi_ in runs]
    return Placement2(circ.name, list(seq), gates, groups, contacts, diffs, solver.Value(W) * U, breaks)


def _ev(solver, expr) -> int:
    return solver.Value(expr)


def _solver() -> cp_model.CpSolver:
    s = cp_model.CpSolver()
    s.parameters.num_workers = 1
    s.parameters.random_seed = 1
    s.parameters.max_deterministic_time = 10.0
    return s


def candidates(circ: Circuit, keep: int = 6) -> list[Placement2]:
    fs = fingers(circ)
    out = []
    for seq in orders(circ, fs, keep):
        try:
            out.append(place_x(circ, seq, fs))
        except PlacementError:
            continue
    if not out:
        raise PlacementError(f"{circ.name}: no slot order could be placed")
    return sorted(out, key=lambda p: p.width)
