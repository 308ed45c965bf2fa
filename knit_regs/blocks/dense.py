"""The dense synthesized block knit_dense: behavioural RTL through Yosys onto our
cells, OpenROAD place and route at a given utilisation (with repair_design), the
sign-off of the merged GDS, and gate-level simulation of the routed netlist
against the RTL.

blocks/knit_dense/ holds the RTL, the SDC and config.tcl; each run writes a small
config into its work folder that sets ::knit(utilization) and sources that one.

The block is sequential: latches (positive-level operand latches, negative-level result
latches, a 4 x 8 memory of write-enable bits) and a tri-state read bus, which synthesis
maps to knit_dlatp_1, knit_dlatn_1, knit_webit_1 and knit_rdtg1_1 (``LATCH_DONT_USE``,
synth.py); the testbench changes data or a latch enable in a step, never both.

The utilisation a run is asked for counts the synthesized cells with the taps and
row ends flow.tcl adds (what global placement must fit): initialize_floorplan's
utilisation counts the synthesized cells only, and at 80 % of those the taps and
row ends (knit_tap_2 + knit_tap_4, 6 sites a row) left no room for repair_design's
buffers (DPL-0036).  ``logic_utilisation_for`` solves for the value passed to
initialize_floorplan; the result reports that, the effective one and the final total.
The block reports its detailed-route violations as they are, and ``violation_sites``
maps each violation of drt.rpt to the master and pin it sits at.
"""
from __future__ import annotations

import functools
import re
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .. import paths
from ..tech import template as T
from ..tools import iverilog
from . import flow, signoff, synth
from .rf import _cell_areas, _sim_sources

DESIGN = "knit_dense"
UTILISATIONS = (0.70, 0.80)       # synthesized cells, taps and row ends over the core
# signed off by tests/test_dense.py, where docs/unmet.md counts the cells used; the row
# dense-utilisation routes the higher one (80 % has detailed-route violations since the
# narrower knit_webit_1 and knit_rdtg1_1 of issue 36)
ROUTES_CLEAN = 0.70
# the taps config.tcl asks for: row ends and one inner tap a TAP_PITCH, checkerboard (every
# other row), so 2 * TAP_PITCH apart in one row
ROW_ENDS = ("knit_tap_2", "knit_tap_4")
TAP = "knit_tap_1"
# config.tcl bounds the detailed router's iterations by count (::knit(drt_end_iter)); this
# is only the backstop against a hung tool
ROUTE_TIMEOUT = 3600
# physical-only masters (no function): not counted as logic
PHYSICAL = ("knit_tap_", "knit_fill_", "knit_decap_", "knit_diode_")
# the cells the decoder showed the violations at; each must appear many times
GATE_FAMILIES = ("knit_inv", "knit_nand2", "knit_nor2", "knit_and2")

# the latch and tri-state cells the RTL's latches and read bus map to (synth.py); each must
# appear many times too
STORAGE_CELLS = ("knit_dlatp_1", "knit_dlatn_1", "knit_webit_1", "knit_rdtg1_1")
# synth.py's latch mapping per module of the RTL: knit_dlatp_1 and knit_webit_1 are both a
# positive latch, so the memory's words must not take the D latch and the operand latches
# must not take the write-enable bit (whose output is its unbuffered storage node)
LATCH_DONT_USE = {"knit_dense_mem": ("knit_dlatp_1",), DESIGN: ("knit_webit_1",)}

# ports in the order of the testbench's buses (name, width)
INPUTS = (("en", 1), ("addr", 5), ("le", 1), ("a", 8), ("b", 8),
          ("we", 1), ("waddr", 2), ("wdata", 8), ("raddr", 2))
OUTPUTS = (("dec", 32), ("eq", 1), ("lt", 1), ("gt", 1), ("za", 1), ("zb", 1), ("rdata", 8), ("hit", 1))
WORDS = 4                  # the latch memory's words (knit_dense_mem)
SIM_SEED = 20250611
SIM_RANDOM = 4096          # fixed-seed random steps of the mixed walk (one input class a step)
SIM_PAIRS = 1024           # fixed-seed random operand pairs through the latch pipeline (3 steps each)
SIM_STEP_NS = 10           # well past the longest specify path of the netlist
SIM_CORNERS = (0, 1, 127, 128, 254, 255)   # operand values whose every pair is driven
# words written to every word of the memory: all 0, all 1, both checkerboards, a walking one
SIM_PATTERNS = (0x00, 0xFF, 0x55, 0xAA, *(1 << k for k in range(8)))


