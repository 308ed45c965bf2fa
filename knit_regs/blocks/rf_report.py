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
from . import pins, regfile
from .rf import BITS, DESIGN, WORDS, RfResult

REPORT = paths.REPORTS / "rf8x8.md"
PNG = paths.REPORTS / "rf8x8.png"
GOAL_AREA = 0.5          # ours / hd, um^2 per bit
GOAL_READ = 1.2          # ours / hd, worst read path


def _cells(cs: regfile.CellSet) -> str:
    n = Counter(c for c, _, _ in regfile.regfile(cs).insts)
    return ", ".join(f"{c} x{k}" for c, k in sorted(n.items(), key=lambda x: -x[1]))


def comparison_rows(knit: RfResult, hd: RfResult) -> list[tuple[str, str, str, str]]:
    """(figure, ours, hd, ours/hd)."""
    def ratio(a: float, b: float) -> str:
        return f"{a / b:.2f}"
    rows = [
        ("core area (um^2)", f"{knit.route.core_um2:.1f}", f"{hd.route.core_um2:.1f}",
         ratio(knit.route.core_um2, hd.route.core_um2)),
        ("core um^2 per bit", f"{knit.um2_per_bit:.2f}", f"{hd.um2_per_bit:.2f}", ratio(knit.um2_per_bit, hd.um2_per_bit)),
        ("cell area (um^2, logic cells)", f"{knit.cell_um2:.1f}", f"{hd.cell_um2:.1f}", ratio(knit.cell_um2, hd.cell_um2)),
        ("utilisation (logic cells / core)", f"{100 * knit.utilisation:.1f} %", f"{100 * hd.utilisation:.1f} %", ""),
        ("logic cells", str(knit.instances_logic), str(hd.instances_logic), ""),
        ("instances with taps and fillers", str(knit.route.instances), str(hd.route.instances), ""),
        ("detailed-route violations", str(knit.route.drt_violations), str(hd.route.drt_violations), ""),
        ("pin access: fewest access points of a signal pin", str(knit.min_signal_access), str(hd.min_signal_access), ""),
        ("pin access: signal pins with < 2 access points",
         str(sum(n < pins.MIN_SIGNAL_APS for n in knit.pin_access.values())),
         str(sum(n < pins.MIN_SIGNAL_APS for n in hd.pin_access.values())), ""),
    ]
    for c in (TYPICAL.name, SLOW.name):
        k, h = knit.timing[c], hd.timing[c]
        rows.append((f"worst read path RA -> RD at {c} (ns)", f"{k.read_ns:.3f}", f"{h.read_ns:.3f}",
                     ratio(k.read_ns, h.read_ns)))
    for c in (TYPICAL.name, SLOW.name):
        k, h = knit.timing[c], hd.timing[c]
        rows.append((f"write path (WA/WD/WE to a latch) at {c} (ns)", f"{k.write_ns:.3f}", f"{h.write_ns:.3f}",
                     ratio(k.write_ns, h.write_ns)))
    rows.append(("routed wirelength (um)", f"{knit.route.wirelength_um:.0f}", f"{hd.route.wirelength_um:.0f}",
                 ratio(knit.route.wirelength_um, hd.route.wirelength_um)))
    rows.append(("gate-level simulation mismatches", str(len(knit.sim_errors)), str(len(hd.sim_errors)), ""))
    return rows


def read_ratio(figure: str, report: Path | None = None) -> float:
    """The ours/hd column of a row of the comparison table of the committed report."""
    for ln in (report or REPORT).read_text().splitlines():
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        if ln.startswith("|") and len(c) == 4 and c[0] == figure:
            return float(c[3])
    raise KeyError(f"{(report or REPORT).name}: no row '{figure}' in the comparison table")


def write(knit: RfResult, hd: RfResult, report: Path = REPORT, png: Path = PNG) -> Path:
    so = knit.signoff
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
        "Ours: NAND2 predecode of the two low address bits, NOR2 word selects (active high),",
        "wordline drivers; the write-enable latch bit `knit_webit_1` stores !WD (WD is inverted",
        "once per bit) and two one-port tri-state read ports `knit_rdt1_1` per bit invert it back",
        "onto RD0/RD1.",
        "",
        "## Comparison",
        "",
        "| figure | ours | hd | ours/hd |",
        "|---|---:|---:|---:|",
    ]
    lines += [f"| {a} | {b} | {c} | {d} |" for a, b, c, d in comparison_rows(knit, hd)]
    area = knit.um2_per_bit / hd.um2_per_bit
    read = max(knit.timing[c].read_ns / hd.timing[c].read_ns for c in (TYPICAL.name, SLOW.name))
    lines += [
        "",
        f"Goals (issue 11): core um^2 per bit <= {GOAL_AREA}x hd's: {area:.2f}x "
        f"({'met' if area <= GOAL_AREA else 'not met, docs/unmet.md'}); worst read path <= {GOAL_READ}x hd's: "
        f"{read:.2f}x at the worse corner ({'met' if read <= GOAL_READ else 'not met, docs/unmet.md'}).",
        "",
        "Timing: OpenSTA on the routed logic netlist with the SPEF of OpenROAD's RC extraction",
        "(`extract_parasitics`, the sky130hd platform's rules), inputs 0.1 ns slew, outputs 5 fF;",
        "read = the worst path from RA0/RA1 to RD0/RD1, write = the worst path from WA/WD/WE to a",
        "storage cell's data or gate pin.",
        "",
    ]
    for c in (TYPICAL.name, SLOW.name):
        k, h = knit.timing[c], hd.timing[c]
        lines.append(f"- {c}: ours read `{k.read_path}`, write `{k.write_path}`; hd read `{h.read_path}`, "
                     f"write `{h.write_path}`")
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
              f"a signal pin with fewer than {pins.MIN_SIGNAL_APS} fails.", "",
              "| library | cell | pin | access points |", "|---|---|---|---:|"]
    for name, r in (("ours", knit), ("hd", hd)):
        lines += [f"| {name} | {m} | {p} | {n} |" for (m, p), n in r.pin_access.items()]
    if png.is_file():
        lines += ["", "## Routed block", "", f"![{DESIGN} routed, our cells]({png.name})",
                  "", "Rendered by KLayout from the merged GDS with the kit's layer colours."]
    report.write_text("\n".join(lines) + "\n")
    return report
