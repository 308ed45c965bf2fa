"""Liberty (NLDM) characterization in ngspice on Magic's parasitic extraction.

``characterize(cell_dir, corner)`` writes ONE deck under ``cell_dir/char/<corner>/``
and runs ONE ngspice process on it.  The deck loads the kit's combined model
library once (``.lib .../combined/sky130.lib.spice <tt|ss|ff>``), includes the
cell's ``<cell>_pex.spice`` (devices plus extracted parasitic capacitances) and
its ``.control`` block runs, unrolled, every vector and measure:

* leakage: one ``op`` per input state; leakage = VDD * |I(VDD)| (VPWR and VPB
  are one source, VGND and VNB are ground), in nW;
* timing and power: per arc (the arc's ``when`` sensitizes the side inputs)
  and per (input slew, output load) index point one transient whose input is a
  pulse, so both output edges come from the same run.  ``meas`` TRIG/TARG at
  50 % (delay) and 20 %/80 % (output transition); ``INTEG`` of the supply
  current per edge window (internal energy) and of the input source current
  (pin capacitance).

Python parses the ``RESULT`` lines and ``write_library(cells_data, corner)``
turns them into the Liberty text.

Conventions (stated here and in docs/reports/characterization.md)
-----------------------------------------------------------------
* Input transition (index_1) is the 20-80 % time, as the library's
  slew_lower/upper_threshold_pct say; the SPICE ramp is 0-100 %, so its
  duration is slew / 0.6.
* index_1 (input transition, ns): 5 points geometric from 0.01 to 1.5 ns
  (0.01 .. 1.5 is the kit's own sky130_fd_sc_hd range), the same for every cell.
* index_2 (output load, pF): 5 points geometric from 0.0005 pF to C_max, where
  C_max is fixed per cell from the widths of the devices that drive the output
  net (sum of pfet W and of nfet W on the output, from the extraction):
  C_max = min(K_P * Wp, K_N * Wn) with K_P, K_N calibrated once on knit_inv_1
  at tt so that the output transition at 1.5 ns input slew and C_max is about
  1.5 ns (the kit's max_transition).  Deterministic: it depends on the layout
  only, never on a measurement.
* Internal energy per output edge (pJ, the library's energy unit
  1 pF * 1 V^2): energy drawn from the supply in the edge window minus
  1/2 * C_load * VDD^2 (the energy stored in the load, which the STA tool
  accounts as switching power) minus the leakage energy of the window.  For a
  falling output the supply delivers almost nothing, so fall_power is about
  -1/2 C V^2, as in the kit's Liberty.
* Pin capacitance = |charge drawn from the input source over one input edge| / VDD,
  rise and fall each measured at the second slew point and the smallest load;
  ``capacitance`` is their average.
* Every measured number is written with 4 significant digits (``fmt``), so a rerun
  gives the same bytes; the cell area (geometry, exact in cell.json) is written as is.
"""
from __future__ import annotations

import itertools
import json
import math
import re
import time
from pathlib import Path

from ..tech import kit
from .corners import Corner, get as get_corner

# ---------------------------------------------------------------- index choice
SLEWS_NS = (0.01, 0.035, 0.1225, 0.4287, 1.5)   # geometric 0.01 .. 1.5 ns, ratio 150**(1/4)
N_LOADS = 5
C_MIN_PF = 0.0005
# C_max per um of output device width (pF/um), calibrated on knit_inv_1 (Wp 0.55, Wn 0.42) at
# tt_025C_1v80: rise transition at (1.5 ns, C_max) ~ 1.5 ns.  See module docstring.
K_P_PF_PER_UM = 0.14             # inv_1 tt: rise transition 1.293 ns at 0.066 pF -> 1.5 ns at ~0.077 pF
K_N_PF_PER_UM = 0.5              # inv_1 tt: fall transition 0.454 ns at 0.066 pF -> 1.5 ns at ~0.22 pF
PIN_CAP_POINT = (1, 0)           # (slew index, load index) at which pin capacitance is measured
T_DELAY_NS = 0.1                 # quiet time before the first edge

POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")
_PG = {
    "VPWR": ("primary_power", "VPB"),
    "VGND": ("primary_ground", "VNB"),
    "VPB": ("nwell", None),
    "VNB": ("pwell", None),
}
_RESULT = re.compile(r"^RESULT\s+(\S+)\s+(.*)$")


# ---------------------------------------------------------------- formatting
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
def _truth(cell: dict) -> dict[tuple[int, ...], dict[str, int]]:
    outs = cell["outputs"]
    return {tuple(i): dict(zip(outs, o)) for i, o in cell["truth_table"]}


def _when_expr(names: list[str], vals) -> str:
    return "&".join(n if v else f"!{n}" for n, v in zip(names, vals))


