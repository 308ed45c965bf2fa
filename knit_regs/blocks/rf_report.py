"""docs/reports/rf8x8.md: the register file from our cells against the same
function from sky130_fd_sc_hd, the pin-access table, and a KLayout picture of
our routed block (written by `knit-regs block rf8x8_1w2r --report`).

The comparison table's rows are read back by knit_regs/unmet.py (the goals of
issue 11: <= 0.5x hd's um^2 per bit, <= 1.2x its read delay)."""
from __future__ import annotations

from collections import Counter
from pathlib import Path

from .. import paths
from ..tech.corners import SLOW, TYPICAL
from ..views.render import render_png
from . import flow, pins, regfile, sta
from .rf import BITS, DESIGN, WORDS, PinAccessError, RfResult

NOT_ROUTED = "not routed"

REPORT = paths.REPORTS / "rf8x8.md"
PNG = paths.REPORTS / "rf8x8.png"
GOAL_AREA = 0.5          # ours / hd, um^2 per bit
GOAL_READ = 1.2          # ours / hd, worst read path


def _cells(cs: regfile.CellSet) -> str:
    n = Counter(c for c, _, _ in regfile.regfile(cs).insts)
    return ", ".join(f"{c} x{k}" for c, k in sorted(n.items(), key=lambda x: -x[1]))


def comparison_rows(knit: RfResult | PinAccessError, hd: RfResult) -> list[tuple[str, str, str, str]]:
    """(figure, ours, hd, ours/hd).  Ours may have stopped at pin access (PinAccessError): then
    its floorplan figures (core and cell area) are given and the routed ones are "not routed"."""
    routed = isinstance(knit, RfResult)
    core = knit.route.core_um2 if routed else knit.core_um2
    nr = (NOT_ROUTED, "")

    def ratio(a: float, b: float) -> str:
        return f"{a / b:.2f}"

    def row(fig: str, ours, theirs: str, r: str = "") -> tuple[str, str, str, str]:
        return (fig, ours, theirs, r) if routed else (fig, NOT_ROUTED, theirs, "")
    rows = [
        ("core area (um^2)" + ("" if routed else ", ours: floorplan"), f"{core:.1f}", f"{hd.route.core_um2:.1f}",
         ratio(core, hd.route.core_um2)),
        ("core um^2 per bit", f"{core / (WORDS * BITS):.2f}", f"{hd.um2_per_bit:.2f}",
         ratio(core / (WORDS * BITS), hd.um2_per_bit)),
        ("cell area (um^2, logic cells)", f"{knit.cell_um2:.1f}", f"{hd.cell_um2:.1f}", ratio(knit.cell_um2, hd.cell_um2)),
        ("utilisation (logic cells / core)", f"{100 * knit.cell_um2 / core:.1f} %", f"{100 * hd.utilisation:.1f} %", ""),
        ("logic cells", str(len(regfile.regfile(regfile.KNIT).insts)), str(hd.instances_logic), ""),
    ]
    if routed:
        rows.append(("instances with taps and fillers", str(knit.route.instances), str(hd.route.instances), ""))
    rows.append(("detailed-route violations",
                 str(knit.route.drt_violations) if routed else "stopped: DRT-0073", str(hd.route.drt_violations), ""))
    rows.append(("pin access: fewest access points of a signal pin",
                 str(knit.min_signal_access) if routed else "0", str(hd.min_signal_access), ""))
    rows.append(("pin access: signal pins with < 2 access points",
                 str(sum(n < pins.MIN_SIGNAL_APS for n in knit.pin_access.values())) if routed else
                 ", ".join(f"{m}/{p}" for m, p in knit.pins),
                 str(sum(n < pins.MIN_SIGNAL_APS for n in hd.pin_access.values())), ""))
    for c in (TYPICAL.name, SLOW.name):
        h = hd.timing[c]
        k = knit.timing[c].read_ns if routed else 0.0
        rows.append(row(f"worst read path RA -> RD at {c} (ns)", f"{k:.3f}", f"{h.read_ns:.3f}",
                        ratio(k, h.read_ns) if routed else ""))
    for c in (TYPICAL.name, SLOW.name):
        h = hd.timing[c]
        k = knit.timing[c].write_ns if routed else 0.0
        rows.append(row(f"write path (WA/WD/WE to a latch) at {c} (ns)", f"{k:.3f}", f"{h.write_ns:.3f}",
                        ratio(k, h.write_ns) if routed else ""))
    wl = knit.route.wirelength_um if routed else 0.0
    rows.append(row("routed wirelength (um)", f"{wl:.0f}", f"{hd.route.wirelength_um:.0f}",
                    ratio(wl, hd.route.wirelength_um) if routed else ""))
    rows.append(row("gate-level simulation mismatches (routed netlist)",
                    str(len(knit.sim_errors)) if routed else "", str(len(hd.sim_errors))))
    return rows


