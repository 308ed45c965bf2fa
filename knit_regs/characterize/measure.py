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
import math
import re
import time
from dataclasses import asdict
from pathlib import Path

from ..model import CellRecord
from ..tech import kit
from ..tech.corners import get as get_corner
from ..tools import ngspice, which
from .deck import N_LOADS, PIN_CAP_POINT, SLEWS_NS, _setup, _when_expr, arc_cases, deck_text

_RESULT = re.compile(r"^RESULT\s+(\S+)\s+(.*)$")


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
    cell = CellRecord.read(cell_dir)
    lib = kit.spice_lib()
    if not lib.is_file():
        raise kit.ToolError(f"the kit's combined model library is missing: {lib}")
    which("ngspice")             # fail early, naming the tool, if it is missing
    setup = _setup(cell, cell_dir, corner)
    work = cell_dir / "char" / corner.name
    work.mkdir(parents=True, exist_ok=True)
    deck, points = deck_text(cell, setup, corner, lib)
    (work / "deck.spice").write_text(deck)
    proc = ngspice.run(work / "deck.spice", log=work / "ngspice.log")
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
    missing = [p for p in points if (p["case"], p["slew"], p["load"]) not in pts]
    if missing or (proc.returncode != 0 and not pts and cases):
        raise RuntimeError(f"{cell.name} {corner.name}: ngspice rc={proc.returncode}, "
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
                    raise RuntimeError(f"{cell.name} {corner.name}: failed measure at case {ci} "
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
            raise RuntimeError(f"{cell.name} {corner.name}: no pin charge for {p}; see {work}/ngspice.log")
        pin_cap[p] = {"rise": abs(q_r) / vdd * 1e12, "fall": abs(q_f) / vdd * 1e12}
    return {"name": cell.name, "kind": cell.kind, "area": cell.area_um2,
            "corner": corner.name, "ports": [asdict(p) for p in cell.ports], "inputs": inputs,
            "outputs": cell.outputs, "function": cell.function,
            "loads": {o: list(v) for o, v in setup["loads"].items()},
            "leakage": leakage, "pin_cap": pin_cap, "timing": timing,
            "points": len(points), "seconds": round(seconds, 2),
            "deck": str(work / "deck.spice")}