def arc_cases(cell: dict) -> list[dict]:
    """One case per characterized (arc, side-input state).

    Unate arcs: the first sensitizing state of ``when`` (Liberty gets no ``when``, the
    timing is the arc's).  Non-unate arcs: every sensitizing state, each with its own
    sense from the truth table and a ``when`` in the Liberty.
    """
    inputs = cell["inputs"]
    tt = _truth(cell)
    cases = []
    for arc in cell["arcs"]:
        side = [p for p in inputs if p != arc["from"]]
        whens = arc["when"] or [[]]
        if arc["unate"] != "non_unate":
            whens = whens[:1]
        for w in whens:
            state = dict(zip(side, w))
            lo = tuple(state.get(p, 0) if p != arc["from"] else 0 for p in inputs)
            hi = tuple(state.get(p, 0) if p != arc["from"] else 1 for p in inputs)
            if tt[lo][arc["to"]] == tt[hi][arc["to"]]:
                continue  # not sensitizing (should not happen)
            sense = "positive_unate" if tt[hi][arc["to"]] == 1 else "negative_unate"
            cases.append({"from": arc["from"], "to": arc["to"], "side": state,
                          "sense": sense if arc["unate"] == "non_unate" else arc["unate"],
                          "edge_sense": sense,
                          "when": _when_expr(side, w) if (arc["unate"] == "non_unate" and side) else None})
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


def _diode_units(pex: Path) -> Path:
    """Magic writes a diode's area in pm^2 and perim in pm (as the kit's LVS netlists
    do); the kit's models run with `.option scale=1u`, so for simulation they become
    um^2 and um, in a copy beside the extraction.  Netlists without diodes are used as is."""
    text = pex.read_text()
    if "diode_" not in text:
        return pex

    def fix(m: re.Match) -> str:
        k, v = m.group(1), float(m.group(2))
        return f"{k}={_g(v / (1e12 if k == 'area' else 1e6))}"
    lines = [re.sub(r"\b(area|perim)=(\S+)", fix, ln) if "diode_" in ln else ln for ln in text.splitlines()]
    out = pex.with_name(pex.stem + "_sim.spice")
    out.write_text("\n".join(lines) + "\n")
    return out


def _setup(cell: dict, cell_dir: Path, corner: Corner) -> dict:
    name = cell["name"]
    pex = _diode_units(cell_dir / f"{name}_pex.spice")
    sub, ports, devs = read_pex(pex)
    loads = {}
    for o in cell["outputs"]:
        wp, wn = output_widths(devs, o)
        loads[o] = load_index(wp, wn)
    return {"pex": pex, "sub": sub, "ports": ports, "devs": devs, "loads": loads}


def _arcless(cell: dict) -> list[str]:
    """Inputs that drive no output (the antenna diode's pin)."""
    arc_inputs = {c["from"] for c in arc_cases(cell)}
    return [p for p in cell["inputs"] if p not in arc_inputs]


def deck_text(cell: dict, setup: dict, corner: Corner, lib: Path) -> tuple[str, list[dict]]:
    """The deck and the list of transient points it runs (in RESULT order)."""
    vdd = corner.vdd
    inputs, outputs = cell["inputs"], cell["outputs"]
    L = [f"* knit_regs Liberty characterization: {cell['name']} at {corner.name}",
         f".lib {lib} {corner.section}",
         f".temp {_g(corner.temp_c)}",
         f".include {setup['pex'].resolve()}",
         f".param vdd={_g(vdd)} tr=0.1n td={_g(T_DELAY_NS)}n pw=1n",
         ".param " + " ".join([f"v0_{p}=0 v1_{p}=0" for p in inputs] + [f"cl_{o}=1f" for o in outputs])
         if (inputs or outputs) else "",
         "Vdd vdd 0 {vdd}"]
    net = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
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
        for p in _arcless(cell):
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
                # output transitions (20-80 %)
                lo_, hi_ = _g(0.2 * vd), _g(0.8 * vd)
                m.append(("s_or", f"TRIG {po} VAL={lo_} RISE=1 TARG {po} VAL={hi_} RISE=1"))
                m.append(("s_of", f"TRIG {po} VAL={hi_} FALL=1 TARG {po} VAL={lo_} FALL=1"))
                # supply and input charge per edge window
                m.append(("q_dd_ir", f"INTEG i(Vdd) FROM={ns(w_r[0])} TO={ns(w_r[1])}"))
                m.append(("q_dd_if", f"INTEG i(Vdd) FROM={ns(w_f[0])} TO={ns(w_f[1])}"))
                m.append(("q_in_ir", f"INTEG i(V{case['from']}) FROM={ns(w_r[0])} TO={ns(w_r[1])}"))
                m.append(("q_in_if", f"INTEG i(V{case['from']}) FROM={ns(w_f[0])} TO={ns(w_f[1])}"))
                for k, spec in m:
                    L += [f"let {k} = -999", f"meas tran {k} {spec}"]
                L.append(f"echo RESULT pt {ci} {si} {li} " + " ".join(f"$&{k}" for k, _ in m))
                L.append("destroy all")
                points.append({"case": ci, "slew": si, "load": li, "window": (w_r, w_f)})
    # inputs without an arc (the antenna diode's pin): charge over one edge at the
    # pin-capacitance slew, every other input low
    for p in _arcless(cell):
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