@dataclass
class DenseResult:
    utilization: float                    # asked: synthesized cells + taps + row ends over the core
    work: Path
    floorplan_asked: float = 0.0          # given to initialize_floorplan (synthesized cells only)
    synth_cells: dict[str, int] = field(default_factory=dict)
    cells: dict[str, int] = field(default_factory=dict)      # routed DEF, every master
    core_um2: float = 0.0
    instances: int = 0                                         # routed DEF, fillers included
    floorplan_utilisation: float = 0.0    # initialize_floorplan's effective value (IFP-0104)
    placement_utilisation: float = 0.0    # global placement's, taps and row ends included (GPL-0019)
    final_utilisation: float = 0.0        # routed logic (with repair_design's cells) and taps over the core
    repair: list[str] = field(default_factory=list)           # repair_design's RSZ lines
    drt_violations: int = -1
    drt_sites: dict[str, int] = field(default_factory=dict)   # "type layer master/pin" -> count
    wirelength_um: float = 0.0
    signoff: signoff.SignoffResult | None = None               # merged GDS: DRC in both engines, LVS
    sim_vectors: int = 0
    sim_mismatches: int = -1
    sim_examples: list[str] = field(default_factory=list)
    seconds: dict[str, float] = field(default_factory=dict)

    @property
    def route_dir(self) -> Path:
        return self.work / "route"

    def logic_cells(self) -> dict[str, int]:
        return {m: n for m, n in self.cells.items() if not m.startswith(PHYSICAL)}

    def failures(self) -> list[str]:
        """What makes the block fail (empty when it passes every check)."""
        bad = []
        if self.drt_violations:
            bad.append(f"{self.drt_violations} detailed-route violations")
        so = self.signoff
        if so is None:
            bad.append("not signed off")
        else:
            if so.magic_drc or so.klayout_drc:
                bad.append(f"Magic DRC {so.magic_drc}, KLayout DRC {so.klayout_drc}")
            if not so.lvs_match:
                bad.append(f"LVS: {so.lvs_detail}")
        if self.sim_mismatches or not self.sim_vectors:
            bad.append(f"simulation: {self.sim_mismatches} mismatches in {self.sim_vectors} vectors")
        return bad


def functional_cells(liberty: Path = flow.LIBERTY) -> set[str]:
    """Library cells with a Liberty function on an output (tie cells: a constant)."""
    from ..liberty import reader
    cells = reader.cells(liberty.read_text())
    return {c for c, d in cells.items()
            if any(p["direction"] == "output" and p["function"] for p in d["pins"].values())}


# ---------------------------------------------------------------- floorplan, DEF, LEF

def logic_utilisation_for(cell_um2: float, total: float, areas: dict[str, float]) -> float:
    """initialize_floorplan's utilisation (synthesized cells only) for a square core of side s
    in which cells, taps and row ends fill ``total``: each row of height h holds the two row
    ends and s / (2 TAP_PITCH) inner taps, so total s^2 = A + s (w_ends + w_tap s / (2 p))."""
    h, p = T.HEIGHT / 1000, T.TAP_PITCH / 1000
    w_ends = sum(areas[c] for c in ROW_ENDS) / h
    w_tap = areas[TAP] / h
    a = total - w_tap / (2 * p)
    side = (w_ends + (w_ends ** 2 + 4 * a * cell_um2) ** 0.5) / (2 * a)
    return cell_um2 / side ** 2


def run_config(work: Path, floorplan: float, total: float) -> Path:
    """A config that sets initialize_floorplan's utilisation (percent), then sources the
    design's own.  ``total`` (cells, taps and row ends over the core) is what global placement
    fills; config.tcl has it spread the cells uniformly (``place_density``)."""
    cfg = work / "config.tcl"
    cfg.write_text(f"set ::knit(utilization) {100 * floorplan:.2f}\n"
                   f"source {{{(flow.design_dir(DESIGN) / 'config.tcl').resolve()}}}\n")
    return cfg


