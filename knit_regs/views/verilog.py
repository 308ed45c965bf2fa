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


def module(info: CellRecord, delays: dict[tuple, tuple[float, float]], constraints: dict | None = None) -> str:
    """One cell; delays[(from, to)] or [(from, to, timing_type)] = (rise, fall) in ns from the
    typical Liberty; constraints = {"setuphold": {pin: (setup, hold)}, "width": ns} of a latch."""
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
    lat = info.latch
    if lat:
        # a level-sensitive latch: IQ follows data_in while the enable holds
        out.append("    reg IQ;")
        out.append(f"    always @* if ({to_verilog(lat.enable)}) IQ = {to_verilog(lat.data_in)};")
        out.append("    wire IQN = ~IQ;")
    for o, e in sorted(info.function.items()):
        val = to_verilog(e)
        if o in info.three_state:
            val = f"({to_verilog(info.three_state[o])}) ? 1'bz : {val}"
        out.append(f"    assign {o} = {val};")
    arcs = [a for a in info.arcs if (a.src, a.dst, a.kind) in delays or (a.src, a.dst) in delays]
    checks = constraints or {}
    if arcs or checks:
        out.append("    specify")
        for a in arcs:
            rise, fall = delays.get((a.src, a.dst, a.kind)) or delays[(a.src, a.dst)]
            if a.kind in ("rising_edge", "falling_edge"):
                edge = "posedge" if a.kind == "rising_edge" else "negedge"
                data = lat.data_pins[0] if lat and lat.data_pins else a.dst
                out.append(f"        ({edge} {a.src} => ({a.dst} +: {data})) = ({rise:.4f}, {fall:.4f});")
            elif a.kind == "three_state_disable":
                continue          # the enable arc below carries the Z transitions
            elif a.kind == "three_state_enable":
                dis = delays.get((a.src, a.dst, "three_state_disable"), (rise, fall))
                # (01, 10, 0z, z1, 1z, z0)
                out.append(f"        ({a.src} => {a.dst}) = ({rise:.4f}, {fall:.4f}, {dis[0]:.4f}, "
                           f"{rise:.4f}, {dis[1]:.4f}, {fall:.4f});")
            else:
                out.append(f"        ({a.src} => {a.dst}) = ({rise:.4f}, {fall:.4f});")
        if lat and checks:
            close = "negedge" if lat.clock_active else "posedge"
            opening = "posedge" if lat.clock_active else "negedge"
            for p in lat.data_pins:
                if p in checks.get("setuphold", {}):
                    su, ho = checks["setuphold"][p]
                    out.append(f"        $setuphold({close} {lat.clock}, {p}, {su:.4f}, {ho:.4f});")
            if "width" in checks:
                out.append(f"        $width({opening} {lat.clock}, {checks['width']:.4f});")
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
                v = (arc["cell_rise"].values[slew_index][load_index],
                     arc["cell_fall"].values[slew_index][load_index])
                kind = arc.get("timing_type") or "combinational"
                if kind == "combinational":
                    out[(arc["related_pin"], pin)] = v
                else:
                    out[(arc["related_pin"], pin, kind)] = v
    return out


def constraints_from_liberty(lib_text: str, cell: str, slew_index: int = 1) -> dict:
    """A latch's setup/hold (the larger of data rise and fall) at one table point and its
    minimum pulse width, from our own Liberty text: {"setuphold": {pin: (s, h)}, "width": w}."""
    c = libread.cells(lib_text).get(cell) if lib_text else None
    if not c:
        return {}
    out: dict = {}
    sh: dict[str, dict[str, float]] = {}
    for pin, p in c["pins"].items():
        for arc in p["timing"]:
            kind = arc.get("timing_type") or ""
            tabs = [arc[k] for k in ("rise_constraint", "fall_constraint") if k in arc]
            if kind.startswith(("setup_", "hold_")) and tabs:
                v = max(t.values[slew_index][slew_index] for t in tabs)
                sh.setdefault(pin, {})[kind.split("_")[0]] = v
            elif kind == "min_pulse_width" and tabs:
                out["width"] = max(t.values[0][min(slew_index, len(t.values[0]) - 1)] for t in tabs)
    if sh:
        # Verilog's $setuphold window must not be empty: setup + hold >= 0
        out["setuphold"] = {p: (v.get("setup", 0.0), max(v.get("hold", 0.0), -v.get("setup", 0.0)))
                            for p, v in sh.items()}
    return out
