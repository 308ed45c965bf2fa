"""Our cells beside the kit's, both extracted by Magic and simulated by the same
ngspice deck: area, delay, setup and energy per cycle at tt and ss.

Each pair is (our cell, the kit's sky130_fd_sc_hd cell, kind).  The kit cell is
extracted from its .mag in the kit (``extract do local``: nothing is written
into the kit) with the same commands as ours (``ext2spice lvs``, ``cthresh 0``).
One deck per corner holds every pair, each cell with its own supply source,
and runs one transient per load: each cell's own FO4 (4 x its input capacitance
from its own library's Liberty: pin A of a buffer, pin D of a latch) and one
fixed load.

Stimulus (input slew 0.1 ns, 20-80 %): a buffer's input rises at 1 ns and falls at
6 ns.  A latch is transparent (gate high) while D rises at 1 ns and falls at 6 ns
(D->Q), then the gate closes, D rises, and the gate opens at 16 ns (G->Q, Q
rising) and, after D falls with the gate closed, again at 22 ns (G->Q, Q falling).
Delay: 50 % to 50 %.  Energy per cycle: the supply energy of the cell's own
source from 0.5 ns to 11 ns, load charging included: one input cycle of a buffer
(A rises and falls), one D cycle of a latch (D rises and falls with the gate held
open, Q follows; the gate does not move in that window).

Setup of a latch (D rising and D falling, each at each load), the same for both
cells of a pair: the separation s = t(GATE falls through 50 %) - t(D crosses 50 %)
of a D change before the gate's closing edge.  A separation passes when both
  * Q follows D with a delay (D 50 % to Q 50 %) of at most 1.1 x the latch's
    transparent D->Q delay of the same edge, measured in the same transient
    (D at 1 ns or 6 ns, gate long open), and
  * 3 ns after the closing edge Q is within 10 % of VDD of the new value;
the setup is the smallest passing separation, found by bisection of the bracket
[-1, 2] ns (12 halvings, resolution 0.7 ps).  The setup events follow the delay
stimulus: the gate, open since 22 ns, closes at 30 ns (D rises at 30 ns - s_rise);
it opens again at 34 ns (D high, Q high whatever was captured) and closes at 40 ns
(D falls at 40 ns - s_fall); Q is read at 33 ns and 43 ns.  Both edges of every
latch of the deck are bisected in the same transients (each with its own
separation parameter), inside the deck's one ngspice run (a ``while`` loop of
``alterparam``, ``reset``, ``tran``, ``meas``), 12 transients per load.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass
from pathlib import Path

from .. import paths
from ..liberty import reader as libread
from ..model import CellRecord
from ..tech import kit
from ..tech import pins as P
from ..tech.corners import SLOW, TYPICAL, Corner
from ..tools import magic, ngspice

SLEW_NS = 0.1
FIXED_LOAD_FF = 10.0
REPORT_SECTION = "## Extracted, side by side"
# setup: the bisection (see the docstring); times in ns
SETUP_BRACKET_NS = (-1.0, 2.0)
SETUP_STEPS = 12
SETUP_PUSHOUT = 1.1          # Q's delay may grow by 10 % at the setup
SETUP_SETTLE_NS = 3.0        # Q is read this long after the closing edge
SETUP_CLOSE_NS = {"sr": 30.0, "sf": 40.0}     # the gate's closing edges (D rising, D falling)
SETUP_TD_NS = {"sr": 27.0, "sf": 36.0}        # the D and Q crossings measured start after these
SETUP_STOP_NS = 44.0
SETUP_TMAX_NS = 0.005        # the capture decision needs ps steps (as characterize/seqdeck.py)
# the goal of brief item m2-cmp-latch: ours over the kit's
LATCH_GOAL = {"area": 0.67, "dq": 1.2}


@dataclass(frozen=True)
class Pair:
    ours: str
    kit: str
    kind: str                    # "buffer" (A -> X) or "latch" (D, GATE -> Q)
    pins: tuple[str, ...]        # our pins in the kind's order; the kit's are (A, X) / (D, GATE, Q)


KIT_PINS = {"buffer": ("A", "X"), "latch": ("D", "GATE", "Q")}
LATCH = Pair("knit_dlatp_1", "sky130_fd_sc_hd__dlxtp_1", "latch", ("D", "GATE", "Q"))
PAIRS = (Pair("knit_buf_4", "sky130_fd_sc_hd__buf_4", "buffer", ("A", "X")),
         Pair("knit_wldrv_4", "sky130_fd_sc_hd__buf_4", "buffer", ("A", "X")),
         LATCH)


def kit_dir() -> Path:
    return kit.sky130a() / "libs.ref" / "sky130_fd_sc_hd"


def extract_kit(cell: str, work: Path) -> Path:
    """Magic's extraction (devices and parasitic C) of a kit cell, written into ``work``."""
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{cell}_pex.spice"
    magic.run([f"load {kit_dir() / 'mag' / cell}.mag", "select top cell", "extract do local", "extract all",
               "ext2spice lvs", "ext2spice cthresh 0", f"ext2spice -o {out.name}"], work, f"extract_{cell}")
    if not out.is_file():
        raise RuntimeError(f"Magic wrote no extraction of {cell}; see {work}/extract_{cell}.log")
    return out


