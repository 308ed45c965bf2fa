"""The characterization deck of a latch or a tri-state cell (one ngspice process).

It is the combinational deck of ``deck.py`` (the same index points, 50 % delays,
20-80 % transitions, supply-charge integrals) with every input driven by its own
PULSE source (``v0_p v1_p td_p tr_p pw_p per_p``), plus these measures, all in
the one ``.control`` block:

* **opening-edge arcs** (latch clock -> Q, ``rising_edge``/``falling_edge``; tri-state
  enable -> output, ``three_state_enable``): the enable pin starts active with the data
  pin at the value that gives output 0, goes inactive for ``W_OFF``, the data pin
  changes in the middle of that window to the value for 1, the enable opens (edge 1:
  output rises, from a held 0 or from Z that floated at 0), closes again, the data pin
  goes back in the second window and the enable opens again (edge 2: output falls).
  5 x 5 points (enable slew x load), as the data arcs.
* **disable arcs** (``three_state_disable``): the output is held at the opposite rail by
  a voltage source through 1 ohm (at 0 when the driver gives 1, at VDD when it gives 0), as
  another driver of the bus would hold it, so the enabled driver sources (output 1) or sinks
  (output 0) a current; the delay is from the disabling edge (50 %) to the moment that
  current has fallen to 10 % of its value before the edge.  With the output at the opposite
  rail each device that still conducts has its source on a rail and turns off last: held at
  VDD/2 instead, a transmission gate's devices see a source at VDD/2 and turn off before
  the enable reaches 50 %, a negative delay at slow slews.  The driver is then off whatever the load,
  so the delay does not depend on the load (as in the kit's ebufn tables); cell_fall is
  1 -> Z, cell_rise 0 -> Z; transitions are written as scalar 0, as the kit does.
* **setup and hold** of every written data pin against the closing edge of the clock, by
  bisection inside ngspice (a ``while`` loop: ``alterparam``, ``reset``, ``tran``,
  ``meas``): 12 halvings of a 3.5 ns bracket (resolution < 1 ps).  Pass criterion: 3 ns
  after the closing edge Q is within 10 % of VDD of the value it must hold, that is the
  new data for setup and the old data for hold.  Setup is the smallest data-to-clock
  separation (50 %-50 %) that passes; hold the smallest clock-to-data separation.
  3 x 3 points (clock slew x data slew, index points 0, 2, 4), data rising and falling.
* **minimum pulse width** of the clock: the latch holds the old value, the data pin is
  at the new one, the clock opens for a pulse of width W (50 %-50 %); the smallest W
  after which Q ends (1.5 ns later) within 10 % of the new value, both data directions,
  the larger of the two.  3 points (clock slew).
* **leakage** of a latch: per input state a transient that first writes the state's
  data (clock open), then applies the state and averages the supply current over the
  last 100 ns of 1 us (floating stack nodes take that long to settle; an ``op`` of a
  holding latch could sit at its metastable point).

Python reads the ``RESULT`` lines (measure.py).
"""
from __future__ import annotations

import itertools
from pathlib import Path

from ..model import CellRecord
from ..tech import pins as P
from ..tech.corners import Corner
from .deck import C_MIN_PF, SLEWS_NS, T_DELAY_NS, _g, _measured, _point_times, _transitions, arc_cases

C_IDX = (0, 2, 4)           # slew index points of the constraint tables
W_OFF_NS = 1.0              # enable-inactive window of the opening-edge vectors
T_PRE_NS = 0.5              # first closing edge
BISECT_STEPS = 12
BISECT_TMAX_NS = 0.005       # the decision near the capture point needs ps steps (50 ps moved it by 10 ps)
SETTLE_NS = 3.0             # pass/fail is read this long after the closing edge
MPW_SETTLE_NS = 1.5
LEAK_SETTLE_NS = 1000.0
R_HOLD_ON, R_HOLD_OFF = 1.0, 1e15   # ohm: output held at the opposite rail (disable) or not


def ns(x: float) -> str:
    return _g(x * 1e-9)


