"""`knit-regs datasheets`: a one-page datasheet per cell (PDF + PNG of the same page).

Per cell: title (name, drive), function, pins (direction, capacitance from the typical
Liberty), area, the layout rendered by KLayout, and for cells with timing arcs a table and
a plot of cell_rise/cell_fall against load at one input slew (the Liberty index_1 value
closest to 0.1 ns) at tt and ss, the internal switching energy at the same slew, and the
leakage per input state. Cells without arcs (tap, fill, decap, tie) get a sentence on what
they are for instead of the timing part. build/datasheets/index.md lists every cell.

Numbers are printed with 4 significant digits, the precision our Liberty is written with,
so the tables show the Liberty values unchanged.
"""
from __future__ import annotations

import argparse
import tempfile
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .. import paths  # noqa: E402
from ..liberty import reader as libread  # noqa: E402
from ..model import CellRecord  # noqa: E402
from ..tech.corners import CORNERS as _CORNERS  # noqa: E402
from ..tech.pins import POWER_PINS  # noqa: E402
from .render import render_png  # noqa: E402

LIB = paths.LIB
OUT = paths.BUILD / "datasheets"
CORNERS = tuple(c.name for c in _CORNERS)
TARGET_SLEW = 0.1      # ns: the table/plot use the index_1 point closest to this
INDEX_LOAD = 0.005     # pF: index.md quotes the tt delay at this load (linear in load)
A4 = (8.27, 11.69)     # inches, portrait

PURPOSE = {
    "tap": "Well tap: connects the n-well to VPWR and the p-substrate to VGND so that the wells of "
           "the row are biased (latch-up rule). It has no logic function; place one at least every "
           "tap pitch in every row.",
    "fill": "Filler: contains no devices. It fills gaps in a placed row so that the wells, implants and "
            "the VPWR/VGND rails stay continuous.",
    "decap": "Decoupling capacitor: a PMOS gated by VGND and an NMOS gated by VPWR add gate capacitance "
             "between the rails to steady the local supply. Place it in row gaps instead of filler.",
    "tie": "Tie cell: HI drives a constant 1 and LO a constant 0 through a transistor, so that gate "
           "inputs meant to be constant are never wired straight to the rails (gate-oxide/ESD safety).",
}


def _fmt(v: float | None) -> str:
    return "-" if v is None else f"{v:.4g}"


def _corner_keys(libs: dict) -> tuple[str | None, str | None]:
    tt = next((k for k in libs if k.startswith("tt")), None)
    ss = next((k for k in libs if k.startswith("ss")), None)
    return tt, ss


def _short(corner: str) -> str:
    return corner.split("_")[0]


# ---- tables (pure data, tested) ----

@dataclass
class Row:
    arc: str          # "A->Y"
    corner: str       # library corner name
    kind: str         # cell_rise, cell_fall, rise_power, fall_power
    values: list[float]
    text: list[str]   # what the datasheet prints

    @property
    def label(self) -> str:
        return f"{self.arc}  {_short(self.corner)}  {self.kind}"


@dataclass
class ArcTable:
    slew: float               # ns, the index_1 value used
    slew_index: int
    loads: list[float]        # pF, index_2 of the tables
    rows: list[Row]


def _arcs(cell: dict) -> list[tuple[str, str, dict, dict | None]]:
    """The delay arcs (from, to, timing, internal power): timing groups with a cell_rise
    table; a latch's setup/hold and pulse-width checks have none.  A latch's opening-edge
    arc and a tri-state's enable/disable arcs (which share their pins) are named by a word
    after the output pin."""
    out = []
    for pname, pin in cell["pins"].items():
        for t in pin["timing"]:
            if "cell_rise" not in t:
                continue
            ip = next((p for p in pin["internal_power"] if p["related_pin"] == t["related_pin"]), None)
            word = _ARC_WORD.get(t.get("timing_type") or "combinational", t.get("timing_type"))
            out.append((t["related_pin"], f"{pname} {word}" if word else pname, t, ip))
    return out


_ARC_WORD = {"combinational": "", "rising_edge": "edge", "falling_edge": "edge",
             "three_state_enable": "enable", "three_state_disable": "disable"}


def _slew_point(index_1: list[float]) -> int:
    return int(np.argmin([abs(s - TARGET_SLEW) for s in index_1]))