def _ports(pex: Path) -> tuple[str, list[str]]:
    for ln in pex.read_text().splitlines():
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            return t[1], t[2:]
    raise ValueError(f"no .subckt in {pex}")


def _pwl(points: list[tuple], vdd: float, tag: str = "") -> str:
    """Steps at the given times (ns) to the given levels, each a 0.1/0.6 ns ramp.  A point
    (t, level, key) steps at t - the deck parameter <key>_<tag> (seconds): a setup event."""
    ramp = SLEW_NS / 0.6
    out, level = ["0", f"{points[0][1] * vdd:g}"], points[0][1]
    for t, v, *key in points[1:]:
        if key:
            start, end = f"{{{t * 1e-9:g}-{key[0]}_{tag}}}", f"{{{t * 1e-9:g}-{key[0]}_{tag}+{ramp * 1e-9:g}}}"
        else:
            start, end = f"{t:g}n", f"{t + ramp:g}n"
        out += [start, f"{level * vdd:g}", end, f"{v * vdd:g}"]
        level = v
    return "PWL(" + " ".join(out) + ")"


STIMULUS = {   # input -> [(time ns, level)], first entry the level at 0
    "buffer": {"A": [(0, 0), (1, 1), (6, 0)]},
    "latch": {"D": [(0, 0), (1, 1), (6, 0), (14, 1), (20, 0),
                    (SETUP_CLOSE_NS["sr"], 1, "sr"), (SETUP_CLOSE_NS["sf"], 0, "sf")],
              "GATE": [(0, 1), (12, 0), (16, 1), (19, 0), (22, 1),
                       (SETUP_CLOSE_NS["sr"], 0), (34, 1), (SETUP_CLOSE_NS["sf"], 0)]},
}
STOP_NS = {"buffer": 11, "latch": 26}      # of the delay and energy transients


def _dut(tag: str, kind: str, pex: Path, ins: dict[str, str], out: str, vdd: float) -> list[str]:
    """Instance lines of one cell: its own supply, inputs by role, output node out_<tag>."""
    sub, ports = _ports(pex)
    nets = {P.VPWR: f"vdd_{tag}", P.VPB: f"vdd_{tag}", P.VGND: "0", P.VNB: "0", out: f"out_{tag}"}
    nets.update({pin: f"in_{tag}_{pin}" for pin in ins})
    lines = [f".include {pex.resolve()}", f"Vdd_{tag} vdd_{tag} 0 {vdd:g}",
             f"C_{tag} out_{tag} 0 {{cl_{tag}}}"]
    lines += [f"V_{tag}_{pin} in_{tag}_{pin} 0 {_pwl(STIMULUS[kind][role], vdd, tag)}"
              for pin, role in ins.items()]
    lines.append(f"X_{tag} {' '.join(nets.get(p, 'nc_' + tag + '_' + p) for p in ports)} {sub}")
    return lines


