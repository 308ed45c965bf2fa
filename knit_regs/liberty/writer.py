"""The Liberty writer: a library per corner from characterization results.

Every measured number has 4 significant digits (``fmt``), so a rerun gives
the same bytes.  reader.py beside this file reads what this one writes.
"""
from __future__ import annotations

import math

from ..tech import pins as P
from ..tech.corners import get as get_corner

MAX_TRANSITION_NS = 1.5          # the last index_1 point; the kit's max_transition


def fmt(x: float) -> str:
    """4 significant digits, plain decimal notation (no exponent), no trailing zeros."""
    if x == 0 or not math.isfinite(x):
        if not math.isfinite(x):
            raise ValueError(f"non-finite value {x!r} cannot go into Liberty")
        return "0"
    r = float(f"{x:.4g}")
    if r == 0:
        return "0"
    dec = max(0, 3 - math.floor(math.log10(abs(r))))
    s = f"{r:.{dec}f}"
    if "." in s:
        s = s.rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _g(x: float) -> str:
    """Number for the SPICE deck (deterministic)."""
    return f"{x:.6g}"


# ---------------------------------------------------------------- Liberty text
def _tmpl_name(loads) -> str:
    return "del_5x5_" + "_".join(fmt(x * 1000).replace(".", "p") for x in (loads[0], loads[-1]))


def _values(rows, ind: str) -> list[str]:
    body = [", ".join(fmt(v) for v in row) for row in rows]
    out = [f'{ind}values("{body[0]}", \\']
    for i, b in enumerate(body[1:], 1):
        out.append(f'{ind}    "{b}"' + (", \\" if i < len(body) - 1 else ");"))
    if len(body) == 1:
        out[0] = f'{ind}values("{body[0]}");'
    return out


def _table(kind: str, tmpl: str, t: dict, ind: str) -> list[str]:
    # unquoted template name (valid Liberty; views/verilog.py's reader expects it)
    L = [f'{ind}{kind} ({tmpl}) {{',
         f'{ind}    index_1("{", ".join(fmt(x) for x in t["index_1"])}");',
         f'{ind}    index_2("{", ".join(fmt(x) for x in t["index_2"])}");']
    L += _values(t[kind], ind + "    ")
    L.append(f"{ind}}}")
    return L


def _expr(f: str) -> str:
    return f if f in ("0", "1") else f"({f})"


def write_library(cells_data: list[dict], corner) -> str:
    """A complete Liberty library ``knit_regs__<corner>`` from ``characterize`` results."""
    corner = get_corner(corner)
    cells = sorted(cells_data, key=lambda c: c["name"])
    v = fmt(corner.vdd)
    L = [f'library ("{corner.lib_name}") {{',
         '    technology ("cmos");',
         '    delay_model : "table_lookup";',
         '    time_unit : "1ns";',
         '    voltage_unit : "1V";',
         '    current_unit : "1mA";',
         '    leakage_power_unit : "1nW";',
         '    pulling_resistance_unit : "1kohm";',
         '    capacitive_load_unit (1, "pf");',
         '    default_cell_leakage_power : 0;',
         '    default_fanout_load : 1;',
         '    default_inout_pin_cap : 0;',
         '    default_input_pin_cap : 0;',
         '    default_output_pin_cap : 0;',
         f'    default_max_transition : {fmt(MAX_TRANSITION_NS)};',
         f'    nom_process : {fmt(corner.process)};',
         f'    nom_temperature : {fmt(corner.temp_c)};',
         f'    nom_voltage : {v};',
         f'    default_operating_conditions : "{corner.name}";',
         f'    operating_conditions ("{corner.name}") {{',
         f'        process : {fmt(corner.process)};',
         f'        temperature : {fmt(corner.temp_c)};',
         f'        voltage : {v};',
         '        tree_type : "balanced_tree";',
         '    }',
         *(f'    voltage_map ("{p}", {v if P.LOGIC[p] else 0});' for p in P.POWER_PINS),
         '    input_threshold_pct_rise : 50;',
         '    input_threshold_pct_fall : 50;',
         '    output_threshold_pct_rise : 50;',
         '    output_threshold_pct_fall : 50;',
         '    slew_lower_threshold_pct_rise : 20;',
         '    slew_upper_threshold_pct_rise : 80;',
         '    slew_lower_threshold_pct_fall : 20;',
         '    slew_upper_threshold_pct_fall : 80;',
         '    slew_derate_from_library : 1;']
    # templates: one per distinct load index
    tmpls = {}
    for c in cells:
        for t in c["timing"]:
            tmpls.setdefault(_tmpl_name(t["index_2"]), t)
    for name, t in sorted(tmpls.items()):
        for kw, pre in (("lu_table_template", ""), ("power_lut_template", "power_")):
            L += [f'    {kw} ({pre}{name}) {{',
                  '        variable_1 : input_net_transition;' if not pre else
                  '        variable_1 : input_transition_time;',
                  '        variable_2 : total_output_net_capacitance;',
                  f'        index_1("{", ".join(fmt(x) for x in t["index_1"])}");',
                  f'        index_2("{", ".join(fmt(x) for x in t["index_2"])}");',
                  '    }']
    for c in cells:
        L += [""] + _cell(c)
    L.append("}")
    return "\n".join(L) + "\n"