def arc_tables(cells: dict[str, dict], cell: str, kinds=("cell_rise", "cell_fall")) -> ArcTable | None:
    """Rows of `kinds` tables at the slew closest to TARGET_SLEW, per arc, for the tt and ss corners.

    `cells` maps corner -> libread.cells(text). None if the cell has no arcs.
    """
    tt, ss = _corner_keys(cells)
    rows, slew, si, loads = [], None, None, None
    for corner in (tt, ss):
        if corner is None or cell not in cells[corner]:
            continue
        for frm, to, timing, power in _arcs(cells[corner][cell]):
            for kind in kinds:
                src = timing if kind in timing else (power or {})
                tbl = src.get(kind)
                if tbl is None:
                    continue
                i = _slew_point(tbl.index_1)
                if slew is None:
                    slew, si, loads = tbl.index_1[i], i, tbl.index_2
                if tbl.index_1[i] != slew or tbl.index_2 != loads:
                    raise ValueError(f"{cell}: {corner} {kind} table indices differ from the first table")
                vals = tbl.row(i)
                rows.append(Row(f"{frm}->{to}", corner, kind, vals, [_fmt(v) for v in vals]))
    return ArcTable(slew, si, loads, rows) if rows else None


def delay_table(cells: dict[str, dict], cell: str) -> ArcTable | None:
    return arc_tables(cells, cell, ("cell_rise", "cell_fall"))


def energy_table(cells: dict[str, dict], cell: str) -> ArcTable | None:
    return arc_tables(cells, cell, ("rise_power", "fall_power"))


def leakage_rows(cells: dict[str, dict], cell: str) -> tuple[list[str], list[list[str]]]:
    """(corners, rows): one row per `when` state (or the cell total), leakage in nW per corner."""
    tt, ss = _corner_keys(cells)
    corners = [c for c in (tt, ss) if c is not None and cell in cells[c]]
    states: list[str] = []
    for c in corners:
        for lp in cells[c][cell]["leakage"]:
            if lp["when"] not in states:
                states.append(lp["when"])
    rows = []
    for st in states:
        row = [st]
        for c in corners:
            v = next((lp["value"] for lp in cells[c][cell]["leakage"] if lp["when"] == st), None)
            row.append(_fmt(v))
        rows.append(row)
    rows.append(["average (cell_leakage_power)"] + [_fmt(cells[c][cell]["cell_leakage_power"]) for c in corners])
    return corners, rows


# ---- page ----

def _function_text(info: CellRecord) -> str:
    f = info.function
    if not f:
        return "none (no signal pins)"
    return ",  ".join(f"{o} = {e}" for o, e in sorted(f.items()))


ROW_H = 0.0165   # figure fraction per table row


def _table(fig, y_top: float, rows: list[list[str]], col_labels: list[str], x=0.06, w=0.88,
           first_w: float | None = None, fontsize=7.5, title=None) -> float:
    """Draw a table whose top edge is at `y_top` (figure fraction); return its bottom edge."""
    if title:
        fig.text(x, y_top, title, fontsize=10, fontweight="bold", va="top")
        y_top -= 0.022
    n = len(rows) + 1
    h = n * ROW_H
    ax = fig.add_axes([x, y_top - h, w, h])
    ax.axis("off")
    ncol = len(col_labels)
    if first_w is not None and ncol > 1:
        rest = (1 - first_w) / (ncol - 1)
        widths = [first_w] + [rest] * (ncol - 1)
    else:
        widths = [1 / ncol] * ncol
    t = ax.table(cellText=rows, colLabels=col_labels, cellLoc="center", colWidths=widths,
                 bbox=[0, 0, 1, 1])
    t.auto_set_font_size(False)
    t.set_fontsize(fontsize)
    for (r, c), cell in t.get_celld().items():
        cell.set_linewidth(0.4)
        if r == 0:
            cell.set_facecolor("#e8eef6")
        if c == 0 and first_w is not None:
            cell.set_text_props(ha="left")
            cell.PAD = 0.03
    return y_top - h


