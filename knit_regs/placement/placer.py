"""Placement: fold devices into fingers, pair them into gate slots, order the
slots by the Euler search, and give every gate and diffusion contact its x.
"""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field

from ..schematic.netlist import Circuit
from ..tech import pins as P
from ..tech import template as T
from .euler import Finger, Slot, order


@dataclass(frozen=True)
class Contact:
    kind: str        # "n" or "p": which diffusion
    net: str
    x: int


@dataclass
class Placement:
    cell: str
    slots: list[Slot]
    gates: list[int]                     # x of each slot's gate
    contacts: list[Contact]
    diffs: list[tuple[str, int, int, int]] = field(default_factory=list)  # per finger (kind, x0, x1, w)
    width: int = 0
    breaks: int = 0

    def contacts_of(self, net: str) -> list[Contact]:
        return [c for c in self.contacts if c.net == net]


def fingers(circ: Circuit) -> list[Finger]:
    out = []
    for d in circ.devices:
        widths = T.finger_widths(d.w, d.kind)
        if widths is None:
            raise ValueError(f"{circ.source}: device {d.name} W={d.w / 1000} um cannot be folded")
        for k, w in enumerate(widths):
            f = Finger(f"{d.name}.{k}", d.kind, d.s, d.g, d.d, w)
            out.append(f if k % 2 == 0 else f.flipped())
    return out


def slots(fs: list[Finger]) -> list[Slot]:
    """Pair N and P fingers that share a gate net into one slot."""
    by_gate: dict[str, dict[str, list[Finger]]] = defaultdict(lambda: {"n": [], "p": []})
    for f in fs:
        by_gate[f.gate][f.kind].append(f)
    out = []
    for g in sorted(by_gate):
        ns, ps = by_gate[g]["n"], by_gate[g]["p"]
        for i in range(max(len(ns), len(ps))):
            out.append(Slot(ns[i] if i < len(ns) else None, ps[i] if i < len(ps) else None))
    return out


def _needs_contact(net: str, kind: str, circ: Circuit, fs: list[Finger]) -> bool:
    """An internal series node touched by exactly two fingers of one type needs no contact."""
    if net in circ.ports or net in P.RAILS:
        return True
    if any(f.gate == net for f in fs):
        return True
    touch = [f for f in fs if net in (f.left, f.right)]
    return not (len(touch) == 2 and all(f.kind == kind for f in touch))


def place(circ: Circuit) -> Placement:
    fs = fingers(circ)
    seq = order(slots(fs))
    return assign_x(circ.name, seq, circ, fs)


def _end_offset(seq: list[Slot], i: int, side: int) -> int:
    """Gate-to-contact distance at a diffusion end: wide enough for an li1
    stripe to cross the gate-contact row when N and P contacts there carry one net."""
    s = seq[i]
    nets = {(f.right if side > 0 else f.left) for f in (s.n, s.p) if f}
    if s.n and s.p and len(nets) == 1 and next(iter(nets)) not in P.RAILS:
        return T.CROSS_TO_GATE
    return T.CONTACT_TO_GATE


def assign_x(cell: str, seq: list[Slot], circ: Circuit, fs: list[Finger]) -> Placement:
    gates: list[int] = []
    contacts: list[Contact] = []
    x = T.DIFF_EDGE_MARGIN + T.DIFF_END + _end_offset(seq, 0, -1)
    breaks = 0
    for i, s in enumerate(seq):
        if i:
            prev = seq[i - 1]
            # a break only where one diffusion type has fingers on both sides
            # with different nets; a type that just ends or starts costs nothing
            broken = any(a and b and a.right != b.left for a, b in ((prev.n, s.n), (prev.p, s.p)))
            if not broken:
                x += T.PAD_TO_PAD
            else:
                breaks += 1
                x += (_end_offset(seq, i - 1, +1) + 2 * T.DIFF_END + T.DIFF_SPACE
                      + _end_offset(seq, i, -1))
        gates.append(x)
    # contacts, and the diffusion of each finger from its left edge to its right
    diffs = []
    for kind in "np":
        for i, s in enumerate(seq):
            f = getattr(s, kind)
            if f is None:
                continue
            prev = getattr(seq[i - 1], kind) if i else None
            nxt = getattr(seq[i + 1], kind) if i + 1 < len(seq) else None
            if prev and prev.right == f.left:            # shared with the previous gate
                x0 = (gates[i - 1] + gates[i]) // 2
            else:
                cx = gates[i] - _end_offset(seq, i, -1)
                contacts.append(Contact(kind, f.left, cx))
                x0 = cx - T.DIFF_END
            if nxt and nxt.left == f.right:
                x1 = (gates[i] + gates[i + 1]) // 2
                if _needs_contact(f.right, kind, circ, fs):
                    contacts.append(Contact(kind, f.right, x1))
            else:
                cx = gates[i] + _end_offset(seq, i, +1)
                contacts.append(Contact(kind, f.right, cx))
                x1 = cx + T.DIFF_END
            diffs.append((kind, x0, x1, f.w))
    right = max(x1 for _, _, x1, _ in diffs) + T.DIFF_EDGE_MARGIN
    width = T.width_in_sites(right) * T.SITE_W
    return Placement(cell, seq, gates, sorted(contacts, key=lambda c: (c.x, c.kind)), diffs, width, breaks)