def _measures(tag: str, kind: str, ins: dict[str, str], vdd: float) -> list[tuple[str, str]]:
    h = f"{vdd / 2:g}"
    o = f"v(out_{tag})"
    role = {r: p for p, r in ins.items()}
    first = role["A"] if kind == "buffer" else role["D"]
    m = [(f"rise_{tag}", f"TRIG v(in_{tag}_{first}) VAL={h} RISE=1 TARG {o} VAL={h} RISE=1"),
         (f"fall_{tag}", f"TRIG v(in_{tag}_{first}) VAL={h} FALL=1 TARG {o} VAL={h} FALL=1"),
         (f"q_{tag}", f"INTEG i(Vdd_{tag}) FROM=0.5n TO=11n")]
    if kind == "latch":
        g = f"v(in_{tag}_{role['GATE']})"
        # the gate starts high (no crossing): it opens at 16 ns (RISE=1, Q's second rise)
        # and at 22 ns (RISE=2, Q's second fall)
        m += [(f"grise_{tag}", f"TRIG {g} VAL={h} RISE=1 TARG {o} VAL={h} RISE=2"),
              (f"gfall_{tag}", f"TRIG {g} VAL={h} RISE=2 TARG {o} VAL={h} FALL=2")]
    return m


def _setup_loop(latches: list[tuple[str, dict[str, str]]], vdd: float) -> list[str]:
    """The bisection of every latch's setup (both edges) in one ``while`` loop, at the load
    set before it; echoes ``VALUE <load> sr_<tag>/sf_<tag> <smallest passing s>``."""
    lo, hi = (x * 1e-9 for x in SETUP_BRACKET_NS)
    h, hi_v, lo_v = f"{vdd / 2:g}", f"{0.9 * vdd:g}", f"{0.1 * vdd:g}"
    edge = {"sr": ("RISE", f"> {hi_v}"), "sf": ("FALL", f"< {lo_v}")}
    ref = {"sr": "RISE", "sf": "FALL"}
    L = []
    for tag, _ in latches:
        for e in edge:
            L += [f"let lo_{e}_{tag} = {lo:g}", f"let hi_{e}_{tag} = {hi:g}"]
    L += ["let k = 0", f"while k < {SETUP_STEPS}"]
    for tag, _ in latches:
        for e in edge:
            L += [f"  let mid_{e}_{tag} = (lo_{e}_{tag} + hi_{e}_{tag}) / 2",
                  f"  alterparam {e}_{tag} = $&mid_{e}_{tag}"]
    L += ["  reset", f"  tran 1p {SETUP_STOP_NS:g}n 0 {SETUP_TMAX_NS:g}n"]
    for tag, ins in latches:
        dpin = next(p for p, r in ins.items() if r == "D")
        d, o = f"v(in_{tag}_{dpin})", f"v(out_{tag})"
        for e, (cross, test) in edge.items():
            td = f"{SETUP_TD_NS[e]:g}n"
            L += [f"  let d0_{e}_{tag} = -1", f"  let ds_{e}_{tag} = 1", f"  let vq_{e}_{tag} = -999",
                  f"  meas tran d0_{e}_{tag} TRIG {d} VAL={h} {ref[e]}=1 TARG {o} VAL={h} {ref[e]}=1",
                  f"  meas tran ds_{e}_{tag} TRIG {d} VAL={h} {cross}=1 TD={td} TARG {o} VAL={h} {cross}=1 TD={td}",
                  f"  meas tran vq_{e}_{tag} FIND {o} AT={SETUP_CLOSE_NS[e] + SETUP_SETTLE_NS:g}n",
                  f"  if (d0_{e}_{tag} > 0) & (ds_{e}_{tag} <= {SETUP_PUSHOUT:g} * d0_{e}_{tag}) & (vq_{e}_{tag} {test})",
                  f"    let hi_{e}_{tag} = mid_{e}_{tag}",
                  "  else",
                  f"    let lo_{e}_{tag} = mid_{e}_{tag}",
                  "  end"]
    L += ["  destroy all", "  let k = k + 1", "end"]
    return L


@dataclass
class Row:
    corner: str
    cell: str
    area_um2: float
    load: str
    load_ff: float
    values: dict[str, float]     # rise/fall (and grise/gfall, setup_rise/setup_fall) ns, energy fJ


def _input_cap_ff(lib: dict, cell: str, pin: str) -> float:
    return lib[cell]["pins"][pin]["capacitance"] * 1000.0