def _page(info: CellRecord, cells: dict, png_layout: Path, pdf: Path, png: Path) -> None:
    name = info.name
    tt, ss = _corner_keys(cells)
    tcell = cells[tt][name] if tt and name in cells[tt] else {"pins": {}}
    fig = plt.figure(figsize=A4)
    fig.text(0.06, 0.962, name, fontsize=20, fontweight="bold", va="center")
    fig.text(0.94, 0.962, f"drive {info.drive}", fontsize=13, ha="right", va="center")
    fig.text(0.06, 0.938, "knit_regs: SKY130 standard cells on a 2.04 um row  |  timing at "
             + ", ".join(c for c in (tt, ss) if c), fontsize=8, color="#555555", va="center")
    fig.add_artist(plt.Line2D([0.06, 0.94], [0.928, 0.928], color="#333333", lw=0.8))

    # left: function, area, pins
    fig.text(0.06, 0.905, "Function", fontsize=10, fontweight="bold")
    fig.text(0.06, 0.885, _function_text(info), fontsize=10, family="monospace")
    fig.text(0.06, 0.855, "Area", fontsize=10, fontweight="bold")
    fig.text(0.06, 0.835, f"{info.area_um2:.4g} um\u00b2  =  {info.width_um:g} um x {info.height_um:g} um"
             f"   ({info.lef_class})", fontsize=10)
    pin_rows = []
    for p in info.ports:
        lp = tcell["pins"].get(p.name, {})
        cap = lp.get("capacitance")
        kind = "supply" if p.name in POWER_PINS else "signal"
        pin_rows.append([p.name, p.direction, kind, "-" if cap is None else f"{cap * 1000:.4g}"])
    _table(fig, 0.81, pin_rows, ["pin", "direction", "type", f"C {_short(tt or '?')} (fF)"], w=0.42,
           fontsize=8.5, title="Pins")

    # right: layout picture
    img = plt.imread(str(png_layout))
    axi = fig.add_axes([0.54, 0.655, 0.40, 0.26])
    axi.imshow(img, interpolation="antialiased")
    axi.set_xticks([]), axi.set_yticks([])
    for s in axi.spines.values():
        s.set_linewidth(0.4)
    axi.set_xlabel(f"layout (KLayout render of {name}.gds),\ncell {info.width_um:g} x {info.height_um:g} um",
                   fontsize=8)

    dt = delay_table(cells, name)
    corners, leak = leakage_rows(cells, name)
    leak_labels = ["input state"] + [f"{_short(c)} (nW)" for c in corners]
    y = 0.605
    if dt is None:
        kind = info.kind
        fig.text(0.06, y, "What it is for", fontsize=10, fontweight="bold", va="top")
        fig.text(0.06, y - 0.025, _wrap(PURPOSE.get(kind, "No timing arcs."), 95), fontsize=10, va="top")
        fig.text(0.06, y - 0.10, "No timing arcs: no delay or switching-energy tables.", fontsize=9,
                 color="#555555", va="top")
        _table(fig, y - 0.14, leak, leak_labels, w=0.6, first_w=0.5, fontsize=8.5, title="Leakage")
    else:
        _timing_part(fig, y, dt, energy_table(cells, name), leak, leak_labels)
    fig.text(0.5, 0.012, f"{name}  -  generated by knit-regs datasheets from build/cells and lib/*.lib",
             fontsize=7, color="#777777", ha="center")
    pdf.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(pdf)
    fig.savefig(png, dpi=110)
    plt.close(fig)


def _wrap(s: str, n: int) -> str:
    import textwrap
    return "\n".join(textwrap.wrap(s, n))