def prelayout_timing(work: Path) -> dict[tuple[str, str], "sta.Timing"]:
    """(library, corner) -> OpenSTA on the generated netlist without parasitics (before routing):
    the same cells' delays for both libraries, whether or not a block routes."""
    from .rf import _flow_library
    out = {}
    for name, cs in (("knit", regfile.KNIT), ("hd", regfile.HD)):
        src = work / f"{name}_{DESIGN}.v"
        src.parent.mkdir(parents=True, exist_ok=True)
        src.write_text(regfile.regfile(cs, WORDS, BITS, DESIGN).verilog())
        for c in (TYPICAL.name, SLOW.name):
            out[(name, c)] = sta.timing(c, _flow_library(name, c).liberty, src, DESIGN,
                                        flow.design_dir(DESIGN) / f"{DESIGN}.sdc", None, work / name)
    return out


def write(knit: RfResult | PinAccessError, hd: RfResult, report: Path = REPORT, png: Path = PNG,
          prelayout: dict | None = None) -> Path:
    routed = isinstance(knit, RfResult)
    so = knit.signoff if routed else None
    if so is not None and so.gds.is_file():
        render_png(so.gds, DESIGN, png, width_px=640)
    lines = [
        f"# {DESIGN}: the register file from our cells against sky130_fd_sc_hd",
        "",
        f"{WORDS} words x {BITS} bits, one write port (WA, WD, WE as write strobe), two asynchronous",
        "read ports (RA0 -> RD0, RA1 -> RD1). The netlist is written by `knit_regs/blocks/regfile.py`;",
        "both blocks go through the same OpenROAD script (`knit_regs/blocks/flow.tcl`: utilisation",
        "floorplan, taps, global and detailed placement, fillers, global and detailed route, RC",
        "extraction); the floorplans are `blocks/rf8x8_1w2r/config_knit.tcl` and `config_hd.tcl`.",
        "Written by `knit-regs block rf8x8_1w2r --report`.",
        "",
        "## Cells",
        "",
        f"- ours (decoder `{regfile.KNIT.decoder}`): {_cells(regfile.KNIT)}",
        f"- hd (decoder `{regfile.HD.decoder}`): {_cells(regfile.HD)}",
        "",
        "Ours: NAND2 predecode of the two low address bits (and of the high bit with WE for the",
        "write), NOR2 word selects (active high), wordline drivers (X4 read, X2 write); the",
        "write-enable latch bit `knit_webit_1` stores !WD (WD is inverted once per bit) and two",
        "one-port tri-state read ports `knit_rdt1_1` per bit (RBL = !A while RWL is high) invert it",
        "back onto RD0/RD1. hd: per-word NAND3 decode, NOR2 write gate, buf_4 wordline drivers,",
        "dlxtp_1 storage, two ebufn_2 per bit.",
        "",
    ]
    if not routed:
        lines += [
            "## Our block does not route yet",
            "",
            f"OpenROAD's detailed router stops in pin access: no access point for "
            f"{', '.join(f'`{m}/{p}`' for m, p in knit.pins)} (DRT-0073, {len(knit.messages)} messages, the first:",
            f"`{knit.messages[0]}`). The pin is an li1 pad without a met1 via1 pad (docs/reports/gen2.md,",
            "unmet row `pin-pads`) under the cell's own met1 of another net, so no mcon with its met1",
            "landing fits on it.",
            "The floorplan (core area at the configured utilisation) is measured; every routed figure",
            "waits for that pin (docs/unmet.md, `brief-m2-rf-block`). Before routing, our netlist reads back",
            "every word with our Verilog models and is timed by OpenSTA with our Liberty",
            "(tests/test_regfile.py).",
            "",
        ]
    lines += ["## Comparison", "", "| figure | ours | hd | ours/hd |", "|---|---:|---:|---:|"]
    lines += [f"| {a} | {b} | {c} | {d} |" for a, b, c, d in comparison_rows(knit, hd)]
    area = (knit.um2_per_bit if routed else knit.um2_per_bit) / hd.um2_per_bit
    lines += ["",
              f"Goals (issue 11): core um^2 per bit <= {GOAL_AREA}x hd's: {area:.2f}x "
              f"({'met' if area <= GOAL_AREA else 'not met, docs/unmet.md'}); the logic cells alone take "
              f"{knit.cell_um2 / (WORDS * BITS):.2f} um^2 per bit ({knit.cell_um2 / (WORDS * BITS) / hd.um2_per_bit:.2f}x "
              "hd's core per bit)."]
    if routed:
        read = max(knit.timing[c].read_ns / hd.timing[c].read_ns for c in (TYPICAL.name, SLOW.name))
        lines.append(f"Worst read path <= {GOAL_READ}x hd's: {read:.2f}x at the worse corner "
                     f"({'met' if read <= GOAL_READ else 'not met, docs/unmet.md'}).")
    else:
        pre = ""
        if prelayout:
            r = max(prelayout[("knit", c)].read_ns / prelayout[("hd", c)].read_ns for c in (TYPICAL.name, SLOW.name))
            pre = f"; before routing {r:.2f}x at the worse corner (table below)"
        lines.append(f"Worst read path <= {GOAL_READ}x hd's: not measured after routing (our block is not "
                     f"routed){pre}.")
    lines += [
        "",
        "Timing: OpenSTA on the routed logic netlist with the SPEF of OpenROAD's RC extraction",
        "(`extract_parasitics`, the sky130hd platform's rules), inputs 0.1 ns slew, outputs 5 fF;",
        "read = the worst path from RA0/RA1 to RD0/RD1, write = the worst path from WA/WD/WE to a",
        "storage cell's data or gate pin.",
        "",
    ]
    if prelayout:
        lines += ["Before routing (the generated netlists, no wire parasitics, same SDC), for both libraries:", "",
                  "| corner | read ours (ns) | read hd (ns) | ours/hd | write ours (ns) | write hd (ns) |",
                  "|---|---:|---:|---:|---:|---:|"]
        for c in (TYPICAL.name, SLOW.name):
            k, h = prelayout[("knit", c)], prelayout[("hd", c)]
            lines.append(f"| {c} | {k.read_ns:.3f} | {h.read_ns:.3f} | {k.read_ns / h.read_ns:.2f} | "
                         f"{k.write_ns:.3f} | {h.write_ns:.3f} |")
        lines.append("")
    for c in (TYPICAL.name, SLOW.name):
        h = hd.timing[c]
        ours = f"ours read `{knit.timing[c].read_path}`, write `{knit.timing[c].write_path}`; " if routed else ""
        lines.append(f"- {c}: {ours}hd read `{h.read_path}`, write `{h.write_path}`")
    if so is not None:
        lines += ["", "## Sign-off of our block", "",
                  f"Merged GDS (routed DEF + our cell layouts): Magic DRC {so.magic_drc}, KLayout DRC "
                  f"{so.klayout_drc}, netgen LVS against the routed Verilog: {so.lvs_detail} (devices "
                  f"{so.devices[0]}/{so.devices[1]}, nets {so.nets[0]}/{so.nets[1]}). Gate-level simulation of "
                  f"the routed netlist (our Verilog models, specify delays from the tt Liberty): every word "
                  f"written, then all {WORDS * WORDS} (RA0, RA1) pairs read at once, RA0 = RA1 included: "
                  f"{len(knit.sim_errors)} mismatches against the Python model."]
    lines += ["", "## Pin access", "",
              "Access points found by OpenROAD's detailed router (pin-access analysis) per master pin;",
              f"a signal pin with fewer than {pins.MIN_SIGNAL_APS} fails."]
    if not routed:
        lines += ["Ours: the router stops at the pins it cannot reach; those are listed with 0 (the other",
                  "pins get their count once it routes)."]
    lines += ["", "| library | cell | pin | access points |", "|---|---|---|---:|"]
    ours = knit.pin_access if routed else {k: 0 for k in knit.pins}
    for name, pa in (("ours", ours), ("hd", hd.pin_access)):
        lines += [f"| {name} | {m} | {p} | {n} |" for (m, p), n in pa.items()]
    if png.is_file() and routed:
        lines += ["", "## Routed block", "", f"![{DESIGN} routed, our cells]({png.name})",
                  "", "Rendered by KLayout from the merged GDS with the kit's layer colours."]
    report.write_text("\n".join(lines) + "\n")
    return report
