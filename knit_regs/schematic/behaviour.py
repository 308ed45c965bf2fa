"""What a cell does, as Liberty needs it: combinational outputs, latches and
tri-state outputs, from the transistor netlist by switch-level evaluation.

The evaluation is that of ``function.py`` (VPWR 1, VGND 0, an nfet conducts on
1, a pfet on 0) with two more values: a node in a conducting group that
reaches no rail and no input is *floating* (Z), and an input vector may have
*several* self-consistent states.  Per input vector every assignment of the
undetermined nodes is tried; an assignment is a state when settling from it
gives back every node that ends up driven (floating nodes may be anything).

* one state, every output 0/1            -> a combinational row;
* one state, an output floating           -> a Z row of that output (tri-state);
* two states that differ on an output     -> a storage row (the cell holds).

A cell with storage rows is a latch when the rows where it is transparent are
exactly those where an *enable* expression holds and, on them, the output is a
function of the inputs.  The *clock* is the enable itself when it is one
literal (``GATE``, ``!GATE_N``), otherwise the pin named by the schematic's
``knit_clock`` attribute; the other enable pins move into ``data_in`` with the
stored value ``IQ`` (``(D&DE) | (!DE&IQ)``), the way the kit writes an
enable flop's next_state.  The storage node is the internal net that equals Q
in every held state.

Tri-state outputs get ``three_state`` (the expression that is 1 where the
output floats) and a function minimized with the Z rows as don't-cares.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

from ..model import Arc, Latch
from ..tech import pins as P
from . import logic
from .function import Function, _conducting_groups
from .netlist import Circuit, SchematicError

X = None          # unknown / conflict
Z = "Z"           # floating


def _settle(circ: Circuit, fixed: dict[str, int], start: dict[str, int]) -> tuple[dict, set[str], bool]:
    """Settle from ``start``.  A group that reaches no rail and no input keeps the values
    its nodes had (charge), and its nodes are returned as floating; the flag says whether
    the nodes came to rest (an oscillating guess is no state)."""
    value = {**P.LOGIC, **start, **fixed}
    floating: set[str] = set()
    rest = False
    for _ in range(4 * len(circ.devices) + 4):
        new = dict(value)
        floating = set()
        for group in _conducting_groups(circ, value):
            driven = {value.get(n) for n in group if n in P.RAILS or n in fixed}
            if not driven:
                floating |= group
                continue
            v = driven.pop() if len(driven) == 1 and X not in driven else X
            for n in group:
                if n not in fixed and n not in P.POWER_PINS:
                    new[n] = v
        if new == value:
            rest = True
            break
        value = new
    return value, floating, rest


def states(circ: Circuit, fixed: dict[str, int]) -> list[dict]:
    """Every self-consistent state of the nets for one input vector; a floating net is Z."""
    node, fl, _ = _settle(circ, fixed, {})
    nets = sorted(n for n in circ.nets() if n not in P.POWER_PINS and n not in fixed)
    unknown = [n for n in nets if node.get(n) is X]
    found: dict[tuple, dict] = {}
    guesses = itertools.product((0, 1), repeat=len(unknown)) if unknown else [()]
    for guess in guesses:
        g = dict(zip(unknown, guess))
        after, fl, rest = _settle(circ, fixed, g)
        if rest and all(after.get(n) == g[n] for n in unknown):
            st = {n: (Z if n in fl else after.get(n)) for n in nets}
            st.update(fixed)
            found.setdefault(tuple(st[n] for n in nets), st)
    if not found:      # nothing settles into itself: report the undetermined nodes as such
        st = {n: (Z if n in fl else node.get(n)) for n in nets}
        st.update(fixed)
        return [st]
    # a state that leaves floating what another state drives only rests on charge (a tie
    # cell's both devices off): the driven one is the state
    fl_of = {k: {n for n in nets if v[n] == Z} for k, v in found.items()}
    keep = [v for k, v in found.items() if not any(fl_of[j] < fl_of[k] for j in found)]
    return keep


@dataclass
class Behaviour:
    function: Function                        # table: None where stored or floating
    outputs_fn: dict[str, str]                # Liberty function per output
    arcs: list[Arc]
    latch: Latch | None = None
    three_state: dict[str, str] = field(default_factory=dict)


def analyze(circ: Circuit, clock: str | None = None) -> Behaviour:
    inputs = [p for p in circ.signal_ports if circ.directions.get(p) == "I"]
    outputs = [p for p in circ.signal_ports if circ.directions.get(p) == "O"]
    rows: dict[tuple, list[dict]] = {}
    for vals in itertools.product((0, 1), repeat=len(inputs)):
        rows[vals] = states(circ, dict(zip(inputs, vals)))
    table = {}
    for k, st in rows.items():
        if len(st) == 1:
            table[k] = {o: (st[0].get(o) if st[0].get(o) in (0, 1) else None) for o in outputs}
        else:
            table[k] = {o: None for o in outputs}
    fn = Function(inputs, outputs, table)
    storage = {k: st for k, st in rows.items() if len(st) > 1}
    floating = {o: {k for k, st in rows.items() if len(st) == 1 and st[0].get(o) == Z} for o in outputs}
    undefined = [(k, o) for k, st in rows.items() if len(st) == 1 for o in outputs if st[0].get(o) is X]
    if undefined:
        k, o = undefined[0]
        raise SchematicError(f"{circ.source}: output {o} is driven to both rails (or undetermined) "
                             f"at {dict(zip(inputs, k))}")
    if storage:
        latch, out_fn = _latch(circ, inputs, outputs, rows, storage, clock)
        arcs = _arcs(fn)
        side = [p for p in inputs if p != latch.clock]
        opening = [w for w in [tuple(latch.side.get(p, 0) for p in side)]]
        for o in outputs:
            arcs.append(Arc(latch.clock, o, "non_unate", tuple(opening),
                            "rising_edge" if latch.clock_active else "falling_edge"))
        return Behaviour(fn, out_fn, arcs, latch=latch)
    three = {}
    out_fn = {}
    for o in outputs:
        on = {k for k, v in table.items() if v[o] == 1}
        if floating[o]:
            three[o] = logic.minimize(inputs, floating[o])
            out_fn[o] = logic.minimize(inputs, on, floating[o])
        else:
            out_fn[o] = logic.minimize(inputs, on)
    arcs = _arcs(fn)
    for o, cond in three.items():
        for e in sorted({p for p in inputs if p in _support(cond, inputs)}):
            i = inputs.index(e)
            # enabling edge: the value of e for which the output is driven
            act = 0 if any(k[i] == 1 and k in floating[o] for k in table) else 1
            sense = "positive_unate" if act == 1 else "negative_unate"
            anti = "negative_unate" if act == 1 else "positive_unate"
            arcs.append(Arc(e, o, sense, (), "three_state_enable"))
            arcs.append(Arc(e, o, anti, (), "three_state_disable"))
    return Behaviour(fn, out_fn, arcs, three_state=three)


def _support(expr: str, names: list[str]) -> set[str]:
    toks = expr.replace("!", " ").replace("&", " ").replace("|", " ").replace("(", " ").replace(")", " ").split()
    return {t for t in toks if t in names}


def _arcs(fn: Function) -> list[Arc]:
    """Combinational (data) arcs: pairs of rows that differ in one input and both have 0/1 outputs."""
    arcs = []
    for o in fn.outputs:
        for inp in fn.inputs:
            i = fn.inputs.index(inp)
            sens, pos, neg = [], False, False
            for k in sorted(fn.table):
                if k[i] == 0:
                    k1 = k[:i] + (1,) + k[i + 1:]
                    a, b = fn.table[k][o], fn.table[k1][o]
                    if a is None or b is None or a == b:
                        continue
                    sens.append(k[:i] + k[i + 1:])
                    pos |= (a, b) == (0, 1)
                    neg |= (a, b) == (1, 0)
            if sens:
                unate = "non_unate" if pos and neg else "negative_unate" if neg else "positive_unate"
                arcs.append(Arc(inp, o, unate, tuple(sens)))
    return arcs


def _latch(circ, inputs, outputs, rows, storage, clock):
    where = f"{circ.source}"
    transparent = {k for k in rows if k not in storage}
    enable = logic.minimize(inputs, transparent)
    lits = enable.split("&") if ("|" not in enable) else None
    if lits is None:
        raise SchematicError(f"{where}: the cell holds except where {enable}; not a product of "
                             f"inputs, so not a latch this tool can describe")
    if len(lits) == 1:
        clk_lit = lits[0]
    else:
        if clock is None:
            raise SchematicError(f"{where}: the latch is open where {enable}; name the clock pin "
                                 f"with knit_clock=\"...\" in the K block")
        cand = [l for l in lits if l.lstrip("!") == clock]
        if not cand:
            raise SchematicError(f"{where}: knit_clock {clock} is not in the enable {enable}")
        clk_lit = cand[0]
    clk = clk_lit.lstrip("!")
    active = 0 if clk_lit.startswith("!") else 1
    # storage node: an internal net equal to the (first) output in every held state
    o0 = outputs[0]
    nets = sorted(n for n in circ.nets() if n not in P.POWER_PINS and n not in inputs)
    internal = [n for n in nets if n not in outputs] + [o0]
    node = next((n for n in internal
                 if all(s.get(n) == s.get(o0) and s.get(o0) in (0, 1) for st in storage.values() for s in st)),
                None)
    if node is None:
        raise SchematicError(f"{where}: no net holds the output's value in every held state")
    out_fn = {}
    for o in outputs:
        same = all(s.get(o) == s.get(node) for st in storage.values() for s in st)
        inv = all(s.get(o) == 1 - s.get(node) for st in storage.values() for s in st if s.get(node) in (0, 1))
        if not (same or inv):
            raise SchematicError(f"{where}: output {o} is not the stored value or its complement")
        out_fn[o] = "IQ" if same else "IQN"
    # next state while the clock is active: the output's value where transparent, IQ where held
    others = [p for p in inputs if p != clk]
    on = set()
    ci = inputs.index(clk)
    for k, st in rows.items():
        if k[ci] != active:
            continue
        rest = k[:ci] + k[ci + 1:]
        for iq in (0, 1):
            if k in storage:
                v = iq
            else:
                s = st[0]
                v = s.get(node)
            if v == 1:
                on.add(rest + (iq,))
    # where the clock is inactive the cell must hold
    leaky = [k for k in rows if k[ci] != active and k not in storage]
    if leaky:
        raise SchematicError(f"{where}: the output follows the inputs at {dict(zip(inputs, leaky[0]))} "
                             f"although the clock {clk} is inactive")
    names = others + ["IQ"]
    data_in = logic.minimize(names, on)
    # pins whose value is written: unate in data_in (D), while binate ones (DE) steer
    data_pins = []
    for p in others:
        i = names.index(p)
        pos = neg = False
        for t in itertools.product((0, 1), repeat=len(names)):
            if t[i] == 0:
                t1 = t[:i] + (1,) + t[i + 1:]
                a, b = t in on, t1 in on
                pos |= (not a) and b
                neg |= a and (not b)
        if pos != neg:
            data_pins.append(p)
    # side inputs that let a write through (every other literal of the enable active)
    side = {}
    for l in lits:
        p = l.lstrip("!")
        if p != clk:
            side[p] = 0 if l.startswith("!") else 1
    return Latch(storage=node, enable=clk_lit, clock=clk, clock_active=active, data_in=data_in,
                 data_pins=data_pins, side=side), out_fn
