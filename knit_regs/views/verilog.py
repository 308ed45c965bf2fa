"""Verilog functional models with specify blocks, in the kit's style: the power
pins appear only under `ifdef USE_POWER_PINS`."""
from __future__ import annotations

import re

POWER = ["VPWR", "VGND", "VPB", "VNB"]


def to_verilog(expr: str) -> str:
    """Liberty expression (!, &, |, constants) -> Verilog."""
    if expr in ("0", "1"):
        return f"1'b{expr}"
    return expr.replace("!", "~")


def module(info: dict, delays: dict[tuple[str, str], tuple[float, float]]) -> str:
    """One cell; delays[(from, to)] = (rise, fall) in ns from the typical Liberty."""
    name = info["name"]
    signals = [p["name"] for p in info["ports"] if p["name"] not in POWER]
    powers = [p["name"] for p in info["ports"] if p["name"] in POWER]
    out = ["`celldefine", f"module {name} ("]
    out.append(",\n".join(f"    {s}" for s in signals) if signals else "")
    if powers:
        out += ["`ifdef USE_POWER_PINS", ("    ," if signals else "    ") + ", ".join(powers), "`endif"]
    out.append(");")
    for p in info["ports"]:
        if p["name"] in signals:
            out.append(f"    {p['direction']} {p['name']};")
    if powers:
        out += ["`ifdef USE_POWER_PINS"] + [f"    inout {p};" for p in powers] + ["`endif"]
    for o, e in sorted(info["function"].items()):
        out.append(f"    assign {o} = {to_verilog(e)};")
    arcs = [a for a in info["arcs"] if (a["from"], a["to"]) in delays]
    if arcs:
        out.append("    specify")
        for a in arcs:
            rise, fall = delays[(a["from"], a["to"])]
            out.append(f"        ({a['from']} => {a['to']}) = ({rise:.4f}, {fall:.4f});")
        out.append("    endspecify")
    out += ["endmodule", "`endcelldefine", ""]
    return "\n".join(x for x in out if x != "")


def library(modules: list[str]) -> str:
    return "`timescale 1ns / 1ps\n`default_nettype none\n\n" + "\n".join(modules) + "\n`default_nettype wire\n"


_TABLE = re.compile(r"(cell_rise|cell_fall)\s*\(\s*\w+\s*\)\s*\{(.*?)\}", re.S)


def delays_from_liberty(lib_text: str, cell: str, slew_index: int = 1, load_index: int = 1
                        ) -> dict[tuple[str, str], tuple[float, float]]:
    """(rise, fall) at one table point per arc of `cell` from our own Liberty text."""
    m = re.search(r"cell\s*\(\s*\"?%s\"?\s*\)\s*\{" % re.escape(cell), lib_text)
    if not m:
        return {}
    body = _block(lib_text, m.end() - 1)
    out = {}
    for pm in re.finditer(r"pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body):
        pin_body = _block(body, pm.end() - 1)
        for tm in re.finditer(r"timing\s*\(\s*\)\s*\{", pin_body):
            tb = _block(pin_body, tm.end() - 1)
            rel = re.search(r"related_pin\s*:\s*\"?(\w+)\"?", tb).group(1)
            vals = {}
            for kind, tbl in _TABLE.findall(tb):
                rows = re.search(r"values\s*\((.*?)\)\s*;", tbl, re.S).group(1)
                rows = [[float(v) for v in r.split(",")] for r in re.findall(r"\"([^\"]*)\"", rows)]
                vals[kind] = rows[slew_index][load_index]
            out[(rel, pm.group(1))] = (vals["cell_rise"], vals["cell_fall"])
    return out


def _block(text: str, open_brace: int) -> str:
    depth = 0
    for i in range(open_brace, len(text)):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return text[open_brace + 1:i]
    raise ValueError("unbalanced braces in Liberty text")
