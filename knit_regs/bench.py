"""`knit-regs bench`: time build, Magic, LVS and in-place DRC per cell and for
the whole set, and write docs/reports/bench.md."""
from __future__ import annotations

import time
from pathlib import Path

from . import build, paths
from .characterize import cli as char_cli
from .tools import cores

REPORT = paths.REPORTS / "bench.md"


def add_arguments(p) -> None:
    p.add_argument("-j", "--jobs", type=int, default=cores())
    p.add_argument("--report", type=Path, default=REPORT)


def run(args) -> int:
    t0 = time.perf_counter()
    results, array = build.build_all(jobs=args.jobs, array=True)
    wall = time.perf_counter() - t0
    char, char_wall = char_cli.characterize_all(paths.BUILD, jobs=args.jobs)
    args.report.write_text(report(results, array, wall, args.jobs) + char_report(char, char_wall))
    print(f"wrote {args.report.relative_to(paths.ROOT)} (wall {wall:.1f} s on {args.jobs} cores)")
    return 0 if all(r.ok for r in results) and array and array.ok else 1


def char_report(char: dict, wall: float) -> str:
    """ngspice seconds per cell per corner (one process each), and in total."""
    corners = list(char)
    names = sorted({d["name"] for cells in char.values() for d in cells})
    sec = {(d["name"], c): d["seconds"] for c, cells in char.items() for d in cells}
    lines = ["## Characterization (ngspice)", "",
             "Seconds of the one ngspice process per cell and corner (about 4 s of each is loading the models).",
             "", "| cell | " + " | ".join(corners) + " |", "|---|" + "---:|" * len(corners)]
    lines += [f"| {n} | " + " | ".join(f"{sec[(n, c)]:.1f}" for c in corners) + " |" for n in names]
    lines += ["| **sum** | " + " | ".join(f"{sum(sec[(n, c)] for n in names):.1f}" for c in corners) + " |", "",
              f"**All corners of the set characterized: {wall:.1f} s wall clock.** Target: under 600 s on 2 cores.", ""]
    return "\n".join(lines)


def report(results, array, wall: float, jobs: int) -> str:
    cols = ("generate", "magic", "lvs", "in_place")
    lines = ["# Build and check times", "",
             f"`knit-regs bench -j {jobs}` on a machine with {cores()} cores, {jobs} worker processes.",
             "Per cell: generate = xschem netlist + placement + routing; magic = paint, save, extract, GDS "
             "(one Magic session); lvs = netgen; in_place = Magic full DRC and the KLayout deck on the cell "
             "between two tap cells. Seconds, wall clock per step.", "",
             "| cell | " + " | ".join(cols) + " | total | result |",
             "|---|" + "---:|" * (len(cols) + 1) + "---|"]
    sums = dict.fromkeys(cols, 0.0)
    for r in results:
        vals = [r.seconds.get(c, 0.0) for c in cols]
        for c, v in zip(cols, vals):
            sums[c] += v
        lines.append(f"| {r.name} | " + " | ".join(f"{v:.2f}" for v in vals)
                     + f" | {sum(vals):.2f} | {'clean' if r.ok else 'FAIL'} |")
    lines.append("| **sum of steps** | " + " | ".join(f"{sums[c]:.1f}" for c in cols)
                 + f" | {sum(sums.values()):.1f} | |")
    lines += ["", f"Abutment array ({len(results)} cells, every ordered pair): "
              f"{array.seconds:.1f} s, Magic DRC {array.magic_drc}, KLayout DRC {array.klayout_drc}." if array else "",
              "", f"**Whole set built and checked: {wall:.1f} s wall clock.** Target: under 180 s on 2 cores.", ""]
    return "\n".join(lines)