def open_cases(cell: CellRecord) -> list[dict]:
    """Opening-edge arcs: (enable pin, output, active level, data settings for out 0/1)."""
    out = []
    tt = {tuple(i): dict(zip(cell.outputs, o)) for i, o in cell.truth_table}
    ins = cell.inputs
    for a in cell.arcs:
        if a.kind not in ("rising_edge", "falling_edge", "three_state_enable"):
            continue
        if cell.latch:
            act = cell.latch.clock_active
            fixed = dict(cell.latch.side)
            data = cell.latch.data_pins[0]
            lv = {0: 0, 1: 1}            # Q = IQ: data value = output value
            kind = a.kind
        else:
            act = 1 if a.unate == "positive_unate" else 0
            # find a data pin and levels: rows with e active, other tri-state enables inactive
            fixed, data, lv = _tristate_data(cell, a.src, a.dst, act, tt)
            kind = "three_state_enable"
        out.append({"from": a.src, "to": a.dst, "active": act, "fixed": fixed, "data": data,
                    "level": lv, "kind": kind, "sense": a.unate})
    return out


def _tristate_data(cell: CellRecord, e: str, o: str, act: int, tt) -> tuple[dict, str, dict]:
    ins = cell.inputs
    for d in ins:
        if d == e:
            continue
        others = [p for p in ins if p not in (e, d)]
        for w in itertools.product((0, 1), repeat=len(others)):
            base = dict(zip(others, w))
            # the other outputs' enables stay off where possible (prefer zeros)
            vals = {}
            for dv in (0, 1):
                st = {**base, e: act, d: dv}
                vals[dv] = tt[tuple(st[p] for p in ins)][o]
            if {vals[0], vals[1]} == {0, 1}:
                return base, d, {vals[0]: 0, vals[1]: 1}     # output value -> data value
    raise ValueError(f"{cell.name}: no data pin moves {o} while {e} is active")


def disable_cases(cell: CellRecord) -> list[dict]:
    tt = {tuple(i): dict(zip(cell.outputs, o)) for i, o in cell.truth_table}
    res = []
    for a in cell.arcs:
        if a.kind != "three_state_disable":
            continue
        act = 0 if a.unate == "positive_unate" else 1     # the disable arc's sense is the opposite
        fixed, data, lv = _tristate_data(cell, a.src, a.dst, act, tt)
        res.append({"from": a.src, "to": a.dst, "active": act, "fixed": fixed, "data": data,
                    "level": lv, "sense": a.unate})
    return res



