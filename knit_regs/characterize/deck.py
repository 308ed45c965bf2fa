"""The characterization deck of one cell at one corner (measure.py runs it).

Conventions are stated in measure.py's docstring and in
docs/reports/characterization.md.
"""
from __future__ import annotations

import itertools
import re
from pathlib import Path

from ..liberty.writer import MAX_TRANSITION_NS, fmt
from ..tech import pins as P
from ..model import CellRecord
from ..tech.corners import Corner

# ---------------------------------------------------------------- index choice
SLEWS_NS = (0.01, 0.035, 0.1225, 0.4287, MAX_TRANSITION_NS)   # geometric 0.01 .. 1.5 ns, ratio 150**(1/4)
N_LOADS = 5
C_MIN_PF = 0.0005
# C_max per um of output device width (pF/um), calibrated on knit_inv_1 (Wp 0.55, Wn 0.42) at
# tt_025C_1v80: rise transition at (1.5 ns, C_max) ~ 1.5 ns.  See module docstring.
K_P_PF_PER_UM = 0.14             # inv_1 tt: rise transition 1.293 ns at 0.066 pF -> 1.5 ns at ~0.077 pF
K_N_PF_PER_UM = 0.5              # inv_1 tt: fall transition 0.454 ns at 0.066 pF -> 1.5 ns at ~0.22 pF
PIN_CAP_POINT = (1, 0)           # (slew index, load index) at which pin capacitance is measured
T_DELAY_NS = 0.1                 # quiet time before the first edge


def _g(x: float) -> str:
    """Number for the SPICE deck (deterministic)."""
    return f"{x:.6g}"


# ---------------------------------------------------------------- extraction reading
def read_pex(path: Path) -> tuple[str, list[str], list[dict]]:
    """(subckt name, port order, devices [{name, d, g, s, b, model, w}]) of a Magic PEX netlist."""
    name, ports, devs = "", [], []
    for line in path.read_text().splitlines():
        t = line.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            name, ports = t[1], t[2:]
        elif t[0][0] in "Xx" and len(t) >= 6:
            w = next((float(v.split("=")[1]) for v in t[6:] if v.lower().startswith("w=")), 0.0)
            model = next((x for x in t[1:] if x.startswith("sky130_fd_pr__")), t[5])   # a diode has 2 pins
            devs.append({"name": t[0], "d": t[1], "g": t[2], "s": t[3], "b": t[4],
                         "model": model, "w": w})
    if not name:
        raise ValueError(f"no .subckt in {path}")
    return name, ports, devs


def output_widths(devs: list[dict], out: str) -> tuple[float, float]:
    """Total pfet and nfet width (um) whose drain or source is the output net."""
    wp = sum(d["w"] for d in devs if out in (d["d"], d["s"]) and "pfet" in d["model"])
    wn = sum(d["w"] for d in devs if out in (d["d"], d["s"]) and "nfet" in d["model"])
    return wp, wn


def load_index(wp: float, wn: float) -> tuple[float, ...]:
    """5 loads (pF), geometric from C_MIN_PF to C_max(wp, wn), each rounded to 4 digits."""
    cands = [k * w for k, w in ((K_P_PF_PER_UM, wp), (K_N_PF_PER_UM, wn)) if w > 0]
    cmax = max(min(cands) if cands else 0.01, 10 * C_MIN_PF)
    r = (cmax / C_MIN_PF) ** (1 / (N_LOADS - 1))
    return tuple(float(fmt(C_MIN_PF * r ** i)) for i in range(N_LOADS))


# ---------------------------------------------------------------- logic helpers
def _truth(cell: CellRecord) -> dict[tuple[int, ...], dict[str, int]]:
    return {tuple(i): dict(zip(cell.outputs, o)) for i, o in cell.truth_table}


def _when_expr(names: list[str], vals) -> str:
    return "&".join(n if v else f"!{n}" for n, v in zip(names, vals))


def _essential_whens(side: list[str], whens) -> tuple:
    """Non-unate arcs: one state per distinct sensitization.  A side pin is irrelevant in a
    state when flipping it leaves the state sensitizing; states are kept with irrelevant pins
    at 0 and their ``when`` names the relevant pins only (a 4:1 mux's select gets 4 cases, not 16)."""
    ws = {tuple(w) for w in whens}
    keep = []
    for w in sorted(ws):
        irr = [i for i in range(len(w)) if w[:i] + (1 - w[i],) + w[i + 1:] in ws]
        if any(w[i] == 1 for i in irr):
            continue
        keep.append((w, tuple(i for i in range(len(w)) if i not in irr)))
    return tuple(keep)