def placements(def_text: str) -> dict[str, tuple[str, float, float, str]]:
    """Instance -> (master, x, y, orientation) of a DEF's COMPONENTS (um)."""
    unit = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text).group(1))
    comps = def_text.split("\nCOMPONENTS", 1)[1].split("END COMPONENTS", 1)[0]
    out = {}
    for name, master, rest in re.findall(r"^\s*- (\S+) (\S+)(.*?);", comps, re.M | re.S):
        m = re.search(r"(?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)", rest)
        if m:
            out[name] = (master, int(m.group(1)) / unit, int(m.group(2)) / unit, m.group(3))
    return out


def net_pins(def_text: str) -> dict[str, set[tuple[str, str]]]:
    """Net -> {(instance, pin)} of a DEF's NETS and SPECIALNETS."""
    out: dict[str, set[tuple[str, str]]] = {}
    for sect in ("\nSPECIALNETS", "\nNETS"):
        if sect not in def_text:
            continue
        body = def_text.split(sect, 1)[1].split("\nEND ", 1)[0]
        for net, rest in re.findall(r"^\s*- (\S+)(.*?);", body, re.M | re.S):
            conns = {(i, p) for i, p in re.findall(r"\( (\S+) (\S+) \)", rest) if i != "PIN"}
            out.setdefault(net.replace("\\", ""), set()).update(conns)
    return out


def lef_pins(lef_text: str) -> dict[str, dict]:
    """Macro -> {"size": (w, h), "shapes": [(pin or "OBS", layer, x0, y0, x1, y1)]}."""
    out: dict[str, dict] = {}
    macro = pin = layer = None
    for ln in lef_text.splitlines():
        t = ln.split()
        if t[:1] == ["MACRO"]:
            macro, pin = t[1], None
            out[macro] = {"size": (0.0, 0.0), "shapes": []}
        elif macro and t[:1] == ["SIZE"]:
            out[macro]["size"] = (float(t[1]), float(t[3]))
        elif macro and t[:1] == ["PIN"]:
            pin = t[1]
        elif macro and t[:1] == ["OBS"]:
            pin = "OBS"
        elif macro and t[:1] == ["LAYER"]:
            layer = t[1]
        elif macro and pin and t[:1] == ["RECT"]:
            out[macro]["shapes"].append((pin, layer, *map(float, t[1:5])))
    return out


def _placed(box: tuple[float, float, float, float], w: float, h: float, x: float, y: float,
            orient: str) -> tuple[float, float, float, float]:
    """A master-frame box in the block, for DEF's orientations of row cells."""
    x0, y0, x1, y1 = box
    if orient in ("FN", "S"):
        x0, x1 = w - x1, w - x0
    if orient in ("FS", "S"):
        y0, y1 = h - y1, h - y0
    return x + x0, y + y0, x + x1, y + y1


def _near(a, b, d: float) -> bool:
    return a[0] - d < b[2] and b[0] - d < a[2] and a[1] - d < b[3] and b[1] - d < a[3]


# ---------------------------------------------------------------- drt.rpt

def violations(rpt_text: str) -> list[dict]:
    """The detailed router's report: one dict per violation (type, layer, nets, box)."""
    out = []
    for typ, srcs, box, layer in re.findall(
            r"violation type: (.*?)\n\s*srcs: (.*?)\n\s*bbox = (.*?) on Layer (\S+)", rpt_text):
        xy = [float(v) for v in re.findall(r"-?\d+\.?\d*", box)]
        out.append({"type": typ.strip(), "layer": layer, "box": tuple(xy[:4]),
                    "nets": [s.split(":", 1)[1] for s in srcs.split() if s.startswith("net:")]})
    return out


# a violation on a cut or on met2 sits at a via stack: the pins below it are its site
BELOW = {"via": "met1", "met2": "met1"}


def _sites(v: dict, shapes: list, nets: dict, reach: float) -> list[str]:
    """Master/pin names at a violation: first its own nets' pins, then any pin or obstruction."""
    for layer, tag in ((v["layer"], ""), (BELOW.get(v["layer"]), f" ({v['layer']} over met1)")):
        near = [s for s in shapes if s[3] == layer and _near(s[4], v["box"], reach)]
        own = {ip for n in v["nets"] for ip in nets.get(n, ())}
        hit = sorted({f"{m}/{p}" for i, m, p, _, _ in near if (i, p) in own}) or \
            sorted({f"{m}/{p}" for _, m, p, _, _ in near if layer == v["layer"]})
        if hit:
            return [h + tag for h in hit]
    return ["wire"]


