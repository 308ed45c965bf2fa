"""Our cells beside the kit's, both extracted by Magic and simulated by the same
ngspice deck: area, delay and energy per cycle at tt and ss.

Each pair is (our cell, the kit's sky130_fd_sc_hd cell, kind).  The kit cell is
extracted from its .mag in the kit (``extract do local``: nothing is written
into the kit) with the same commands as ours (``ext2spice lvs``, ``cthresh 0``).
One deck per corner holds every pair, each cell with its own supply source,
and runs one transient per load: each cell's own FO4 (4 x its input capacitance
from its own library's Liberty) and one fixed load.

Stimulus (input slew 0.1 ns, 20-80 %): a buffer's input rises at 1 ns and falls at
6 ns.  A latch is transparent (gate high) while D rises at 1 ns and falls at 6 ns
(D->Q), then the gate closes, D rises, and the gate opens at 16 ns (G->Q, Q
rising) and, after D falls with the gate closed, again at 22 ns (G->Q, Q falling).
Delay: 50 % to 50 %.  Energy per cycle: the supply energy of the cell's own
source from 0.5 ns to 11 ns (one input or D cycle), load charging included.
"""
from __future__ import annotations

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


@dataclass(frozen=True)
class Pair:
    ours: str
    kit: str
    kind: str                    # "buffer" (A -> X) or "latch" (D, GATE -> Q)
    pins: tuple[str, ...]        # our pins in the kind's order; the kit's are (A, X) / (D, GATE, Q)


KIT_PINS = {"buffer": ("A", "X"), "latch": ("D", "GATE", "Q")}
PAIRS = (Pair("knit_buf_4", "sky130_fd_sc_hd__buf_4", "buffer", ("A", "X")),
         Pair("knit_wldrv_4", "sky130_fd_sc_hd__buf_4", "buffer", ("A", "X")))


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


def _pwl(points: list[tuple[float, int]], vdd: float) -> str:
    """Steps at the given times (ns) to the given levels, each a 0.1/0.6 ns ramp."""
    ramp = SLEW_NS / 0.6
    out, level = ["0", f"{points[0][1] * vdd:g}"], points[0][1]
    for t, v in points[1:]:
        out += [f"{t:g}n", f"{level * vdd:g}", f"{t + ramp:g}n", f"{v * vdd:g}"]
        level = v
    return "PWL(" + " ".join(out) + ")"


STIMULUS = {   # input -> [(time ns, level)], first entry the level at 0
    "buffer": {"A": [(0, 0), (1, 1), (6, 0)]},
    "latch": {"D": [(0, 0), (1, 1), (6, 0), (14, 1), (20, 0)],
              "GATE": [(0, 1), (12, 0), (16, 1), (19, 0), (22, 1)]},
}
STOP_NS = {"buffer": 11, "latch": 26}


def _dut(tag: str, kind: str, pex: Path, ins: dict[str, str], out: str, vdd: float) -> list[str]:
    """Instance lines of one cell: its own supply, inputs by role, output node out_<tag>."""
    sub, ports = _ports(pex)
    nets = {P.VPWR: f"vdd_{tag}", P.VPB: f"vdd_{tag}", P.VGND: "0", P.VNB: "0", out: f"out_{tag}"}
    nets.update({pin: f"in_{tag}_{pin}" for pin in ins})
    lines = [f".include {pex.resolve()}", f"Vdd_{tag} vdd_{tag} 0 {vdd:g}",
             f"C_{tag} out_{tag} 0 {{cl_{tag}}}"]
    lines += [f"V_{tag}_{pin} in_{tag}_{pin} 0 {_pwl(STIMULUS[kind][role], vdd)}" for pin, role in ins.items()]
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


@dataclass
class Row:
    corner: str
    cell: str
    area_um2: float
    load: str
    load_ff: float
    values: dict[str, float]     # rise/fall (and grise/gfall) ns, energy fJ


def _input_cap_ff(lib: dict, cell: str, pin: str) -> float:
    return lib[cell]["pins"][pin]["capacitance"] * 1000.0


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
        deck = [f"* side by side at {c.name}", f".lib {kit.spice_lib()} {c.section}", f".temp {c.temp_c:g}",
                ".param " + " ".join(f"cl_{t}=1f" for t, *_ in info), *duts, ".control", "set noaskquit"]
        for load in ("FO4", "fixed"):
            for tag, _, _, _, _, fo4 in info:
                deck.append(f"alterparam cl_{tag} = {(fo4 if load == 'FO4' else FIXED_LOAD_FF) * 1e-15:g}")
            stop = max(STOP_NS[k] for _, _, k, _, _, _ in info)
            deck += ["reset", f"tran 1p {stop}n"]
            for tag, _, kind, ins, _, _ in info:
                for k, spec in _measures(tag, kind, ins, c.vdd):
                    deck += [f"meas tran {k} {spec}", f'echo "VALUE {load} {k} $&{k}"']
            deck.append("destroy all")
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
                rows.append(Row(c.name, name, area, load, fo4 if load == "FO4" else FIXED_LOAD_FF, v))
    return rows


def report(rows: list[Row]) -> str:
    lines = [REPORT_SECTION, "",
             "Both cells extracted by Magic (devices and parasitic C), simulated in one ngspice deck per "
             f"corner (knit_regs/views/side_by_side.py); input slew {SLEW_NS} ns; loads: each cell's own "
             f"FO4 and {FIXED_LOAD_FF:g} fF. Delays in ns (50 %-50 %); energy per input cycle in fJ, "
             "load charging included. Regenerate: `python -m knit_regs.views.side_by_side`.", "",
             "| corner | cell | area um^2 | load | load fF | rise ns | fall ns | G->Q rise ns | G->Q fall ns | energy fJ |",
             "|---|---|---:|---|---:|---:|---:|---:|---:|---:|"]
    for r in rows:
        v = r.values
        g = (f"{v['grise']:.4f} | {v['gfall']:.4f}" if "grise" in v else "- | -")
        lines.append(f"| {r.corner} | {r.cell} | {r.area_um2:.3f} | {r.load} | {r.load_ff:.2f} | "
                     f"{v['rise']:.4f} | {v['fall']:.4f} | {g} | {v['energy_fJ']:.2f} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    out = report(run(paths.BUILD / "side_by_side"))
    print(out)