def arc_cases(cell: CellRecord) -> list[dict]:
    """One case per characterized (arc, side-input state).

    Unate arcs: the first sensitizing state of ``when`` (Liberty gets no ``when``, the
    timing is the arc's).  Non-unate arcs: every sensitizing state, each with its own
    sense from the truth table and a ``when`` in the Liberty.
    """
    inputs = cell.inputs
    tt = _truth(cell)
    cases = []
    for arc in cell.arcs:
        if arc.kind != "combinational":
            continue          # clock and enable arcs: seqdeck.py
        side = [p for p in inputs if p != arc.src]
        whens = arc.when or ((),)
        if arc.unate != "non_unate":
            whens = [(w, tuple(range(len(w)))) for w in whens[:1]]
        else:
            whens = _essential_whens(side, whens)
        for w, rel in whens:
            state = dict(zip(side, w))
            lo = tuple(state.get(p, 0) if p != arc.src else 0 for p in inputs)
            hi = tuple(state.get(p, 0) if p != arc.src else 1 for p in inputs)
            if tt[lo][arc.dst] == tt[hi][arc.dst]:
                continue  # not sensitizing (should not happen)
            sense = "positive_unate" if tt[hi][arc.dst] == 1 else "negative_unate"
            names, vals = [side[i] for i in rel], [w[i] for i in rel]
            cases.append({"from": arc.src, "to": arc.dst, "side": state,
                          "sense": sense if arc.unate == "non_unate" else arc.unate,
                          "edge_sense": sense,
                          "when": _when_expr(names, vals) if (arc.unate == "non_unate" and side) else None})
    return cases


# ---------------------------------------------------------------- deck
def _point_times(slew_ns: float, load_pf: float, cmax_pf: float) -> dict:
    """Pulse timing and transient steps for one (slew, load) point, all in ns."""
    tr = slew_ns / 0.6                                   # 0-100 % ramp for a 20-80 % slew
    hold = tr + 1.0 + 20.0 * load_pf / cmax_pf             # long enough to settle at the slowest corner
    t_rise = T_DELAY_NS
    t_fall = t_rise + tr + hold
    stop = t_fall + tr + hold
    tstep = min(max(slew_ns / 20, 0.0005), 0.02)
    out_slew = 0.01 + 1.5 * load_pf / cmax_pf
    tmax = min(max(min(tr, out_slew) / 10, tstep), 0.05)
    return {"tr": tr, "hold": hold, "t_rise": t_rise, "t_fall": t_fall, "stop": stop,
            "tstep": tstep, "tmax": tmax}


VIEWS = ("pex", "sch")


def netlist(cell_dir: Path, name: str, view: str = "auto") -> Path:
    """The netlist characterized: Magic's extraction ``<cell>_pex.spice`` (a built cell) or
    the schematic's ``<cell>_sch.spice`` (a pre-layout folder, build.prelayout).  ``auto``
    takes the extraction when there is one."""
    cands = {"pex": cell_dir / f"{name}_pex.spice", "sch": cell_dir / f"{name}_sch.spice"}
    if view == "auto":
        view = "pex" if cands["pex"].is_file() else "sch"
    if view not in cands:
        raise ValueError(f"unknown view {view!r}; one of auto, {', '.join(VIEWS)}")
    if not cands[view].is_file():
        raise FileNotFoundError(f"{cands[view]} is missing")
    return cands[view]


def diode_units(pex: Path, out: Path | None = None) -> Path:
    """Magic writes a diode's area in pm^2 and perim in pm (as the kit's LVS netlists
    do); the kit's models run with `.option scale=1u`, so for simulation they become
    um^2 and um, in a copy (``out``, else beside the extraction).  Netlists without
    diodes are used as is."""
    text = pex.read_text()
    if "diode_" not in text:
        return pex

    def fix(m: re.Match) -> str:
        k, v = m.group(1), float(m.group(2))
        return f"{k}={_g(v / (1e12 if k == 'area' else 1e6))}"
    lines = [re.sub(r"\b(area|perim)=(\S+)", fix, ln) if "diode_" in ln else ln for ln in text.splitlines()]
    out = out or pex.with_name(pex.stem + "_sim.spice")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def arcless(cell: CellRecord) -> list[str]:
    """Inputs that drive no output (the antenna diode's pin)."""
    arc_inputs = {c["from"] for c in arc_cases(cell)}
    return [p for p in cell.inputs if p not in arc_inputs]