def violation_sites(rpt: Path, def_file: Path, lefs: list[Path], reach: float = 0.14) -> Counter:
    """(type, layer, site) per violation; the site is every master/pin of the violation's nets
    whose shape on its layer (for met2 and via1: on met1 below) lies within ``reach`` um of the
    box (a spacing rule's distance), else any pin or obstruction there, else "wire" (route
    against route); "+rail" marks a violation with a power rail."""
    text = def_file.read_text()
    place, nets = placements(text), net_pins(text)
    macros: dict[str, dict] = {}
    for lef in lefs:
        macros.update(lef_pins(lef.read_text()))
    shapes = []         # (instance, master, pin, layer, box in the block)
    for inst, (master, x, y, orient) in place.items():
        mc = macros.get(master)
        for pin, layer, *box in (mc["shapes"] if mc else []):
            shapes.append((inst, master, pin, layer, _placed(tuple(box), *mc["size"], x, y, orient)))
    out: Counter = Counter()
    for v in violations(rpt.read_text()):
        power = "+rail" if {"VPWR", "VGND"} & set(v["nets"]) else ""
        out[(v["type"], v["layer"], " ".join(_sites(v, shapes, nets, reach)) + power)] += 1
    return out


# ---------------------------------------------------------------- simulation

def _bus(ports, prefix: str = "") -> list[tuple[str, int, int]]:
    """(name, msb, lsb) of each port in one concatenated bus, first port highest."""
    out, hi = [], sum(w for _, w in ports) - 1
    for name, w in ports:
        out.append((name, hi, hi - w + 1))
        hi -= w
    return out