def footprint(name: str) -> str:
    """Cells that differ only in drive share a footprint (knit_inv_1, _2, _4 -> knit_inv)."""
    return name.rsplit("_", 1)[0] if name.rsplit("_", 1)[-1].isdigit() else name


def _cell(c: dict) -> list[str]:
    port_names = [p["name"] for p in c["ports"]]
    ind = "        "
    # the area is geometry (exact in cell.json), so it is not rounded to 4 digits
    L = [f'    cell ("{c["name"]}") {{', f'{ind}area : {_g(c["area"])};',
         f'{ind}cell_footprint : "{footprint(c["name"])}";']
    leaks = c["leakage"]
    L.append(f'{ind}cell_leakage_power : {fmt(sum(l["nw"] for l in leaks) / len(leaks))};')
    for l in leaks:
        if l["when"]:
            L += [f"{ind}leakage_power () {{", f'{ind}    when : "{l["when"]}";',
                  f'{ind}    value : {fmt(l["nw"])};', f"{ind}}}"]
    if not c["outputs"] and not c["inputs"]:
        # physical-only cells (tap, fill, decap): never synthesized, never resized
        L += [f"{ind}dont_touch : true;", f"{ind}dont_use : true;"]
    for pg in P.POWER_PINS:
        if pg not in port_names:
            continue
        typ, bias = P.PG_TYPE[pg]
        L += [f'{ind}pg_pin ("{pg}") {{', f'{ind}    pg_type : "{typ}";', f'{ind}    voltage_name : "{pg}";']
        if bias and bias in port_names:
            L.append(f'{ind}    related_bias_pin : "{bias}";')
        if typ in ("nwell", "pwell"):
            L.append(f'{ind}    physical_connection : "device_layer";')
        L.append(f"{ind}}}")
    rel = []
    if P.VPWR in port_names:
        rel.append(f'{ind}    related_power_pin : "{P.VPWR}";')
    if P.VGND in port_names:
        rel.append(f'{ind}    related_ground_pin : "{P.VGND}";')
    for p in c["inputs"]:
        cap = c["pin_cap"].get(p, {"rise": 0.0, "fall": 0.0})
        L += [f'{ind}pin ("{p}") {{', f"{ind}    direction : input;",
              f'{ind}    capacitance : {fmt((cap["rise"] + cap["fall"]) / 2)};',
              f'{ind}    rise_capacitance : {fmt(cap["rise"])};',
              f'{ind}    fall_capacitance : {fmt(cap["fall"])};',
              f"{ind}    max_transition : {fmt(MAX_TRANSITION_NS)};"] + rel + [f"{ind}}}"]
    for o in c["outputs"]:
        L += [f'{ind}pin ("{o}") {{', f"{ind}    direction : output;",
              f'{ind}    function : "{_expr(c["function"][o])}";'] + rel
        arcs = [t for t in c["timing"] if t["to"] == o]
        if arcs:
            L.append(f'{ind}    max_capacitance : {fmt(arcs[0]["index_2"][-1])};')
        elif c.get("loads", {}).get(o):       # a tie output: the same width rule as a driven output
            L.append(f'{ind}    max_capacitance : {fmt(c["loads"][o][-1])};')
        i2 = ind + "    "
        for t in arcs:
            tm = _tmpl_name(t["index_2"])
            L += [f"{i2}timing () {{", f'{i2}    related_pin : "{t["from"]}";',
                  f"{i2}    timing_sense : {t['sense']};", f"{i2}    timing_type : combinational;"]
            if t["when"]:
                L += [f'{i2}    when : "{t["when"]}";', f'{i2}    sdf_cond : "{t["when"]}";']
            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                L += _table(k, tm, t, i2 + "    ")
            L.append(f"{i2}}}")
        for t in arcs:
            tm = "power_" + _tmpl_name(t["index_2"])
            L += [f"{i2}internal_power () {{", f'{i2}    related_pin : "{t["from"]}";']
            if t["when"]:
                L.append(f'{i2}    when : "{t["when"]}";')
            for k in ("rise_power", "fall_power"):
                L += _table(k, tm, t, i2 + "    ")
            L.append(f"{i2}}}")
        L.append(f"{ind}}}")
    L.append("    }")
    return L