def _setup_values(vals: dict, load: str, tag: str, what: str) -> dict[str, float]:
    """setup_rise/setup_fall (ns) of a latch from the bisection's ends; an end that never moved
    (no separation of the bracket passed, or every one did) is an error, not a value."""
    lo0, hi0 = SETUP_BRACKET_NS
    out = {}
    for e, key in (("sr", "setup_rise"), ("sf", "setup_fall")):
        if (load, f"{e}_{tag}") not in vals or (load, f"{e}lo_{tag}") not in vals:
            raise RuntimeError(f"{what}: no {key} measured")
        hi, lo = vals[(load, f"{e}_{tag}")] * 1e9, vals[(load, f"{e}lo_{tag}")] * 1e9
        if abs(hi - hi0) < 1e-6 or abs(lo - lo0) < 1e-6:
            raise RuntimeError(f"{what}: {key} outside the bracket {SETUP_BRACKET_NS} ns (ends {lo:g}, {hi:g})")
        out[key] = hi
    return out


@functools.cache
def rows_now() -> list[Row]:
    """``run`` of every pair at tt and ss in build/side_by_side, once a process: the report
    (views/compare.py), its test and the latch row of docs/unmet.md read the same run."""
    return run(paths.BUILD / "side_by_side")


def run(work: Path, corners: tuple[Corner, ...] = (TYPICAL, SLOW), pairs=PAIRS) -> list[Row]:
    work.mkdir(parents=True, exist_ok=True)
    rows = []
    for c in corners:
        ours_lib = libread.cells(paths.liberty(c.name).read_text())
        kit_lib = libread.cells((kit_dir() / "lib" / f"sky130_fd_sc_hd__{c.name}.lib").read_text())
        duts, info = [], []
        for i, pr in enumerate(pairs):
            rec = CellRecord.read(paths.cell_dir(pr.ours))
            for side, name, pex, pins, lib, area in (
                    ("a", pr.ours, paths.cell_dir(pr.ours) / f"{pr.ours}_pex.spice", pr.pins, ours_lib, rec.area_um2),
                    ("b", pr.kit, extract_kit(pr.kit, work / "kit"), KIT_PINS[pr.kind], kit_lib,
                     kit_lib[pr.kit]["area"])):
                tag = f"{side}{i}"
                ins = dict(zip(pins[:-1], KIT_PINS[pr.kind][:-1]))
                fo4 = 4 * _input_cap_ff(lib, name, pins[0])
                duts += _dut(tag, pr.kind, pex, ins, pins[-1], c.vdd)
                info.append((tag, name, pr.kind, ins, area, fo4))
        latches = [(tag, ins) for tag, _, kind, ins, _, _ in info if kind == "latch"]
        # the setup separations start at the bracket's passing end (the delay transients stop before)
        seps = [f"{e}_{tag}={SETUP_BRACKET_NS[1] * 1e-9:g}" for tag, _ in latches for e in SETUP_CLOSE_NS]
        deck = [f"* side by side at {c.name}", f".lib {kit.section_lib(c.section)} {c.section}", f".temp {c.temp_c:g}",
                ".param " + " ".join([f"cl_{t}=1f" for t, *_ in info] + seps), *duts, ".control", "set noaskquit"]
        for load in ("FO4", "fixed"):
            for tag, _, _, _, _, fo4 in info:
                deck.append(f"alterparam cl_{tag} = {(fo4 if load == 'FO4' else FIXED_LOAD_FF) * 1e-15:g}")
            stop = max(STOP_NS[k] for _, _, k, _, _, _ in info)
            deck += ["reset", f"tran 1p {stop}n"]
            for tag, _, kind, ins, _, _ in info:
                for k, spec in _measures(tag, kind, ins, c.vdd):
                    deck += [f"meas tran {k} {spec}", f'echo "VALUE {load} {k} $&{k}"']
            deck.append("destroy all")
            if latches:
                deck += _setup_loop(latches, c.vdd)
                for tag, _ in latches:
                    for e in SETUP_CLOSE_NS:
                        deck += [f'echo "VALUE {load} {e}_{tag} $&hi_{e}_{tag}"',
                                 f'echo "VALUE {load} {e}lo_{tag} $&lo_{e}_{tag}"']
        deck += ["quit", ".endc", ".end"]
        (work / f"deck_{c.name}.spice").write_text("\n".join(deck) + "\n")
        p = ngspice.run(work / f"deck_{c.name}.spice", log=work / f"ngspice_{c.name}.log")
        vals = {(ld, k): float(v) for ld, k, v in re.findall(r"VALUE (\w+) (\w+) ([-+0-9.eE]+)", p.stdout)}
        for tag, name, kind, ins, area, fo4 in info:
            for load in ("FO4", "fixed"):
                keys = ["rise", "fall", "q"] + (["grise", "gfall"] if kind == "latch" else [])
                missing = [k for k in keys if (load, f"{k}_{tag}") not in vals]
                if missing:
                    raise RuntimeError(f"{name} at {c.name}: no {missing} measured; see {work}/ngspice_{c.name}.log")
                v = {k: vals[(load, f"{k}_{tag}")] * 1e9 for k in keys if k != "q"}
                v["energy_fJ"] = -vals[(load, f"q_{tag}")] * c.vdd * 1e15
                if kind == "latch":
                    v.update(_setup_values(vals, load, tag, f"{name} at {c.name}, {load}"))
                rows.append(Row(c.name, name, area, load, fo4 if load == "FO4" else FIXED_LOAD_FF, v))
    return rows