def testbench(seed: int = SIM_SEED, n_random: int = SIM_RANDOM, n_pairs: int = SIM_PAIRS,
              step: int = SIM_STEP_NS) -> str:
    """The routed netlist (module knit_dense) beside the RTL (knit_dense_rtl) on the same inputs;
    prints every mismatch (up to 10) and the counts.

    The block holds latches, so the testbench drives it in steps of one input class: in a step
    either data inputs change (en, addr, a, b, wdata, raddr) or one latch enable does (le, we,
    or waddr, which selects the word that we opens and so changes only while we is low); never
    both, so that the netlist and the RTL see no race.  After each step both outputs are
    compared with !==, and an x or z in either counts as a mismatch (a floating read bus, a
    latch never written).  An initialisation writes every word and passes the operands, uncompared.
    Then: the decoder walk, every pair of the operand corners through the latch pipeline, a
    write/read sequence of every pattern to every word (a write while we is high follows wdata,
    reads of all words, with le high the result latches hold), random operand pairs, and a
    fixed-seed random walk that toggles le and we between data steps."""
    width = sum(w for _, w in OUTPUTS)
    conns = ", ".join(f".{n}({n})" for n, _ in INPUTS)

    def inst(module: str, name: str, bus: str) -> str:
        outs = ", ".join(f".{n}({bus}[{hi}:{lo}])" for n, hi, lo in _bus(OUTPUTS))
        return f"  {module} {name} ({conns}, {outs});"

    corners = " ".join(f"{v}" for v in SIM_CORNERS)
    shown = " ".join(f"{n}=%{'b' if w == 1 else 'h'}" for n, w in INPUTS)
    data = "{en, addr} = $random(seed); wdata = $random(seed); raddr = $random(seed);"
    return "\n".join([
        "`timescale 1ns / 1ps", "module tb;",
        *(f"  reg [{w - 1}:0] {n};" for n, w in INPUTS),
        f"  wire [{width - 1}:0] got, want;",
        inst(DESIGN, "dut", "got"), inst(f"{DESIGN}_rtl", "ref", "want"),
        "  integer seed, i, j, k, w, r, vectors, mismatches, checking;",
        "  reg [7:0] p;",
        f"  integer corner [0:{len(SIM_CORNERS) - 1}];",
        f"  reg [7:0] pattern [0:{len(SIM_PATTERNS) - 1}];",
        "  task check;", "    begin", f"      #{step};",
        "      if (checking) begin",
        "        vectors = vectors + 1;",
        # !== so that an x or z from the netlist counts; ^ of a vector with an x or z bit is x
        "        if (got !== want || ^got === 1'bx || ^want === 1'bx) begin",
        "          mismatches = mismatches + 1;",
        f'          if (mismatches <= 10) $display("MISMATCH at %0d {shown} got=%h want=%h",',
        f"            vectors, {', '.join(n for n, _ in INPUTS)}, got, want);",
        "        end", "      end", "    end", "  endtask",
        "  // one operand pair through the latch pipeline: taken while le is high, shown while low",
        "  task operands(input [7:0] va, input [7:0] vb);",
        "    begin le = 1; check; a = va; b = vb; check; le = 0; check; end", "  endtask",
        "  // one write: the word is chosen while we is low, follows wdata while we is high, holds after",
        "  task write(input [1:0] word, input [7:0] v);",
        "    begin waddr = word; wdata = v; check; we = 1; check; wdata = ~v; check; wdata = v; check;",
        "      we = 0; check; wdata = $random(seed); check; end", "  endtask",
        "  initial begin",
        f"    seed = {seed}; vectors = 0; mismatches = 0; checking = 0;",
        *(f"    corner[{k}] = {v};" for k, v in enumerate(SIM_CORNERS)),
        *(f"    pattern[{k}] = 8'h{v:02x};" for k, v in enumerate(SIM_PATTERNS)),
        "    // initialisation (uncompared): every word written, the operands taken",
        "    en = 0; addr = 0; le = 1; a = 0; b = 0; we = 0; waddr = 0; wdata = 0; raddr = 0; check;",
        f"    for (w = 0; w < {WORDS}; w = w + 1) write(w, 8'h11 * w);",
        "    le = 0; check;",
        "    checking = 1;",
        "    // every decoder address, enable off and on; the operand latches closed, reads change",
        "    for (i = 0; i < 64; i = i + 1) begin",
        "      {en, addr} = i; a = $random(seed); b = $random(seed); raddr = i; check;", "    end",
        f"    // operand pairs at the ends of the range ({corners}) through the latches",
        f"    for (i = 0; i < {len(SIM_CORNERS) ** 2}; i = i + 1)",
        f"      operands(corner[i / {len(SIM_CORNERS)}], corner[i % {len(SIM_CORNERS)}]);",
        "    // every pattern to every word, then reads of every word with le low (the result",
        "    // latches follow; the operands equal the pattern, so hit shows the written word)",
        "    // and with le high (they hold)",
        f"    for (w = 0; w < {WORDS}; w = w + 1)",
        f"      for (k = 0; k < {len(SIM_PATTERNS)}; k = k + 1) begin",
        "        p = pattern[k]; write(w, p); operands(p, ~p);",
        f"        for (r = 0; r < {WORDS}; r = r + 1) begin raddr = r; check; end",
        "        le = 1; check;",
        f"        for (r = {WORDS - 1}; r >= 0; r = r - 1) begin raddr = r; check; end",
        "        le = 0; check;",
        "      end",
        "    // fixed-seed random operand pairs, every eighth equal, other inputs random",
        f"    for (i = 0; i < {n_pairs}; i = i + 1) begin",
        "      le = 1; check;",
        f"      {data} a = $random(seed); b = (i % 8 == 0) ? a : $random(seed); check;",
        "      le = 0; check;", "    end",
        "    // fixed-seed random walk: a latch enable or the write address (only while we is low)",
        "    // changes, or the data inputs do (every eighth time with equal operands)",
        f"    for (i = 0; i < {n_random}; i = i + 1) begin",
        "      r = $random(seed) & 7;",
        "      if (r == 0) le = ~le;",
        "      else if (r == 1) we = ~we;",
        "      else if (r == 2 && !we) waddr = $random(seed);",
        f"      else begin {data} a = $random(seed); b = (r == 3) ? a : $random(seed); end",
        "      check;",
        "    end",
        '    $display("KNIT_SIM vectors %0d mismatches %0d", vectors, mismatches);',
        "    $finish;", "  end", "endmodule", ""])