def _setup(cell: CellRecord, cell_dir: Path, corner: Corner, view: str = "auto") -> dict:
    pex = diode_units(netlist(cell_dir, cell.name, view))
    sub, ports, devs = read_pex(pex)
    loads = {}
    for o in cell.outputs:
        wp, wn = output_widths(devs, o)
        loads[o] = load_index(wp, wn)
    return {"pex": pex, "sub": sub, "ports": ports, "devs": devs, "loads": loads}


def _transitions(po: str, vd: float) -> list[tuple[str, str]]:
    """Output transition measures, 20 % to 80 % of the supply."""
    lo, hi = _g(0.2 * vd), _g(0.8 * vd)
    return [("s_or", f"TRIG {po} VAL={lo} RISE=1 TARG {po} VAL={hi} RISE=1"),
            ("s_of", f"TRIG {po} VAL={hi} FALL=1 TARG {po} VAL={lo} FALL=1")]


def _measured(m: list[tuple[str, str]], key: str) -> list[str]:
    """The measures of one transient, echoed as one RESULT line (-999 where a measure fails)."""
    out = []
    for k, spec in m:
        out += [f"let {k} = -999", f"meas tran {k} {spec}"]
    return out + [f"echo RESULT {key} " + " ".join(f"$&{k}" for k, _ in m), "destroy all"]