def deck_text(cell: CellRecord, setup: dict, corner: Corner, lib: Path) -> tuple[str, list[dict]]:
    vdd = corner.vdd
    ins, outs = cell.inputs, cell.outputs
    tri = sorted(cell.three_state)
    L = [f"* knit_regs Liberty characterization (sequential/tri-state): {cell.name} at {corner.name}",
         f".lib {lib} {corner.section}",
         f".temp {_g(corner.temp_c)}",
         f".include {setup['pex'].resolve()}",
         f".param vdd={_g(vdd)}",
         ".param " + " ".join([f"v0_{p}=0 v1_{p}=0 td_{p}=0.1n tr_{p}=0.1n pw_{p}=1n per_{p}=1"
                               for p in ins] + [f"cl_{o}=1f" for o in outs] + [f"rh_{o}={_g(R_HOLD_OFF)} vh_{o}=0" for o in tri]),
         "Vdd vdd 0 {vdd}"]
    net = {p: "vdd" if P.LOGIC[p] else "0" for p in P.POWER_PINS}
    for p in ins:
        net[p] = f"in_{p}"
        L.append(f"V{p} in_{p} 0 PULSE({{v0_{p}}} {{v1_{p}}} {{td_{p}}} {{tr_{p}}} {{tr_{p}}} {{pw_{p}}} {{per_{p}}})")
    for o in outs:
        net[o] = f"out_{o}"
        L.append(f"C{o} out_{o} 0 {{cl_{o}}}")
    for o in tri:
        L += [f"Rh_{o} out_{o} hold_{o} {{rh_{o}}}", f"Vh_{o} hold_{o} 0 {{vh_{o}}}"]
    L.append(f"Xdut {' '.join(net.get(p, p) for p in setup['ports'])} {setup['sub']}")
    L += [".control", "set noaskquit", "option numdgt=8"]

    def params(**kv):
        for k, v in kv.items():
            L.append(f"alterparam {k} = {v}")

    def static(levels: dict[str, int], skip=()):
        kv = {}
        for p in ins:
            if p in skip:
                continue
            lv = _g(levels.get(p, 0) * vdd)
            kv.update({f"v0_{p}": lv, f"v1_{p}": lv, f"td_{p}": "0", f"per_{p}": "1"})
        return kv

    def loads(load_out=None, load=None):
        return {f"cl_{o}": _g((load if o == load_out else C_MIN_PF) * 1e-12) for o in outs}

    def holds(on=None, at=0.0):
        kv = {f"rh_{o}": _g(R_HOLD_ON if o == on else R_HOLD_OFF) for o in tri}
        return kv | ({f"vh_{on}": _g(at)} if on else {})

    points: list[dict] = []
    vd = vdd

    # ---- leakage
    lat = cell.latch
    for vals in itertools.product((0, 1), repeat=len(ins)):
        tag = "".join(map(str, vals)) or "-"
        st = dict(zip(ins, vals))
        L.append("* leakage " + tag)
        if lat is None:
            params(**static(st), **loads(), **holds())
            L += ["reset", "option gmin=1e-18", "op", "let ileak = -999", "let ileak = i(Vdd)",
                  f"echo RESULT leak {tag} $&ileak", "destroy all"]
            continue
        # write the state's data with the clock (and side enables) open, then apply the state
        first = dict(st)
        first[lat.clock] = lat.clock_active
        first.update(lat.side)
        kv = {}
        for p in ins:
            kv.update({f"v0_{p}": _g(first[p] * vd), f"v1_{p}": _g(st[p] * vd), f"td_{p}": ns(1.0),
                       f"tr_{p}": ns(0.05), f"pw_{p}": ns(10), f"per_{p}": "1"})
        params(**kv, **loads(), **holds())
        # floating stack nodes take ~1 us to settle at leakage currents; gear integration
        # (trapezoidal rings on the source current), mean over the last 100 ns
        L += ["reset", "option method=gear", f"tran {ns(0.005)} {ns(LEAK_SETTLE_NS)} 0 {ns(10)}",
              "let ileak = -999",
              f"meas tran ileak AVG i(Vdd) FROM={ns(LEAK_SETTLE_NS - 100)} TO={ns(LEAK_SETTLE_NS)}",
              f"echo RESULT leak {tag} $&ileak", "destroy all"]

    # ---- data arcs (D -> Q while open, A -> RBL while enabled): as deck.py
    for ci, case in enumerate(arc_cases(cell)):
        out = case["to"]
        lds = setup["loads"][out]
        cmax = lds[-1]
        for si, slew in enumerate(SLEWS_NS):
            for li, load in enumerate(lds):
                t = _point_times(slew, load, cmax)
                kv = static(case["side"], skip=(case["from"],))
                p = case["from"]
                kv.update({f"v0_{p}": "0", f"v1_{p}": _g(vd), f"td_{p}": ns(T_DELAY_NS),
                           f"tr_{p}": ns(t["tr"]), f"pw_{p}": ns(t["hold"]), f"per_{p}": "1"})
                params(**kv, **loads(out, load), **holds())
                pin, po = f"v(in_{p})", f"v(out_{out})"
                o_r = "RISE" if case["edge_sense"] == "positive_unate" else "FALL"
                o_f = "FALL" if o_r == "RISE" else "RISE"
                w_r = (t["t_rise"], t["t_fall"])
                w_f = (t["t_fall"], t["stop"])
                L += ["reset", f"tran {ns(t['tstep'])} {ns(t['stop'])} 0 {ns(t['tmax'])}"]
                m = [("d_ir", f"TRIG {pin} VAL={_g(vd/2)} RISE=1 TARG {po} VAL={_g(vd/2)} {o_r}=1"),
                     ("d_if", f"TRIG {pin} VAL={_g(vd/2)} FALL=1 TARG {po} VAL={_g(vd/2)} {o_f}=1"),
                     *_transitions(po, vd),
                     ("q_dd_ir", f"INTEG i(Vdd) FROM={ns(w_r[0])} TO={ns(w_r[1])}"),
                     ("q_dd_if", f"INTEG i(Vdd) FROM={ns(w_f[0])} TO={ns(w_f[1])}"),
                     ("q_in_ir", f"INTEG i(V{p}) FROM={ns(w_r[0])} TO={ns(w_r[1])}"),
                     ("q_in_if", f"INTEG i(V{p}) FROM={ns(w_f[0])} TO={ns(w_f[1])}")]
                L += _measured(m, f"pt {ci} {si} {li}")
                points.append({"tag": "pt", "case": ci, "slew": si, "load": li, "window": (w_r, w_f)})

    # ---- opening-edge arcs (clock -> Q, enable -> output from Z)
    for ci, case in enumerate(open_cases(cell)):
        out, e, d = case["to"], case["from"], case["data"]
        lds = setup["loads"][out]
        cmax = lds[-1]
        act, inact = case["active"], 1 - case["active"]
        d_for = case["level"]                      # output value -> data value
        for si, slew in enumerate(SLEWS_NS):
            for li, load in enumerate(lds):
                t = _point_times(slew, load, cmax)
                tr, hold = t["tr"], t["hold"]
                t1 = T_PRE_NS
                per = tr + W_OFF_NS + tr + hold
                kv = static(case["fixed"], skip=(e, d))
                kv.update({f"v0_{e}": _g(act * vd), f"v1_{e}": _g(inact * vd), f"td_{e}": ns(t1),
                           f"tr_{e}": ns(tr), f"pw_{e}": ns(W_OFF_NS), f"per_{e}": ns(per)})
                trd = 0.05
                tdd = t1 + tr + W_OFF_NS / 2 - trd / 2
                kv.update({f"v0_{d}": _g(d_for[0] * vd), f"v1_{d}": _g(d_for[1] * vd), f"td_{d}": ns(tdd),
                           f"tr_{d}": ns(trd), f"pw_{d}": ns(per - trd), f"per_{d}": "1"})
                params(**kv, **loads(out, load), **holds())
                stop = t1 + 2 * per
                o1 = (t1 + tr + W_OFF_NS, t1 + per)                 # opening edge 1: output rises
                o2 = (t1 + per + tr + W_OFF_NS, stop)               # opening edge 2: output falls
                c1 = (0.0, t1 + tr + W_OFF_NS / 2 - trd)            # closing edge 1 (before the data moves)
                pin, po = f"v(in_{e})", f"v(out_{out})"
                edge = "RISE" if act == 1 else "FALL"
                L += ["reset", f"tran {ns(t['tstep'])} {ns(stop)} 0 {ns(t['tmax'])}"]
                m = [("d_r", f"TRIG {pin} VAL={_g(vd/2)} {edge}=1 TARG {po} VAL={_g(vd/2)} RISE=1"),
                     ("d_f", f"TRIG {pin} VAL={_g(vd/2)} {edge}=2 TARG {po} VAL={_g(vd/2)} FALL=1"),
                     *_transitions(po, vd),
                     ("q_r", f"INTEG i(Vdd) FROM={ns(o1[0])} TO={ns(o1[1])}"),
                     ("q_f", f"INTEG i(Vdd) FROM={ns(o2[0])} TO={ns(o2[1])}"),
                     ("q_open", f"INTEG i(V{e}) FROM={ns(o1[0])} TO={ns(o1[1])}"),
                     ("q_close", f"INTEG i(V{e}) FROM={ns(c1[0])} TO={ns(c1[1])}")]
                L += _measured(m, f"open {ci} {si} {li}")
                points.append({"tag": "open", "case": ci, "slew": si, "load": li, "window": (o1, o2)})

    # ---- disable arcs (current through the opposite-rail hold source falls to 10 %)
    for ci, case in enumerate(disable_cases(cell)):
        out, e, d = case["to"], case["from"], case["data"]
        act, inact = case["active"], 1 - case["active"]
        for si, slew in enumerate(SLEWS_NS):
            tr = slew / 0.6
            for ov in (1, 0):
                kv = static({**case["fixed"], d: case["level"][ov]}, skip=(e,))
                kv.update({f"v0_{e}": _g(act * vd), f"v1_{e}": _g(inact * vd), f"td_{e}": ns(T_PRE_NS),
                           f"tr_{e}": ns(tr), f"pw_{e}": ns(10), f"per_{e}": "1"})
                params(**kv, **loads(out, C_MIN_PF), **holds(out, (1 - ov) * vd))
                stop = T_PRE_NS + tr + 1.0
                edge = "RISE" if inact == 1 else "FALL"
                L += ["reset", f"tran {ns(min(max(slew / 20, 0.0005), 0.02))} {ns(stop)} 0 {ns(0.01)}",
                      "let ion = -999", "let tz = -999",
                      f"meas tran ion FIND i(Vh_{out}) AT={ns(T_PRE_NS)}",
                      "let thr = 0.1 * ion",
                      f"meas tran tz TRIG v(in_{e}) VAL={_g(vd/2)} {edge}=1 TARG i(Vh_{out}) VAL=$&thr CROSS=LAST",
                      f"echo RESULT dis {ci} {si} {ov} $&tz $&ion", "destroy all"]
                points.append({"tag": "dis", "case": ci, "slew": si, "ov": ov})

    # ---- pin capacitance of inputs that start no measured arc (a latch's DE)
    timed = {c["from"] for c in arc_cases(cell)} | {c["from"] for c in open_cases(cell)}
    for p in ins:
        if p in timed:
            continue
        t = _point_times(SLEWS_NS[1], C_MIN_PF, C_MIN_PF * 10)
        kv = static({}, skip=(p,))
        kv.update({f"v0_{p}": "0", f"v1_{p}": _g(vd), f"td_{p}": ns(T_DELAY_NS),
                   f"tr_{p}": ns(t["tr"]), f"pw_{p}": ns(t["hold"]), f"per_{p}": "1"})
        params(**kv, **loads(), **holds())
        L += ["reset", f"tran {ns(t['tstep'])} {ns(t['stop'])} 0 {ns(t['tmax'])}",
              "let qr = -999", "let qf = -999",
              f"meas tran qr INTEG i(V{p}) FROM={ns(t['t_rise'])} TO={ns(t['t_fall'])}",
              f"meas tran qf INTEG i(V{p}) FROM={ns(t['t_fall'])} TO={ns(t['stop'])}",
              f"echo RESULT cap {p} $&qr $&qf", "destroy all"]
        points.append({"tag": "cap", "pin": p})

    # ---- setup / hold by bisection, minimum pulse width
    if lat is not None:
        clk, act = lat.clock, lat.clock_active
        inact = 1 - act
        cedge = "FALL" if act == 1 else "RISE"
        o = outs[0]
        fixed = dict(lat.side)
        for pi, dpin in enumerate(lat.data_pins):
            others = [p for p in ins if p not in (clk, dpin)]
            for kind in ("setup", "hold"):
                for new in (1, 0):                      # data rising (rise_constraint) / falling
                    old = 1 - new
                    want = new if kind == "setup" else old
                    for a, ci_ in enumerate(C_IDX):
                        for b, di_ in enumerate(C_IDX):
                            trc, trd = SLEWS_NS[ci_] / 0.6, SLEWS_NS[di_] / 0.6
                            tdc = 4.0
                            kv = static(fixed, skip=(clk, dpin))
                            kv.update({f"v0_{clk}": _g(act * vd), f"v1_{clk}": _g(inact * vd),
                                       f"td_{clk}": ns(tdc), f"tr_{clk}": ns(trc), f"pw_{clk}": ns(20),
                                       f"per_{clk}": "1",
                                       f"v0_{dpin}": _g(old * vd), f"v1_{dpin}": _g(new * vd),
                                       f"tr_{dpin}": ns(trd), f"pw_{dpin}": ns(20), f"per_{dpin}": "1"})
                            params(**kv, **loads(), **holds())
                            c50 = tdc + trc / 2
                            if kind == "setup":
                                lo, hi = -1.0, 2.5            # separation data 50 % -> clock 50 %
                                k0 = c50 - trd / 2            # td_d = k0 - sep
                                sgn = -1
                            else:
                                lo, hi = -2.5, 1.0            # separation clock 50 % -> data 50 %
                                k0 = c50 - trd / 2            # td_d = k0 + sep
                                sgn = 1
                            tend = max(tdc + trc, c50 + hi + trd) + SETTLE_NS
                            test = (f"vq > {_g(0.9 * vd)}" if want == 1 else f"vq < {_g(0.1 * vd)}")
                            L += [f"let lo = {ns(lo)}", f"let hi = {ns(hi)}", "let k = 0",
                                  f"while k < {BISECT_STEPS}",
                                  "  let mid = (lo + hi) / 2",
                                  f"  let tdd = {ns(k0)} {'-' if sgn < 0 else '+'} mid",
                                  f"  alterparam td_{dpin} = $&tdd",
                                  "  reset",
                                  f"  tran {ns(0.001)} {ns(tend + 0.1)} 0 {ns(BISECT_TMAX_NS)}",
                                  "  let vq = -999",
                                  f"  meas tran vq FIND v(out_{o}) AT={ns(tend)}",
                                  f"  if {test}",
                                  "    let hi = mid",
                                  "  else",
                                  "    let lo = mid",
                                  "  end",
                                  "  destroy all",
                                  "  let k = k + 1",
                                  "end",
                                  f"echo RESULT sh {pi} {kind} {new} {a} {b} $&hi $&lo"]
                            points.append({"tag": "sh", "pin": pi, "kind": kind, "new": new, "a": a, "b": b})
        # minimum pulse width of the open phase
        for a, ci_ in enumerate(C_IDX):
            trc = SLEWS_NS[ci_] / 0.6
            for new in (1, 0):
                old = 1 - new
                t0, w_off = 0.2, 2.0
                dpin = lat.data_pins[0]
                kv = static(fixed, skip=(clk, dpin))
                kv.update({f"v0_{clk}": _g(act * vd), f"v1_{clk}": _g(inact * vd), f"td_{clk}": ns(t0),
                           f"tr_{clk}": ns(trc), f"pw_{clk}": ns(w_off),
                           f"v0_{dpin}": _g(old * vd), f"v1_{dpin}": _g(new * vd),
                           f"td_{dpin}": ns(t0 + trc + w_off / 2), f"tr_{dpin}": ns(0.05),
                           f"pw_{dpin}": ns(20), f"per_{dpin}": "1"})
                params(**kv, **loads(), **holds())
                hi = 2.0
                # the open pulse (50 %-50 %) lasts per - tr - w_off; the next close is at t0 + per
                tend = t0 + w_off + trc + (trc + hi) + trc + MPW_SETTLE_NS
                test = (f"vq > {_g(0.9 * vd)}" if new == 1 else f"vq < {_g(0.1 * vd)}")
                # a pulse narrower than its own ramp never reaches the rail: W starts at the slew
                L += [f"let lo = {ns(trc)}", f"let hi = {ns(trc + hi)}", "let k = 0",
                      f"while k < {BISECT_STEPS}",
                      "  let mid = (lo + hi) / 2",
                      f"  let per = {ns(w_off + trc)} + mid",
                      f"  alterparam per_{clk} = $&per",
                      "  reset",
                      f"  tran {ns(0.001)} {ns(tend + 0.1)} 0 {ns(BISECT_TMAX_NS)}",
                      "  let vq = -999",
                      f"  let tq = {ns(t0 + MPW_SETTLE_NS)} + per",
                      f"  meas tran vq FIND v(out_{o}) AT=$&tq",
                      f"  if {test}",
                      "    let hi = mid",
                      "  else",
                      "    let lo = mid",
                      "  end",
                      "  destroy all",
                      "  let k = k + 1",
                      "end",
                      f"echo RESULT mpw {a} {new} $&hi $&lo"]
                points.append({"tag": "mpw", "a": a, "new": new})
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n", points
