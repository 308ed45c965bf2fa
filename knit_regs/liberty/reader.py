"""A small reader for our own Liberty files (the ones `knit-regs characterize` writes).

Parses the group/attribute syntax generically (groups `name (args) { ... }`, simple
attributes `name : value ;`, complex attributes `name (args) ;`), then `cells()` turns the
tree into plain dicts: per cell area, leakage (total and per `when`), pins with direction,
capacitance and function, timing arcs with cell_rise/cell_fall/rise_transition/
fall_transition tables, and internal_power with rise_power/fall_power tables. Each table
is a `Table` with index_1 (input slew), index_2 (load) and values[i1][i2].
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str | list[str]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def sub(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]

    def row(self, i1: int) -> list[float]:
        return self.values[i1]


def _tokens(text: str):
    for m in _TOKEN.finditer(text):
        t = m.group(0)
        if t.isspace() or t.startswith("/*") or t.startswith("//") or t == "\\\n":
            continue
        yield t


def _unq(t: str) -> str:
    return t[1:-1] if len(t) >= 2 and t[0] == t[-1] == '"' else t


def parse(text: str) -> Group:
    """The whole file as a tree; returns the `library` group."""
    toks = list(_tokens(text))
    pos = 0

    def group_body(g: Group) -> None:
        nonlocal pos
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return
            if t == ";":
                pos += 1
                continue
            name = t
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] != ";" and toks[pos] != "}":
                    val.append(toks[pos])
                    pos += 1
                g.attrs[name] = _unq(" ".join(val))
                continue
            if toks[pos] == "(":
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(_unq(toks[pos]))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    child = Group(name, args)
                    group_body(child)
                    g.groups.append(child)
                else:
                    g.attrs[name] = args
                continue
            raise ValueError(f"Liberty syntax near token {pos}: {toks[pos - 1:pos + 3]}")

    root = Group("<root>", [])
    group_body(root)
    libs = root.sub("library")
    if not libs:
        raise ValueError("no library group in Liberty text")
    return libs[0]


def _floats(s: str) -> list[float]:
    return [float(v) for v in s.replace(",", " ").split()]


def table(g: Group, templates: dict[str, Group] | None = None) -> Table:
    tmpl = (templates or {}).get(g.args[0] if g.args else "", None)

    def idx(name):
        src = g.attrs.get(name) or (tmpl.attrs.get(name) if tmpl else None)
        return _floats(" ".join(src)) if src else []

    vals = g.attrs["values"]
    return Table(idx("index_1"), idx("index_2"), [_floats(r) for r in vals])


def _num(a, default=None):
    try:
        return float(a)
    except (TypeError, ValueError):
        return default


def cells(text: str) -> dict[str, dict]:
    """{cell: {"area", "cell_leakage_power", "leakage": [{"when", "value"}], "pins": {...}}}.

    pins[name] = {"direction", "capacitance", "function", "timing": [{"related_pin",
    "timing_sense", "cell_rise": Table, ...}], "internal_power": [{"related_pin",
    "rise_power": Table, "fall_power": Table}]}. Units are the library's (see `units`).
    """
    lib = parse(text)
    tmpls = {g.args[0]: g for g in lib.groups
             if g.kind in ("lu_table_template", "power_lut_template") and g.args}
    out = {}
    for c in lib.sub("cell"):
        pins = {}
        for p in c.sub("pin"):
            timing = []
            for t in p.sub("timing"):
                arc = {"related_pin": t.attrs.get("related_pin"), "timing_sense": t.attrs.get("timing_sense"),
                       "timing_type": t.attrs.get("timing_type"), "when": t.attrs.get("when")}
                for tg in t.groups:
                    arc[tg.kind] = table(tg, tmpls)
                timing.append(arc)
            power = []
            for ip in p.sub("internal_power"):
                e = {"related_pin": ip.attrs.get("related_pin"), "when": ip.attrs.get("when")}
                for tg in ip.groups:
                    e[tg.kind] = table(tg, tmpls)
                power.append(e)
            pins[p.args[0]] = {"direction": p.attrs.get("direction"),
                               "capacitance": _num(p.attrs.get("capacitance")),
                               "rise_capacitance": _num(p.attrs.get("rise_capacitance")),
                               "fall_capacitance": _num(p.attrs.get("fall_capacitance")),
                               "max_capacitance": _num(p.attrs.get("max_capacitance")),
                               "function": p.attrs.get("function"),
                               "timing": timing, "internal_power": power}
        out[c.args[0]] = {
            "area": _num(c.attrs.get("area")),
            "cell_leakage_power": _num(c.attrs.get("cell_leakage_power")),
            "leakage": [{"when": lp.attrs.get("when"), "value": _num(lp.attrs.get("value"))}
                        for lp in c.sub("leakage_power")],
            "pg_pins": [g.args[0] for g in c.sub("pg_pin")],
            "pins": pins,
        }
    return out


def units(text: str) -> dict[str, str]:
    """time_unit, leakage_power_unit, capacitive_load_unit ("1 pf"), ... of the library."""
    lib = parse(text)
    u = {k: v for k, v in lib.attrs.items() if k.endswith("_unit") and isinstance(v, str)}
    cl = lib.attrs.get("capacitive_load_unit")
    if isinstance(cl, list):
        u["capacitive_load_unit"] = " ".join(cl)
    return u


# a delay may be negative (the output crosses 50 % before a slow input does, the switching
# threshold being off VDD/2) down to this fraction of its input slew (tests/test_liberty.py)
EARLY_SLEW_FRACTION = 0.1


def early_delays(text: str) -> list[tuple[str, str, str, str, float, float]]:
    """Every cell_rise/cell_fall entry of a Liberty text below -EARLY_SLEW_FRACTION times its
    input slew: (cell, related pin, pin, table, delay, slew), the most negative of each table."""
    out = []
    for name, c in sorted(cells(text).items()):
        for pin, p in sorted(c["pins"].items()):
            for t in p["timing"]:
                for kind in ("cell_rise", "cell_fall"):
                    tb = t.get(kind)
                    if tb is None:
                        continue
                    bad = [(v, slew) for slew, row in zip(tb.index_1, tb.values) for v in row
                           if v <= -EARLY_SLEW_FRACTION * slew]
                    if bad:
                        v, slew = min(bad)
                        out.append((name, t["related_pin"], pin, kind, v, slew))
    return out