def deck_text(cell: CellRecord, setup: dict, corner: Corner, lib: Path) -> tuple[str, list[dict]]:
    """The deck and the list of transient points it runs (in RESULT order)."""
    vdd = corner.vdd
    inputs, outputs = cell.inputs, cell.outputs
    L = [f"* knit_regs Liberty characterization: {cell.name} at {corner.name}",
         f".lib {lib} {corner.section}",
         f".temp {_g(corner.temp_c)}",
         f".include {setup['pex'].resolve()}",
         f".param vdd={_g(vdd)} tr=0.1n td={_g(T_DELAY_NS)}n pw=1n",
         ".param " + " ".join([f"v0_{p}=0 v1_{p}=0" for p in inputs] + [f"cl_{o}=1f" for o in outputs])
         if (inputs or outputs) else "",
         "Vdd vdd 0 {vdd}"]
    net = {p: "vdd" if P.LOGIC[p] else "0" for p in P.POWER_PINS}
    for p in inputs:
        net[p] = f"in_{p}"
        L.append(f"V{p} in_{p} 0 PULSE({{v0_{p}}} {{v1_{p}}} {{td}} {{tr}} {{tr}} {{pw}} 1)")
    for o in outputs:
        net[o] = f"out_{o}"
        L.append(f"C{o} out_{o} 0 {{cl_{o}}}")
    L.append(f"Xdut {' '.join(net.get(p, p) for p in setup['ports'])} {setup['sub']}")
    L += [".control", "set noaskquit", "option numdgt=8"]

    def params(**kv):
        for k, v in kv.items():
            L.append(f"alterparam {k} = {v}")

    # leakage: every input state, with gmin (default 1e-12 S across every junction, i.e.
    # ~1e-12 A at 1.8 V, as large as the leakage itself) lowered to 1e-18 S for the op points.
    # `reset` restores the deck's options, so the option comes after it (and the transients
    # below, after their own reset, run with the default gmin).
    for vals in itertools.product((0, 1), repeat=len(inputs)):
        params(**{f"v{e}_{p}": _g(v * vdd) for p, v in zip(inputs, vals) for e in (0, 1)})
        tag = "".join(map(str, vals)) or "-"
        L += ["reset", "option gmin=1e-18", "op", "let ileak = -999", "let ileak = i(Vdd)",
              f"echo RESULT leak {tag} $&ileak"]
        # an input without an arc (the antenna diode's pin) leaks through its own pin:
        # the net's driver delivers that current from its supply
        for p in arcless(cell):
            L += [f"let ilk_{p} = -999", f"let ilk_{p} = i(V{p})", f"echo RESULT leakin {tag} {p} $&ilk_{p}"]
        L.append("destroy all")

    points = []
    vd = vdd
    for ci, case in enumerate(arc_cases(cell)):
        out = case["to"]
        loads = setup["loads"][out]
        cmax = loads[-1]
        rise_first = 1  # input rises first, then falls
        for si, slew in enumerate(SLEWS_NS):
            for li, load in enumerate(loads):
                t = _point_times(slew, load, cmax)
                kv = {}
                for p in inputs:
                    if p == case["from"]:
                        kv[f"v0_{p}"], kv[f"v1_{p}"] = "0", _g(vd)
                    else:
                        lvl = _g(case["side"].get(p, 0) * vd)
                        kv[f"v0_{p}"] = kv[f"v1_{p}"] = lvl
                for o in outputs:
                    kv[f"cl_{o}"] = _g(load * 1e-12) if o == out else _g(C_MIN_PF * 1e-12)
                kv["tr"] = _g(t["tr"] * 1e-9)
                kv["pw"] = _g(t["hold"] * 1e-9)
                params(**kv)
                pin, po = f"v(in_{case['from']})", f"v(out_{out})"
                # output edge caused by the input's rise / fall
                o_r = "RISE" if case["edge_sense"] == "positive_unate" else "FALL"
                o_f = "FALL" if o_r == "RISE" else "RISE"
                w_r = (t["t_rise"], t["t_fall"])
                w_f = (t["t_fall"], t["stop"])
                ns = lambda x: _g(x * 1e-9)
                L += ["reset",
                      f"tran {ns(t['tstep'])} {ns(t['stop'])} 0 {ns(t['tmax'])}"]
                m = []
                # delays (50 %), input rise edge then input fall edge
                m.append(("d_ir", f"TRIG {pin} VAL={_g(vd/2)} RISE=1 TARG {po} VAL={_g(vd/2)} {o_r}=1"))
                m.append(("d_if", f"TRIG {pin} VAL={_g(vd/2)} FALL=1 TARG {po} VAL={_g(vd/2)} {o_f}=1"))
                m += _transitions(po, vd)           # output transitions (20-80 %)
                # supply and input charge per edge window
                m.append(("q_dd_ir", f"INTEG i(Vdd) FROM={ns(w_r[0])} TO={ns(w_r[1])}"))
                m.append(("q_dd_if", f"INTEG i(Vdd) FROM={ns(w_f[0])} TO={ns(w_f[1])}"))
                m.append(("q_in_ir", f"INTEG i(V{case['from']}) FROM={ns(w_r[0])} TO={ns(w_r[1])}"))
                m.append(("q_in_if", f"INTEG i(V{case['from']}) FROM={ns(w_f[0])} TO={ns(w_f[1])}"))
                L += _measured(m, f"pt {ci} {si} {li}")
                points.append({"case": ci, "slew": si, "load": li, "window": (w_r, w_f)})
    # inputs without an arc (the antenna diode's pin): charge over one edge at the
    # pin-capacitance slew, every other input low
    for p in arcless(cell):
        t = _point_times(SLEWS_NS[PIN_CAP_POINT[0]], C_MIN_PF, 10 * C_MIN_PF)
        params(**{f"v0_{q}": "0" for q in inputs}, **{f"v1_{q}": (_g(vd) if q == p else "0") for q in inputs},
               tr=_g(t["tr"] * 1e-9), pw=_g(t["hold"] * 1e-9))
        ns = lambda x: _g(x * 1e-9)
        L += ["reset", f"tran {ns(t['tstep'])} {ns(t['stop'])} 0 {ns(t['tmax'])}",
              "let q_r = -999", "let q_f = -999",
              f"meas tran q_r INTEG i(V{p}) FROM={ns(t['t_rise'])} TO={ns(t['t_fall'])}",
              f"meas tran q_f INTEG i(V{p}) FROM={ns(t['t_fall'])} TO={ns(t['stop'])}",
              f"echo RESULT cap {p} $&q_r $&q_f", "destroy all"]
    L += ["quit", ".endc", ".end"]
    return "\n".join(x for x in L if x is not None) + "\n", points
