"""DRC of cells in context: each cell between two tap cells, and the whole set
as an abutment array (every cell beside every other and beside itself, rows
alternating R0/MX and sharing rails).  The context cells are written as Magic
.mag files with `use` lines; Magic flattens them and runs full DRC, and the
kit's KLayout deck checks their GDS.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

from ..tech import pins as P
from ..tech import template as T
from ..tools import magic
from . import drc_klayout

TAP = "knit_tap_1"
U = T.GRID          # .mag units (magscale 1 2)


@dataclass
class Placed:
    cell: str
    x: int
    row: int          # row r sits at y = r*H; odd rows are mirrored (MX)


@dataclass
class ContextResult:
    name: str
    magic_drc: int
    magic_why: list = field(default_factory=list)
    klayout_drc: int = -1
    klayout_rules: dict = field(default_factory=dict)
    seconds: float = 0.0
    untied_wells: list = field(default_factory=lambda: ["not extracted"])

    @property
    def ok(self) -> bool:
        return self.magic_drc == 0 and self.klayout_drc == 0 and not self.untied_wells


def mag_text(placed: list[Placed], widths: dict[str, int]) -> str:
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for i, p in enumerate(placed):
        w = widths[p.cell]
        if p.row % 2:      # MX: y -> (row+1)*H - y
            tr = f"1 0 {p.x // U} 0 -1 {(p.row + 1) * T.HEIGHT // U}"
        else:
            tr = f"1 0 {p.x // U} 0 1 {p.row * T.HEIGHT // U}"
        lines += [f"use {p.cell} {p.cell}_{i}", "timestamp 0", f"transform {tr}",
                  f"box 0 0 {w // U} {T.HEIGHT // U}"]
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def between_taps(cell: str, widths: dict[str, int]) -> list[Placed]:
    tw = widths[TAP]
    return [Placed(TAP, 0, 0), Placed(cell, tw, 0), Placed(TAP, tw + widths[cell], 0)]


def abutment_array(cells: list[str], widths: dict[str, int], row_len: int = T.ARRAY_ROW_LEN) -> list[Placed]:
    """Every ordered pair (a, b), a == b included, appears side by side once.

    The order is an Euler circuit of the complete digraph with loops (n*n + 1
    cells).  Rows start and end with a tap, take a tap at least every
    TAP_PITCH (LU.2/LU.3), and alternate R0/MX.  Where a tap or a row end cuts
    a pair, the cell before the cut is repeated after it, so no pair is lost.
    """
    rows: list[list[str]] = [[TAP]]
    run = 0                                      # distance since the last tap
    prev = None
    for c in _all_pairs(cells):
        w = widths[c]
        if prev is not None and run + w > T.TAP_PITCH - widths[TAP]:
            row_w = sum(widths[x] for x in rows[-1])
            rows[-1].append(TAP)
            if row_w > row_len:
                rows.append([TAP])
            rows[-1].append(prev)
            run = widths[prev]
        rows[-1].append(c)
        run += w
        prev = c
    rows[-1].append(TAP)
    placed = []
    for r, row in enumerate(rows):
        x = 0
        for c in row:
            placed.append(Placed(c, x, r))
            x += widths[c]
    return placed


def _all_pairs(cells: list[str]) -> list[str]:
    """Euler circuit over edges (a, b) for all a, b (Hierholzer, deterministic)."""
    succ = {c: list(reversed(cells)) for c in cells}
    stack, out = [cells[0]], []
    while stack:
        v = stack[-1]
        if succ[v]:
            stack.append(succ[v].pop())
        else:
            out.append(stack.pop())
    return out[::-1]


def check(name: str, placed: list[Placed], widths: dict[str, int], cell_dirs: list[Path], work: Path,
          klayout: bool = True) -> ContextResult:
    t = time.perf_counter()
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}.mag").write_text(mag_text(placed, widths))
    flat = f"{name}_flat"
    script = [f"addpath {d.resolve()}" for d in cell_dirs] + [
        f"load {name} -silent",
        # each cell's GDS as written alone, placed: no interaction shapes in the parent
        "cif *hier write disable", "cif *array write disable", f"gds write {name}.gds",
        "select top cell", "extract do local", "extract all", "ext2spice lvs", f"ext2spice -o {name}_hier.spice",
        f"flatten {flat}", f"load {flat} -silent", magic.DRC_PROC, "knit_drc"]
    mr = magic.run(script, work, name, timeout=1800)
    res = ContextResult(name, mr.drc_count, mr.drc_why)
    res.untied_wells = untied_wells(work / f"{name}_hier.spice")
    if klayout:
        kd = drc_klayout.run(work / f"{name}.gds", name, work / f"{name}.lyrdb", threads=2)
        res.klayout_drc, res.klayout_rules = kd.total, kd.by_rule
    res.seconds = round(time.perf_counter() - t, 2)
    return res


def untied_wells(spice: Path) -> list[str]:
    """Instances whose VPB is not on VPWR's net or VNB not on VGND's: in a row
    the tap cells must tie every well to its rail (tap continuity).  An
    extraction in which no instance with wells was found is reported too, so
    the check cannot pass by finding nothing."""
    if not spice.is_file():
        return ["no extraction"]
    lines: list[str] = []
    for ln in spice.read_text().splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    ports = {t[1]: t[2:] for t in (ln.split() for ln in lines) if t and t[0].lower() == ".subckt"}
    bad, checked = [], 0
    for t in (ln.split() for ln in lines):
        if not t or t[0][0] not in "Xx" or t[-1] not in ports:
            continue
        node = dict(zip(ports[t[-1]], t[1:-1]))
        for well, rail in P.WELL_OF.items():
            if well in node and rail in node:
                checked += 1
                if node[well] != node[rail]:
                    bad.append(f"{t[0]}: {well} on {node[well]}, {rail} on {node[rail]}")
    needs = any(w in p for p in ports.values() for w in P.WELL_OF)
    return bad if checked or not needs else ["no instance with wells found in the extraction"]