def rtl_renamed(rtl: Path, out: Path) -> Path:
    """The RTL with its module named <design>_rtl, to sit beside the netlist of <design>."""
    text, n = re.subn(rf"\bmodule\s+{DESIGN}\b", f"module {DESIGN}_rtl", rtl.read_text())
    if n != 1:
        raise ValueError(f"{rtl}: expected one module {DESIGN}")
    out.write_text(text)
    return out


def simulate(logic_v: Path, work: Path) -> tuple[int, int, list[str]]:
    """Icarus on the netlist with our models (tt specify delays) against the RTL:
    (vectors compared, mismatches, the first mismatch lines)."""
    work.mkdir(parents=True, exist_ok=True)
    tb = work / "tb.v"
    tb.write_text(testbench())
    ref = rtl_renamed(flow.design_dir(DESIGN) / f"{DESIGN}.v", work / f"{DESIGN}_rtl.v")
    models, defines, specify = _sim_sources("knit", work)
    # the models set `default_nettype none`, so they come last
    printed = iverilog.simulate([tb, logic_v, ref, *models], work, defines, specify=specify)
    (work / "sim.log").write_text(printed)
    m = re.search(r"KNIT_SIM vectors (\d+) mismatches (\d+)", printed)
    if not m:
        raise RuntimeError(f"the testbench printed no counts; see {work / 'sim.log'}")
    return int(m.group(1)), int(m.group(2)), re.findall(r"^MISMATCH .*$", printed, re.M)


# ---------------------------------------------------------------- the block

def _log_value(text: str, pattern: str) -> float:
    m = re.search(pattern, text)
    return float(m.group(1)) if m else float("nan")


def _route(res: DenseResult, netlist: Path, lib: flow.FlowLibrary) -> flow.FlowResult:
    areas = _cell_areas(list(lib.lefs))
    cell_um2 = sum(areas[m] * n for m, n in res.synth_cells.items())
    res.floorplan_asked = round(logic_utilisation_for(cell_um2, res.utilization, areas), 4)
    fr = flow.run(DESIGN, res.work / "route", lib, verilog=netlist, timeout=ROUTE_TIMEOUT,
                  config=run_config(res.work, res.floorplan_asked, res.utilization))
    text = fr.log.read_text()
    def_text = fr.def_file.read_text()
    res.cells = dict(sorted(Counter(m for m, *_ in placements(def_text).values()).items()))
    res.instances, res.core_um2 = fr.instances, fr.core_um2
    res.drt_violations, res.wirelength_um = fr.drt_violations, fr.wirelength_um
    res.floorplan_utilisation = _log_value(text, r"IFP-0104\] Effective utilization:\s+([\d.]+)")
    res.placement_utilisation = _log_value(text, r"GPL-0019\] Utilization:\s+([\d.]+)") / 100
    used = sum(areas[m] * n for m, n in res.cells.items() if not m.startswith(("knit_fill_", "knit_decap_")))
    res.final_utilisation = used / fr.core_um2
    res.repair = re.findall(r"^\[INFO RSZ-\d+\] .*$", text, re.M)
    res.drt_sites = {" ".join(k): n for k, n in
                     violation_sites(fr.work / "drt.rpt", fr.def_file, list(lib.lefs)).most_common()}
    return fr


def route(utilization: float, work: Path, log: Callable[[str], None] = print
          ) -> tuple[DenseResult, flow.FlowResult]:
    """Synthesize knit_dense and place and route it at ``utilization`` (0..1) in ``work``."""
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    res = DenseResult(utilization, work)
    sy = synth.run([flow.design_dir(DESIGN) / f"{DESIGN}.v"], DESIGN, work / "synth",
                   latch_dont_use=LATCH_DONT_USE)
    res.synth_cells, res.seconds["synth"] = sy.cells, sy.seconds
    log(f"[{DESIGN} {utilization:.0%}] synthesized: {sy.instances} cells {sy.cells} ({sy.seconds:.1f} s)")

    fr = _route(res, sy.netlist, flow.knit_library())
    res.seconds["route"] = fr.seconds
    log(f"[{DESIGN} {utilization:.0%}] routed in {fr.seconds:.0f} s: DRT violations {fr.drt_violations}, "
        f"core {fr.core_um2:.1f} um^2, wire {fr.wirelength_um:.0f} um")
    return res, fr


