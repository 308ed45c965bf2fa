"""Verilog functional models with specify blocks, in the kit's style: the power
pins appear only under `ifdef USE_POWER_PINS`."""
from __future__ import annotations

from ..liberty import reader as libread
from ..model import CellRecord
from ..tech.pins import POWER_PINS


def to_verilog(expr: str) -> str:
    """Liberty expression (!, &, |, constants) -> Verilog."""
    if expr in ("0", "1"):
        return f"1'b{expr}"
    return expr.replace("!", "~")


def module(info: CellRecord, delays: dict[tuple[str, str], tuple[float, float]]) -> str:
    """One cell; delays[(from, to)] = (rise, fall) in ns from the typical Liberty."""
    name = info.name
    signals = [p for p in info.port_names if p not in POWER_PINS]
    powers = [p for p in info.port_names if p in POWER_PINS]
    out = ["`celldefine", f"module {name} ("]
    out.append(",\n".join(f"    {s}" for s in signals) if signals else "")
    if powers:
        out += ["`ifdef USE_POWER_PINS", ("    ," if signals else "    ") + ", ".join(powers), "`endif"]
    out.append(");")
    for p in info.ports:
        if p.name in signals:
            out.append(f"    {p.direction} {p.name};")
    if powers:
        out += ["`ifdef USE_POWER_PINS"] + [f"    inout {p};" for p in powers] + ["`endif"]
    for o, e in sorted(info.function.items()):
        out.append(f"    assign {o} = {to_verilog(e)};")
    arcs = [a for a in info.arcs if (a.src, a.dst) in delays]
    if arcs:
        out.append("    specify")
        for a in arcs:
            rise, fall = delays[(a.src, a.dst)]
            out.append(f"        ({a.src} => {a.dst}) = ({rise:.4f}, {fall:.4f});")
        out.append("    endspecify")
    out += ["endmodule", "`endcelldefine", ""]
    return "\n".join(x for x in out if x != "")


def library(modules: list[str]) -> str:
    return "`timescale 1ns / 1ps\n`default_nettype none\n\n" + "\n".join(modules) + "\n`default_nettype wire\n"


def delays_from_liberty(lib_text: str, cell: str, slew_index: int = 1, load_index: int = 1
                        ) -> dict[tuple[str, str], tuple[float, float]]:
    """(rise, fall) at one table point per arc of `cell` from our own Liberty text."""
    c = libread.cells(lib_text).get(cell) if lib_text else None
    if not c:
        return {}
    out = {}
    for pin, p in c["pins"].items():
        for arc in p["timing"]:
            if "cell_rise" in arc and "cell_fall" in arc:
                out[(arc["related_pin"], pin)] = (arc["cell_rise"].values[slew_index][load_index],
                                                  arc["cell_fall"].values[slew_index][load_index])
    return out
