"""A cell's logic function, read from its transistor netlist by switch-level
evaluation, so that Verilog, Liberty and the vector checks all come from the
schematic rather than from a hand-written table.

Every input combination is applied; VPWR is 1, VGND is 0; an nfet conducts
when its gate is 1 and a pfet when its gate is 0.  A node takes the value of
the supply it is connected to through conducting devices.  Nodes without any
input dependence (tie outputs) are found by iterating from an unknown state.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from ..tech import pins as P
from .netlist import Circuit

X = None  # unknown


@dataclass
class Function:
    inputs: list[str]
    outputs: list[str]
    table: dict[tuple[int, ...], dict[str, int | None]]   # input values -> output values

    def expr(self, out: str) -> str:
        """Liberty/Verilog-style expression: a constant, a literal or a sum of products."""
        rows = {k: v[out] for k, v in self.table.items()}
        vals = set(rows.values())
        if vals == {1}:
            return "1"
        if vals == {0}:
            return "0"
        for i, name in enumerate(self.inputs):
            if all(v == k[i] for k, v in rows.items()):
                return name
            if all(v == 1 - k[i] for k, v in rows.items()):
                return f"!{name}"
        terms = [" & ".join(n if b else f"!{n}" for n, b in zip(self.inputs, k))
                 for k, v in sorted(rows.items()) if v == 1]
        return " | ".join(f"({t})" for t in terms)

    def unate(self, inp: str, out: str) -> str:
        """positive_unate, negative_unate or non_unate for the arc inp -> out."""
        i = self.inputs.index(inp)
        pos = neg = False
        for k, row in self.table.items():
            if k[i] == 0:
                k1 = k[:i] + (1,) + k[i + 1:]
                v, w = row[out], self.table[k1][out]
                pos |= (v, w) == (0, 1)
                neg |= (v, w) == (1, 0)
        return "non_unate" if pos and neg else "negative_unate" if neg else "positive_unate"

    def sensitizing(self, inp: str, out: str) -> list[tuple[int, ...]]:
        """Side-input values (in input order, without inp) for which out follows inp."""
        i = self.inputs.index(inp)
        res = []
        for k in self.table:
            if k[i] == 0:
                k1 = k[:i] + (1,) + k[i + 1:]
                if self.table[k][out] != self.table[k1][out]:
                    res.append(k[:i] + k[i + 1:])
        return res


def evaluate(circ: Circuit) -> Function:
    inputs = [p for p in circ.signal_ports if circ.directions.get(p) == "I"]
    outputs = [p for p in circ.signal_ports if circ.directions.get(p) == "O"]
    table = {}
    for vals in itertools.product((0, 1), repeat=len(inputs)):
        node = _resolve(circ, dict(zip(inputs, vals)))
        table[vals] = {o: node.get(o) for o in outputs}
    return Function(inputs, outputs, table)


def _resolve(circ: Circuit, fixed: dict[str, int]) -> dict[str, int | None]:
    """Settle from unknown; nodes left unknown (feedback, as in a tie cell) are
    guessed, and the one guess that settles into itself with every node driven wins."""
    node = _settle(circ, fixed, {})
    unknown = sorted(n for n in circ.nets() if node.get(n) is X and n not in P.POWER_PINS)
    if not unknown:
        return node
    stable = []
    for guess in itertools.product((0, 1), repeat=len(unknown)):
        g = dict(zip(unknown, guess))
        after = _settle(circ, fixed, g)
        if all(after.get(n) == g[n] for n in unknown):
            stable.append(after)
    return stable[0] if len(stable) == 1 else node


def _settle(circ: Circuit, fixed: dict[str, int], start: dict[str, int]) -> dict[str, int | None]:
    value: dict[str, int | None] = {**P.LOGIC, **start, **fixed}
    for _ in range(2 * len(circ.devices) + 2):
        new = dict(value)
        groups = _conducting_groups(circ, value)
        for group in groups:
            driven = {value[n] for n in group if n in P.RAILS or n in fixed}
            driven.discard(X)
            v = driven.pop() if len(driven) == 1 else X
            for n in group:
                if n not in fixed and n not in P.POWER_PINS:
                    new[n] = v
        if new == value:
            break
        value = new
    return value


def _conducting_groups(circ: Circuit, value) -> list[set[str]]:
    parent: dict[str, str] = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    for d in circ.devices:
        find(d.d), find(d.s)
        g = value.get(d.g)
        if (d.kind == "n" and g == 1) or (d.kind == "p" and g == 0):
            parent[find(d.d)] = find(d.s)
    groups: dict[str, set[str]] = {}
    for n in list(parent):
        groups.setdefault(find(n), set()).add(n)
    return list(groups.values())