# The deck against the kit's own Liberty, on the kit cell: every delay and setup within
# LIB_TOL of the Liberty's (bilinear interpolation at the deck's slew and load), which
# catches a halved or doubled value, and rise and fall in the Liberty's order, which catches
# a swapped edge (the kit's G->Q rise and fall differ by less than LIB_TOL).
LIB_TOL = 0.25


def _liberty_point(lib_cell: dict, kind: str, load_ff: float) -> dict[str, tuple[float, float]]:
    """The kit Liberty's (rise, fall) of each measure of the deck, at its slew and load."""
    from .compare import interp
    a, *rest = KIT_PINS[kind]
    out_pin = lib_cell["pins"][rest[-1]]
    x, y = SLEW_NS, load_ff / 1000.0

    def arc(related: str, types: tuple) -> dict:
        return next(t for t in out_pin["timing"] if t["related_pin"] == related and t["timing_type"] in types)

    comb = (None, "combinational")
    if kind == "buffer":
        t = arc(a, comb)
        return {"A->X": (interp(t["cell_rise"], x, y), interp(t["cell_fall"], x, y))}
    d = arc("D", comb)
    g = arc("GATE", ("rising_edge",))
    su = next(t for t in lib_cell["pins"]["D"]["timing"]
              if t["related_pin"] == "GATE" and t["timing_type"] == "setup_falling")
    return {"D->Q": (interp(d["cell_rise"], x, y), interp(d["cell_fall"], x, y)),
            "G->Q": (interp(g["cell_rise"], x, y), interp(g["cell_fall"], x, y)),
            # constraint tables: index_1 the gate's slew, index_2 D's; rise = D rising
            "setup": (interp(su["rise_constraint"], SLEW_NS, SLEW_NS),
                      interp(su["fall_constraint"], SLEW_NS, SLEW_NS))}


MEASURE_KEYS = {"A->X": ("rise", "fall"), "D->Q": ("rise", "fall"), "G->Q": ("grise", "gfall"),
                "setup": ("setup_rise", "setup_fall")}


def liberty_disagreements(values: dict[str, float], lib_cell: dict, kind: str, load_ff: float,
                          tol: float = LIB_TOL) -> list[str]:
    """Where a kit cell's values from the deck (a Row's values, ns) disagree with the kit's
    Liberty: a value off by more than ``tol``, or rise and fall in the other order."""
    bad = []
    for name, (lr, lf) in _liberty_point(lib_cell, kind, load_ff).items():
        kr, kf = MEASURE_KEYS[name]
        mr, mf = values[kr], values[kf]
        for edge, m, lv in (("rise", mr, lr), ("fall", mf, lf)):
            if not abs(m - lv) <= tol * abs(lv):
                bad.append(f"{name} {edge}: deck {m:.4f} ns, Liberty {lv:.4f} ns (more than {tol:.0%} off)")
        if (mr - mf) * (lr - lf) <= 0:
            bad.append(f"{name}: deck rise {mr:.4f} / fall {mf:.4f} ns, Liberty rise {lr:.4f} / fall "
                       f"{lf:.4f} ns (not in the same order)")
    return bad


@dataclass(frozen=True)
class Goal:
    area: float          # ours / kit
    dq: float            # ours / kit: the mean of D->Q rise and fall at FO4 over tt and ss
    met: bool