# ---------------------------------------------------------------- run + parse
def _num(s: str) -> float:
    try:
        v = float(s)
    except ValueError:
        return math.nan
    return math.nan if v <= -998 else v


def characterize(cell_dir: Path, corner) -> dict:
    """Characterize one built cell at one corner: one deck, one ngspice process.

    Returns a dict (JSON-serializable) with area, pins, leakage per state, pin
    capacitances and, per arc case, the 5x5 tables (ns, pJ).  Raises RuntimeError
    when ngspice fails or a measurement is missing.
    """
    t0 = time.monotonic()
    corner = get_corner(corner)
    cell_dir = Path(cell_dir)
    cell = json.loads((cell_dir / "cell.json").read_text())
    lib = kit.spice_lib()
    if not lib.is_file():
        raise kit.ToolError(f"the kit's combined model library is missing: {lib}")
    kit.tool("ngspice")          # fail early, naming the tool, if it is missing
    setup = _setup(cell, cell_dir, corner)
    work = cell_dir / "char" / corner.name
    work.mkdir(parents=True, exist_ok=True)
    deck, points = deck_text(cell, setup, corner, lib)
    (work / "deck.spice").write_text(deck)
    proc = kit.run_ngspice(work / "deck.spice")
    (work / "ngspice.log").write_text(proc.stdout + ("\n--- stderr ---\n" + proc.stderr if proc.stderr else ""))
    seconds = time.monotonic() - t0

    leak: dict[str, float] = {}
    pts: dict[tuple[int, int, int], list[float]] = {}
    caps: dict[str, list[float]] = {}
    leak_in: dict[str, list[tuple[str, float]]] = {}
    for line in proc.stdout.splitlines():
        m = _RESULT.match(line.strip())
        if not m:
            continue
        kind, rest = m.groups()
        f = rest.split()
        if kind == "leak":
            leak[f[0]] = _num(f[1])
        elif kind == "pt":
            pts[(int(f[0]), int(f[1]), int(f[2]))] = [_num(x) for x in f[3:]]
        elif kind == "leakin":
            leak_in.setdefault(f[0], []).append((f[1], _num(f[2])))
        elif kind == "cap":
            caps[f[0]] = [_num(x) for x in f[1:3]]
    inputs, vdd = cell["inputs"], corner.vdd
    states = list(itertools.product((0, 1), repeat=len(inputs)))
    leakage = []
    for vals in states:
        tag = "".join(map(str, vals)) or "-"
        i = leak.get(tag, math.nan)
        if not math.isfinite(i):
            raise RuntimeError(f"{cell['name']} {corner.name}: no leakage for state {tag}; see {work}/ngspice.log")
        nw = abs(i) * vdd * 1e9
        for p, ip in leak_in.get(tag, []):
            if not math.isfinite(ip):
                raise RuntimeError(f"{cell['name']} {corner.name}: no pin leakage of {p}; see {work}/ngspice.log")
            nw += abs(ip) * vals[inputs.index(p)] * vdd * 1e9      # power = V(pin) * I(pin)
        leakage.append({"when": _when_expr(inputs, vals), "state": list(vals), "nw": nw})

    cases = arc_cases(cell)
    missing = [p for p in points if (p["case"], p["slew"], p["load"]) not in pts]
    if missing or (proc.returncode != 0 and not pts and cases):
        raise RuntimeError(f"{cell['name']} {corner.name}: ngspice rc={proc.returncode}, "
                           f"{len(missing)} points missing; see {work}/ngspice.log")
    timing = []
    pin_q: dict[str, dict[str, list[float]]] = {}
    win = {(p["case"], p["slew"], p["load"]): p["window"] for p in points}
    leak_by_state = {tuple(l["state"]): l["nw"] * 1e-9 for l in leakage}  # W
    for ci, case in enumerate(cases):
        out = case["to"]
        loads = setup["loads"][out]
        rising = case["edge_sense"] == "positive_unate"
        tab = {k: [[math.nan] * N_LOADS for _ in SLEWS_NS] for k in
               ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        st_hi = tuple(case["side"].get(p, 0) if p != case["from"] else 1 for p in inputs)
        st_lo = tuple(case["side"].get(p, 0) if p != case["from"] else 0 for p in inputs)
        for si in range(len(SLEWS_NS)):
            for li, load in enumerate(loads):
                d_ir, d_if, s_or, s_of, q_ir, q_if, qi_ir, qi_if = pts[(ci, si, li)]
                (r0, r1), (f0, f1) = win[(ci, si, li)]
                bad = [x for x in (d_ir, d_if, s_or, s_of, q_ir, q_if, qi_ir, qi_if) if not math.isfinite(x)]
                if bad:
                    raise RuntimeError(f"{cell['name']} {corner.name}: failed measure at case {ci} "
                                       f"slew {si} load {li}; see {work}/ngspice.log")
                # supply energy (J): the source's current is negative when it delivers
                e_ir = -q_ir * vdd - leak_by_state.get(st_hi, 0.0) * (r1 - r0) * 1e-9
                e_if = -q_if * vdd - leak_by_state.get(st_lo, 0.0) * (f1 - f0) * 1e-9
                half_cv2 = 0.5 * load * 1e-12 * vdd * vdd
                e_ir_int = (e_ir - half_cv2) * 1e12     # pJ
                e_if_int = (e_if - half_cv2) * 1e12
                d_ir, d_if, s_or, s_of = (x * 1e9 for x in (d_ir, d_if, s_or, s_of))
                if rising:   # input rise -> output rise
                    cr, cf, er, ef = d_ir, d_if, e_ir_int, e_if_int
                else:
                    cr, cf, er, ef = d_if, d_ir, e_if_int, e_ir_int
                tab["cell_rise"][si][li] = cr
                tab["cell_fall"][si][li] = cf
                tab["rise_transition"][si][li] = s_or
                tab["fall_transition"][si][li] = s_of
                tab["rise_power"][si][li] = er
                tab["fall_power"][si][li] = ef
                if (si, li) == PIN_CAP_POINT:
                    d = pin_q.setdefault(case["from"], {"rise": [], "fall": []})
                    d["rise"].append(abs(qi_ir) / vdd * 1e12)
                    d["fall"].append(abs(qi_if) / vdd * 1e12)
        timing.append({**{k: case[k] for k in ("from", "to", "sense", "when")},
                       "index_1": list(SLEWS_NS), "index_2": list(loads), **tab})
    pin_cap = {p: {"rise": max(v["rise"]), "fall": max(v["fall"])} for p, v in pin_q.items()}
    for p, (q_r, q_f) in caps.items():
        if not (math.isfinite(q_r) and math.isfinite(q_f)):
            raise RuntimeError(f"{cell['name']} {corner.name}: no pin charge for {p}; see {work}/ngspice.log")
        pin_cap[p] = {"rise": abs(q_r) / vdd * 1e12, "fall": abs(q_f) / vdd * 1e12}
    return {"name": cell["name"], "kind": cell.get("kind", "logic"), "area": cell["area_um2"],
            "corner": corner.name, "ports": cell["ports"], "inputs": inputs,
            "outputs": cell["outputs"], "function": cell.get("function", {}),
            "loads": {o: list(v) for o, v in setup["loads"].items()},
            "leakage": leakage, "pin_cap": pin_cap, "timing": timing,
            "points": len(points), "seconds": round(seconds, 2),
            "deck": str(work / "deck.spice")}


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
         f'    default_max_transition : {fmt(SLEWS_NS[-1])};',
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
         f'    voltage_map ("VPWR", {v});',
         '    voltage_map ("VGND", 0);',
         f'    voltage_map ("VPB", {v});',
         '    voltage_map ("VNB", 0);',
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
    for pg in POWER_PINS:
        if pg not in port_names:
            continue
        typ, bias = _PG[pg]
        L += [f'{ind}pg_pin ("{pg}") {{', f'{ind}    pg_type : "{typ}";', f'{ind}    voltage_name : "{pg}";']
        if bias and bias in port_names:
            L.append(f'{ind}    related_bias_pin : "{bias}";')
        if typ in ("nwell", "pwell"):
            L.append(f'{ind}    physical_connection : "device_layer";')
        L.append(f"{ind}}}")
    rel = []
    if "VPWR" in port_names:
        rel.append(f'{ind}    related_power_pin : "VPWR";')
    if "VGND" in port_names:
        rel.append(f'{ind}    related_ground_pin : "VGND";')
    for p in c["inputs"]:
        cap = c["pin_cap"].get(p, {"rise": 0.0, "fall": 0.0})
        L += [f'{ind}pin ("{p}") {{', f"{ind}    direction : input;",
              f'{ind}    capacitance : {fmt((cap["rise"] + cap["fall"]) / 2)};',
              f'{ind}    rise_capacitance : {fmt(cap["rise"])};',
              f'{ind}    fall_capacitance : {fmt(cap["fall"])};',
              f"{ind}    max_transition : {fmt(SLEWS_NS[-1])};"] + rel + [f"{ind}}}"]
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