@functools.cache
def routed(utilization: float) -> tuple[DenseResult, flow.FlowResult]:
    """knit_dense routed at ``utilization`` in build/blocks/knit_dense/u<NN>, once a process:
    tests/test_dense.py signs off this routing and docs/unmet.md counts its cells from it."""
    return route(utilization, paths.BUILD / "blocks" / DESIGN / f"u{round(100 * utilization)}", log=lambda m: None)


def build(utilization: float, work: Path, klayout: bool = True,
          log: Callable[[str], None] = print) -> DenseResult:
    """Synthesize, route at ``utilization`` (0..1), sign off and simulate knit_dense in ``work``."""
    return sign_off(*route(utilization, work, log), klayout=klayout, log=log)


def sign_off(res: DenseResult, fr: flow.FlowResult, klayout: bool = True,
             log: Callable[[str], None] = print) -> DenseResult:
    """Sign off (Magic and KLayout DRC, LVS) and simulate a routed knit_dense in its folder."""
    utilization, work = res.utilization, res.work
    so = signoff.run(DESIGN, fr.def_file, fr.verilog, work / "signoff", klayout=klayout)
    res.signoff = so
    res.seconds.update({f"signoff_{k}": v for k, v in so.seconds.items()})
    log(f"[{DESIGN} {utilization:.0%}] sign-off: Magic DRC {so.magic_drc}, KLayout DRC {so.klayout_drc}, "
        f"LVS {so.lvs_detail}")

    t = time.perf_counter()
    res.sim_vectors, res.sim_mismatches, res.sim_examples = \
        simulate(fr.work / f"{DESIGN}_logic.v", work / "sim")
    res.seconds["sim"] = round(time.perf_counter() - t, 2)
    log(f"[{DESIGN} {utilization:.0%}] simulation: {res.sim_mismatches} mismatches in {res.sim_vectors} vectors")
    return res


def _signoff_lines(so: signoff.SignoffResult | None) -> list[str]:
    if so is None:
        return ["  not signed off"]
    return [f"  Magic DRC {so.magic_drc}  KLayout DRC {so.klayout_drc}  LVS: {so.lvs_detail}",
            *(f"    magic {n:5d} {why}" for n, why in so.magic_why[:10]),
            *(f"    klayout {n:5d} {r}" for r, n in list(so.klayout_rules.items())[:10])]


def report(res: DenseResult) -> str:
    """The result as text: cells, floorplan, routing, sign-off, simulation, times."""
    logic = res.logic_cells()
    phys = {m: n for m, n in res.cells.items() if m not in logic}
    lines = [
        f"{DESIGN} at utilisation {res.utilization:.0%} ({res.work})",
        f"  synthesized: {sum(res.synth_cells.values())} cells  "
        + " ".join(f"{m}={n}" for m, n in res.synth_cells.items()),
        f"  routed logic: {sum(logic.values())} cells  " + " ".join(f"{m}={n}" for m, n in logic.items()),
        "  physical: " + " ".join(f"{m}={n}" for m, n in phys.items()),
        f"  core {res.core_um2:.1f} um^2, {res.instances} instances; utilisation: asked {res.utilization:.3f} "
        f"(cells + taps + row ends), initialize_floorplan asked {res.floorplan_asked:.3f} and effective "
        f"{res.floorplan_utilisation:.3f} (synthesized cells only), global placement {res.placement_utilisation:.3f},"
        f" final {res.final_utilisation:.3f} (routed logic with repair_design's cells, taps, row ends)",
        *(f"  {r}" for r in res.repair),
        f"  DRT violations {res.drt_violations}, routed wire {res.wirelength_um:.0f} um",
        *(f"    {n:5d} {k}" for k, n in list(res.drt_sites.items())[:25]),
        *_signoff_lines(res.signoff),
        f"  simulation: {res.sim_mismatches} mismatches in {res.sim_vectors} vectors",
        *(f"    {m}" for m in res.sim_examples[:3]),
        "  seconds: " + " ".join(f"{k}={v:.1f}" for k, v in res.seconds.items())
        + f" total={sum(res.seconds.values()):.1f}",
    ]
    return "\n".join(lines)