def latch_goal(rows: list[Row], pair: Pair = LATCH) -> Goal:
    """The goal of brief item m2-cmp-latch from the rows of a run (tt and ss): area ratio and D->Q
    ratio, each ours over the kit's; the D->Q of a cell is the mean of its rise and fall delays
    at its own FO4 at both corners, and the ratio is ours over the kit's of that mean."""
    def of(cell: str) -> list[Row]:
        got = [r for r in rows if r.cell == cell and r.load == "FO4"]
        if {r.corner for r in got} != {TYPICAL.name, SLOW.name}:
            raise ValueError(f"{cell}: the goal needs FO4 rows at {TYPICAL.name} and {SLOW.name}")
        return got

    ours, theirs = of(pair.ours), of(pair.kit)

    def dq(rs: list[Row]) -> float:
        return sum(r.values["rise"] + r.values["fall"] for r in rs) / (2 * len(rs))

    area = ours[0].area_um2 / theirs[0].area_um2
    d = dq(ours) / dq(theirs)
    return Goal(area, d, area <= LATCH_GOAL["area"] and d <= LATCH_GOAL["dq"])


def _f(v: dict, k: str) -> str:
    return f"{v[k]:.4f}" if k in v else "-"


def report(rows: list[Row]) -> str:
    lines = [REPORT_SECTION, "",
             "Both cells extracted by Magic (devices and parasitic C), simulated in one ngspice deck per "
             f"corner (knit_regs/views/side_by_side.py); input slew {SLEW_NS} ns (20-80 %); loads: each "
             "cell's own FO4 (4 x its own Liberty's input capacitance: A of a buffer, D of a latch) and "
             f"{FIXED_LOAD_FF:g} fF. Delays in ns (50 %-50 %): rise and fall are A->X of a buffer, D->Q of "
             "a latch (gate open); G->Q is the gate's opening edge to Q. Energy per cycle in fJ, the supply "
             "energy of the cell with load charging: one input cycle of a buffer, one D cycle of a latch "
             "(D rises and falls with the gate held open; the gate does not move). "
             "Setup (latch; rise = D rising, fall = D falling): the smallest separation from D's 50 % to "
             "the gate's closing (falling) 50 % at which Q still follows D with at most "
             f"{SETUP_PUSHOUT:g} x its transparent D->Q delay of the same edge and holds the new value "
             f"(within 10 % of VDD) {SETUP_SETTLE_NS:g} ns after the closing edge; bisection in ngspice, "
             f"{SETUP_STEPS} halvings of [{SETUP_BRACKET_NS[0]:g}, {SETUP_BRACKET_NS[1]:g}] ns. "
             "Regenerate: `python -m knit_regs.views.compare` (writes this file).", "",
             "| corner | cell | area um^2 | load | load fF | rise ns | fall ns | G->Q rise ns | G->Q fall ns "
             "| setup rise ns | setup fall ns | energy fJ |",
             "|---|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for r in rows:
        v = r.values
        lines.append(f"| {r.corner} | {r.cell} | {r.area_um2:.3f} | {r.load} | {r.load_ff:.2f} | "
                     f"{v['rise']:.4f} | {v['fall']:.4f} | {_f(v, 'grise')} | {_f(v, 'gfall')} | "
                     f"{_f(v, 'setup_rise')} | {_f(v, 'setup_fall')} | {v['energy_fJ']:.2f} |")
    latches = [pr for pr in dict.fromkeys(p for p in PAIRS if p.kind == "latch")
               if any(r.cell == pr.ours for r in rows)]
    if latches:
        lines += ["", "Goal of the latch (brief item m2-cmp-latch): area <= "
                  f"{LATCH_GOAL['area']:g}x and D->Q <= {LATCH_GOAL['dq']:g}x the kit's; D->Q of a cell = "
                  "the mean of its D->Q rise and fall at its FO4 over tt and ss, ratio ours over the kit's.", "",
                  "| ours | kit | area ratio | D->Q ratio | goal |", "|---|---|---:|---:|---|"]
        for pr in latches:
            g = latch_goal(rows, pr)
            lines.append(f"| {pr.ours} | {pr.kit} | {g.area:.2f}x | {g.dq:.2f}x | "
                         f"{'met' if g.met else 'not met (docs/unmet.md: brief-m2-cmp-latch)'} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    out = report(run(paths.BUILD / "side_by_side"))
    print(out)