def _timing_part(fig, y: float, dt: ArcTable, et: ArcTable | None, leak, leak_labels) -> None:
    loads = [f"{c * 1000:.4g} fF" for c in dt.loads]
    y = _table(fig, y, [[r.label] + r.text for r in dt.rows], ["ns"] + loads, first_w=0.24, fontsize=8,
               title=f"Delay (ns) vs load at input slew {dt.slew:g} ns "
                     f"(Liberty index_1[{dt.slew_index}], closest to {TARGET_SLEW:g} ns)")

    # plot
    ph = 0.13
    ax = fig.add_axes([0.11, y - 0.02 - ph, 0.83, ph])
    styles = {"cell_rise": "-", "cell_fall": "--"}
    colors = {"tt": "#1f77b4", "ss": "#d62728"}
    x = np.array(dt.loads) * 1000
    for r in dt.rows:
        ax.plot(x, r.values, styles.get(r.kind, "-"), marker="o", ms=3, lw=1.2,
                color=colors.get(_short(r.corner), "k"), label=r.label)
    ax.set_xscale("log")
    ax.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda v, _: f"{v:g}"))
    ax.set_xlabel("load (fF, log scale)", fontsize=8, labelpad=1)
    ax.set_ylabel("delay (ns)", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(True, which="both", lw=0.3, alpha=0.6)
    ax.legend(fontsize=7, ncol=2, frameon=False)
    y = y - 0.02 - ph - 0.045

    if et is not None:
        rows = []
        by = {}
        for r in et.rows:
            rows.append([r.label] + r.text)
            by.setdefault((r.arc, r.corner), []).append(r.values)
            if len(by[(r.arc, r.corner)]) == 2:
                a, b = by[(r.arc, r.corner)]
                rows.append([f"{r.arc}  {_short(r.corner)}  rise+fall"] + [_fmt(u + v) for u, v in zip(a, b)])
        y = _table(fig, y, rows, ["pJ"] + [f"{c * 1000:.4g} fF" for c in et.loads], first_w=0.24,
                   fontsize=7.5, title=f"Internal energy (pJ per output transition) at input slew {et.slew:g} ns")
        fig.text(0.06, y - 0.004, "Liberty rise_power/fall_power as characterised: the load's C V\u00b2 is taken off the rising edge "
                 "(STA adds it as switching power), so rise+fall is the cell's own energy per cycle.", fontsize=7, color="#444444", va="top")
        y -= 0.03
    _table(fig, y, leak, leak_labels, w=0.6, first_w=0.5, fontsize=7.5, title="Leakage per input state")


# ---- entry points ----

def _parse_libs(libs: dict[str, str]) -> dict[str, dict]:
    return {c: libread.cells(t) for c, t in libs.items()}


def datasheet(cell_dir: Path, libs: dict[str, str], out_dir: Path, _parsed: dict | None = None) -> Path:
    """Write <out_dir>/<cell>.pdf (one A4 page) and <cell>.png; return the PDF path."""
    cell_dir, out_dir = Path(cell_dir), Path(out_dir)
    info = CellRecord.read(cell_dir)
    name = info.name
    cells = _parsed if _parsed is not None else _parse_libs(libs)
    out_dir.mkdir(parents=True, exist_ok=True)
    pdf, png = out_dir / f"{name}.pdf", out_dir / f"{name}.png"
    with tempfile.TemporaryDirectory() as td:
        lay = render_png(cell_dir / f"{name}.gds", name, Path(td) / "layout.png", width_px=700)
        _page(info, cells, lay, pdf, png)
    return pdf


def _index_slew(cells: dict) -> float:
    for c in cells.values():
        for _f, _t, t, _p in _arcs(c):
            return t["cell_rise"].index_1[_slew_point(t["cell_rise"].index_1)]
    return float("nan")


def index_md(cell_dirs: list[Path], cells: dict[str, dict]) -> str:
    tt, _ = _corner_keys(cells)
    lines = ["# knit_regs datasheets", "",
             f"Delay: {tt} Liberty, input slew {_index_slew(cells[tt]):g} ns (the index_1 value closest to {TARGET_SLEW:g} ns), "
             f"load {INDEX_LOAD * 1000:g} fF (linear in load between table points). Area from cell.json.", "",
             "| cell | drive | area (um2) | W x H (um) | arc | tt rise (ns) | tt fall (ns) | datasheet |",
             "|---|---|---|---|---|---|---|---|"]
    for d in cell_dirs:
        info = CellRecord.read(d)
        n = info.name
        base = f"| {n} | {info.drive} | {info.area_um2:.4g} | {info.width_um:g} x {info.height_um:g} |"
        arcs = _arcs(cells[tt][n]) if tt and n in cells[tt] else []
        if not arcs:
            lines.append(base + f" - | - | - | [{n}.pdf]({n}.pdf) |")
        for frm, to, t, _p in arcs:
            i = _slew_point(t["cell_rise"].index_1)
            r = np.interp(INDEX_LOAD, t["cell_rise"].index_2, t["cell_rise"].row(i))
            f = np.interp(INDEX_LOAD, t["cell_fall"].index_2, t["cell_fall"].row(i))
            lines.append(base + f" {frm}->{to} | {r:.4f} | {f:.4f} | [{n}.pdf]({n}.pdf) |")
    return "\n".join(lines) + "\n"


def add_arguments(p: argparse.ArgumentParser) -> None:
    p.add_argument("cells", nargs="*", help="cell names (default: every clean cell in build/cells)")
    p.add_argument("--out", type=Path, default=OUT, help=f"output folder (default {OUT})")
    p.add_argument("--lib-dir", type=Path, default=LIB, help="folder with knit_regs__<corner>.lib")


def run(args: argparse.Namespace) -> int:
    libs = {}
    for c in CORNERS:
        f = paths.liberty(c, args.lib_dir)
        if f.is_file():
            libs[c] = f.read_text()
    if not any(k.startswith("tt") for k in libs):
        raise SystemExit(f"no typical Liberty in {args.lib_dir}: run `knit-regs characterize` first")
    dirs = paths.require_built()
    if args.cells:
        want = set(args.cells)
        dirs = [d for d in dirs if d.name in want]
        missing = want - {d.name for d in dirs}
        if missing:
            raise SystemExit(f"not clean in build/cells: {', '.join(sorted(missing))}")
    cells = _parse_libs(libs)
    for d in dirs:
        print(datasheet(d, libs, args.out, _parsed=cells))
    (args.out / "index.md").write_text(index_md(dirs, cells))
    print(args.out / "index.md")
    return 0
