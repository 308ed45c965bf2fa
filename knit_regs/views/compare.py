"""Our INV/BUF beside sky130_fd_sc_hd's inv/buf: area, delay and energy at one
stated point, read from both libraries' Liberty tables (bilinear interpolation).

The point: input slew 0.1 ns; load = fan-out of 4 copies of the same cell, using
each library's own input capacitance of that cell (so each is measured at its
own FO4).  Energy is the cell's internal energy per output cycle (rise + fall
internal_power table values), in pJ.  Writes docs/reports/compare_hd.md, with the
extracted side-by-side section of side_by_side.py (buffers and the D latch) after it.
"""
from __future__ import annotations

from bisect import bisect_left
from pathlib import Path

from .. import paths
from ..liberty import reader as libread
from ..tech import kit
from ..tech.corners import SLOW, TYPICAL

SLEW_NS = 0.1
PAIRS = [("knit_inv_1", "inv_1"), ("knit_inv_2", "inv_2"), ("knit_inv_4", "inv_4"),
         ("knit_buf_1", "buf_1"), ("knit_buf_2", "buf_2"), ("knit_buf_4", "buf_4")]
CORNERS = [TYPICAL.name, SLOW.name]
REPORT = paths.REPORTS / "compare_hd.md"


def interp(t: libread.Table, x: float, y: float) -> float:
    """Bilinear on (index_1, index_2), clamped to the table's range."""
    def bracket(axis, v):
        i = min(max(bisect_left(axis, v), 1), len(axis) - 1)
        a, b = axis[i - 1], axis[i]
        return i - 1, i, 0.0 if b == a else min(max((v - a) / (b - a), 0.0), 1.0)
    i0, i1, fx = bracket(t.index_1, x)
    j0, j1, fy = bracket(t.index_2, y)
    v = t.values
    return ((1 - fx) * ((1 - fy) * v[i0][j0] + fy * v[i0][j1])
            + fx * ((1 - fy) * v[i1][j0] + fy * v[i1][j1]))


def point(cell: dict) -> dict:
    ins = [p for p in cell["pins"].values() if p["direction"] == "input"]
    out = next(p for p in cell["pins"].values() if p["direction"] == "output")
    cin = ins[0]["capacitance"]
    load = 4 * cin
    arc = out["timing"][0]
    rise, fall = interp(arc["cell_rise"], SLEW_NS, load), interp(arc["cell_fall"], SLEW_NS, load)
    pw = out["internal_power"][0]
    energy = interp(pw["rise_power"], SLEW_NS, load) + interp(pw["fall_power"], SLEW_NS, load)
    return {"area": cell["area"], "cin_pf": cin, "load_pf": load, "rise": rise, "fall": fall,
            "energy": energy}


def kit_lib(corner: str) -> Path:
    return kit.sky130a() / "libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{corner}.lib"


def rows() -> list[tuple]:
    out = []
    for corner in CORNERS:
        ours = libread.cells(paths.liberty(corner).read_text())
        theirs = libread.cells(kit_lib(corner).read_text())
        for mine, hd in PAIRS:
            out.append((corner, mine, point(ours[mine]), f"sky130_fd_sc_hd__{hd}",
                        point(theirs[f"sky130_fd_sc_hd__{hd}"])))
    return out


def report() -> str:
    lines = ["# knit cells beside sky130_fd_sc_hd", "",
             f"Input slew {SLEW_NS} ns; load = 4 x the cell's own input capacitance (FO4) in each library; "
             "delay = mean of cell_rise and cell_fall; energy = rise_power + fall_power (pJ per output cycle), "
             "all bilinearly interpolated in each library's Liberty tables. Regenerate: "
             "`python -m knit_regs.views.compare`.", "",
             "| corner | cell | area um^2 | Cin fF | load fF | rise ns | fall ns | energy fJ |",
             "|---|---|---:|---:|---:|---:|---:|---:|"]
    for corner, mine, a, hd, b in rows():
        for name, p in ((mine, a), (hd, b)):
            lines.append(f"| {corner} | {name} | {p['area']:.3f} | {p['cin_pf'] * 1e3:.2f} | "
                         f"{p['load_pf'] * 1e3:.2f} | {p['rise']:.4f} | {p['fall']:.4f} | "
                         f"{p['energy'] * 1e3:.2f} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    from . import side_by_side
    REPORT.write_text(report() + "\n" + side_by_side.report(side_by_side.rows_now()))
    print(REPORT.read_text())
