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
  1 pF * 1 V^2), the kit's convention: energy drawn from the supply in the edge
  window minus the leakage energy of the window, and for the rising output minus
  C_load * VDD^2 (the charge the load takes, which the STA tool counts as
  switching power: 1/2 C V^2 per transition).  Neither table goes negative at
  large loads (the earlier split of 1/2 C V^2 per edge made fall_power about
  -1/2 C V^2); the sum over a cycle is the same.
* Pin capacitance = |charge drawn from the input source over one input edge| / VDD,
  rise and fall each measured at the second slew point and the smallest load;
  ``capacitance`` is their average.
* Every measured number is written with 4 significant digits (``fmt``), so a rerun
  gives the same bytes; the cell area (geometry, exact in cell.json) is written as is.
"""
from __future__ import annotations

import itertools
import math
import re
import time
from dataclasses import asdict
from pathlib import Path

from ..model import CellRecord
from ..tech import kit
from ..tech.corners import get as get_corner
from ..tools import ngspice, which
from . import seqdeck
from .deck import N_LOADS, PIN_CAP_POINT, SLEWS_NS, _setup, _when_expr, arc_cases, deck_text

_RESULT = re.compile(r"^RESULT\s+(\S+)\s+(.*)$")


# ---------------------------------------------------------------- run + parse
def _num(s: str) -> float:
    try:
        v = float(s)
    except ValueError:
        return math.nan
    return math.nan if v <= -998 else v


def characterize(cell_dir: Path, corner, view: str = "auto") -> dict:
    """Characterize one cell at one corner: one deck, one ngspice process.

    ``cell_dir`` is a built cell (cell.json and Magic's ``<cell>_pex.spice``) or a
    pre-layout folder (cell.json and the schematic's ``<cell>_sch.spice``, made by
    ``build.prelayout``); ``view`` picks the netlist (auto: the extraction if present).

    Returns a dict (JSON-serializable) with area, pins, leakage per state, pin
    capacitances and, per arc case, the 5x5 tables (ns, pJ); for latches also the
    setup/hold tables and the minimum pulse width, for tri-state outputs the enable and
    disable arcs.  Raises RuntimeError when ngspice fails or a measurement is missing.
    """
    t0 = time.monotonic()
    corner = get_corner(corner)
    cell_dir = Path(cell_dir)
    cell = CellRecord.read(cell_dir)
    lib = kit.section_lib(corner.section)       # raises if the kit's library is missing
    which("ngspice")             # fail early, naming the tool, if it is missing
    setup = _setup(cell, cell_dir, corner, view)
    work = cell_dir / "char" / corner.name
    work.mkdir(parents=True, exist_ok=True)
    special = cell.latch is not None or bool(cell.three_state)
    deck, points = (seqdeck.deck_text if special else deck_text)(cell, setup, corner, lib)
    (work / "deck.spice").write_text(deck)
    proc = ngspice.run(work / "deck.spice", log=work / "ngspice.log")
    seconds = time.monotonic() - t0

    leak: dict[str, float] = {}
    pts: dict[tuple[int, int, int], list[float]] = {}
    extra: dict[tuple, list[float]] = {}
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
        elif kind == "open":
            extra[("open", int(f[0]), int(f[1]), int(f[2]))] = [_num(x) for x in f[3:]]
        elif kind == "dis":
            extra[("dis", int(f[0]), int(f[1]), int(f[2]))] = [_num(x) for x in f[3:]]
        elif kind == "sh":
            extra[("sh", int(f[0]), f[1], int(f[2]), int(f[3]), int(f[4]))] = [_num(x) for x in f[5:]]
        elif kind == "mpw":
            extra[("mpw", int(f[0]), int(f[1]))] = [_num(x) for x in f[2:]]
        elif kind == "leakin":
            leak_in.setdefault(f[0], []).append((f[1], _num(f[2])))
        elif kind == "cap":          # an input that starts no arc: "cap <pin> <q rise> <q fall>"
            caps[f[0]] = [_num(x) for x in f[1:3]]
            extra[("cap", f[0])] = caps[f[0]]
    inputs, vdd = cell.inputs, corner.vdd
    states = list(itertools.product((0, 1), repeat=len(inputs)))
    leakage = []
    for vals in states:
        tag = "".join(map(str, vals)) or "-"
        i = leak.get(tag, math.nan)
        if not math.isfinite(i):
            raise RuntimeError(f"{cell.name} {corner.name}: no leakage for state {tag}; see {work}/ngspice.log")
        nw = abs(i) * vdd * 1e9
        for p, ip in leak_in.get(tag, []):
            if not math.isfinite(ip):
                raise RuntimeError(f"{cell.name} {corner.name}: no pin leakage of {p}; see {work}/ngspice.log")
            nw += abs(ip) * vals[inputs.index(p)] * vdd * 1e9      # power = V(pin) * I(pin)
        leakage.append({"when": _when_expr(inputs, vals), "state": list(vals), "nw": nw})

    cases = arc_cases(cell)
    missing = [p for p in points if p.get("tag", "pt") == "pt" and (p["case"], p["slew"], p["load"]) not in pts]
    if missing or (proc.returncode != 0 and not pts and cases):
        raise RuntimeError(f"{cell.name} {corner.name}: ngspice rc={proc.returncode}, "
                           f"{len(missing)} points missing; see {work}/ngspice.log")
    timing = []
    pin_q: dict[str, dict[str, list[float]]] = {}
    win = {(p["case"], p["slew"], p["load"]): p["window"] for p in points if p.get("tag", "pt") == "pt"}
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
                    raise RuntimeError(f"{cell.name} {corner.name}: failed measure at case {ci} "
                                       f"slew {si} load {li}; see {work}/ngspice.log")
                # supply energy (J): the source's current is negative when it delivers
                e_ir = -q_ir * vdd - leak_by_state.get(st_hi, 0.0) * (r1 - r0) * 1e-9
                e_if = -q_if * vdd - leak_by_state.get(st_lo, 0.0) * (f1 - f0) * 1e-9
                d_ir, d_if, s_or, s_of = (x * 1e9 for x in (d_ir, d_if, s_or, s_of))
                if rising:   # input rise -> output rise
                    cr, cf = d_ir, d_if
                    er, ef = internal_energy(e_ir, e_if, load, vdd)
                else:
                    cr, cf = d_if, d_ir
                    er, ef = internal_energy(e_if, e_ir, load, vdd)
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
    data = {}
    if special:
        data = _special(cell, setup, corner, extra, pin_q, work)
        timing += data.pop("timing")
    pin_cap = {p: {"rise": max(v["rise"]), "fall": max(v["fall"])} for p, v in pin_q.items()}
    for p, (q_r, q_f) in caps.items():
        if not (math.isfinite(q_r) and math.isfinite(q_f)):
            raise RuntimeError(f"{cell.name} {corner.name}: no pin charge for {p}; see {work}/ngspice.log")
        pin_cap[p] = {"rise": abs(q_r) / vdd * 1e12, "fall": abs(q_f) / vdd * 1e12}
    return {"name": cell.name, "kind": cell.kind, "area": cell.area_um2,
            "corner": corner.name, "ports": [asdict(p) for p in cell.ports], "inputs": inputs,
            "outputs": cell.outputs, "function": cell.function,
            "loads": {o: list(v) for o, v in setup["loads"].items()},
            "leakage": leakage, "pin_cap": pin_cap, "timing": timing, **data,
            "points": len(points), "seconds": round(seconds, 2),
            "deck": str(work / "deck.spice")}


def internal_energy(e_out_rise: float, e_out_fall: float, load_pf: float, vdd: float) -> tuple[float, float]:
    """(rise_power, fall_power) in pJ from the supply energy (J, leakage removed) of the
    output-rise and output-fall windows.  The kit's convention: the energy that charges the
    load, C * VDD^2, is drawn at the rising edge and is the STA tool's switching power (1/2 C V^2
    per transition, so C V^2 per cycle); it is taken off the rising edge only, so neither table
    goes negative at large loads and their sum per cycle is unchanged."""
    cv2 = load_pf * 1e-12 * vdd * vdd
    return (e_out_rise - cv2) * 1e12, e_out_fall * 1e12


def _need(v: list[float], what: str, cell: str, corner: str, work: Path) -> list[float]:
    if not v or not all(math.isfinite(x) for x in v):
        raise RuntimeError(f"{cell} {corner}: failed measure ({what}); see {work}/ngspice.log")
    return v


def _special(cell: CellRecord, setup: dict, corner, extra: dict, pin_q: dict, work: Path) -> dict:
    """Tables of the opening-edge, disable, setup/hold and pulse-width measures (seqdeck.py)."""
    vdd = corner.vdd
    timing = []
    for ci, case in enumerate(seqdeck.open_cases(cell)):
        loads = setup["loads"][case["to"]]
        tab = {k: [[math.nan] * N_LOADS for _ in SLEWS_NS] for k in
               ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        for si in range(len(SLEWS_NS)):
            for li, load in enumerate(loads):
                v = _need(extra.get(("open", ci, si, li)), f"opening edge {case['from']}->{case['to']} "
                          f"slew {si} load {li}", cell.name, corner.name, work)
                d_r, d_f, s_r, s_f, q_r, q_f, q_open, q_close = v
                er, ef = internal_energy(-q_r * vdd, -q_f * vdd, load, vdd)
                tab["cell_rise"][si][li] = d_r * 1e9
                tab["cell_fall"][si][li] = d_f * 1e9
                tab["rise_transition"][si][li] = s_r * 1e9
                tab["fall_transition"][si][li] = s_f * 1e9
                tab["rise_power"][si][li] = er
                tab["fall_power"][si][li] = ef
                if (si, li) == PIN_CAP_POINT:
                    d = pin_q.setdefault(case["from"], {"rise": [], "fall": []})
                    op, cl = ("rise", "fall") if case["active"] == 1 else ("fall", "rise")
                    d[op].append(abs(q_open) / vdd * 1e12)
                    d[cl].append(abs(q_close) / vdd * 1e12)
        sense = "non_unate" if cell.latch else case["sense"]
        timing.append({"from": case["from"], "to": case["to"], "sense": sense, "when": None,
                       "timing_type": case["kind"], "index_1": list(SLEWS_NS), "index_2": list(loads), **tab})
    for ci, case in enumerate(seqdeck.disable_cases(cell)):
        loads = setup["loads"][case["to"]]
        rows = {}
        for ov in (0, 1):
            rows[ov] = []
            for si in range(len(SLEWS_NS)):
                tz, ion = _need(extra.get(("dis", ci, si, ov)), f"disable {case['from']}->{case['to']} "
                                f"slew {si}", cell.name, corner.name, work)
                rows[ov].append(tz * 1e9)
        timing.append({"from": case["from"], "to": case["to"], "sense": case["sense"], "when": None,
                       "timing_type": "three_state_disable", "index_1": list(SLEWS_NS), "index_2": list(loads),
                       # 0 -> Z is cell_rise, 1 -> Z cell_fall; the driver is off whatever the load
                       "cell_rise": [[r] * N_LOADS for r in rows[0]],
                       "cell_fall": [[r] * N_LOADS for r in rows[1]]})
    for (tag, *key), v in extra.items():
        if tag == "cap":
            qr, qf = _need(v, f"capacitance of {key[0]}", cell.name, corner.name, work)
            pin_q.setdefault(key[0], {"rise": [], "fall": []})
            pin_q[key[0]]["rise"].append(abs(qr) / vdd * 1e12)
            pin_q[key[0]]["fall"].append(abs(qf) / vdd * 1e12)
    out = {"timing": timing, "three_state": dict(cell.three_state)}
    lat = cell.latch
    if lat is None:
        return out
    cidx = [SLEWS_NS[i] for i in seqdeck.C_IDX]
    cons = []
    for pi, dpin in enumerate(lat.data_pins):
        for kind in ("setup", "hold"):
            t = {"pin": dpin, "related": lat.clock, "type": f"{kind}_{lat.closing_edge}",
                 "index_1": cidx, "index_2": cidx}
            for new, key in ((1, "rise_constraint"), (0, "fall_constraint")):
                tab = []
                for a in range(len(cidx)):
                    row = []
                    for b in range(len(cidx)):
                        hi, lo = _need(extra.get(("sh", pi, kind, new, a, b)), f"{kind} {dpin} a{a} b{b}",
                                       cell.name, corner.name, work)
                        row.append(hi * 1e9)
                    tab.append(row)
                t[key] = tab
            cons.append(t)
    mpw = []
    for a in range(len(cidx)):
        vals = [_need(extra.get(("mpw", a, new)), f"pulse width a{a}", cell.name, corner.name, work)[0]
                for new in (1, 0)]
        mpw.append(max(vals) * 1e9)
    out.update({"latch": {"enable": lat.enable, "data_in": lat.data_in, "clock": lat.clock},
                "constraints": cons,
                "min_pulse_width": {"pin": lat.clock, "index_1": cidx, "values": mpw,
                                    "key": "rise_constraint" if lat.clock_active else "fall_constraint"}})
    return out

