"""`knit-regs bench`: time build, Magic, LVS and in-place DRC per cell and for
the whole set, and write docs/reports/bench.md; build the generator test circuits
too and write docs/reports/gen2.md (widths against sky130_fd_sc_hd, solver times,
pin access)."""
from __future__ import annotations

import json
import re
import time
from pathlib import Path

from . import build, paths
from .characterize import cli as char_cli
from .checks.pin_tracks import pin_tracks
from .model import CellRecord, Layout
from .tech import kit
from .tech import template as T
from .tech.pins import POWER_PINS
from .tools import cores

REPORT = paths.REPORTS / "bench.md"
GEN2_REPORT = paths.REPORTS / "gen2.md"
CI_REPORT = paths.REPORTS / "ci.md"
GENERATOR_REPORT = paths.REPORTS / "generator.md"
# our cell -> the sky130_fd_sc_hd cell of the same function and devices (transistors and fingers)
HD_SAME = {"knit_inv_1": "inv_1", "knit_inv_2": "inv_2", "knit_inv_4": "inv_4",
           "knit_buf_1": "buf_1", "knit_buf_2": "buf_2", "knit_buf_4": "buf_4",
           "knit_nand2_1": "nand2_1", "knit_nor2_1": "nor2_1", "knit_nand3_1": "nand3_1",
           "knit_and2_1": "and2_1", "knit_dlat_p_1": "dlxtp_1", "knit_dlat_n_1": "dlxtn_1"}


def add_arguments(p) -> None:
    p.add_argument("-j", "--jobs", type=int, default=cores())
    p.add_argument("--report", type=Path, default=REPORT)
    p.add_argument("--gen2-only", action="store_true",
                   help="write docs/reports/gen2.md from the last library and --cases builds, building nothing")
    p.add_argument("--generator", action="store_true",
                   help="write docs/reports/generator.md: generator v2's wall and CP-SAT deterministic seconds "
                        "per cell (library and test circuits), one cell after another in this one process")
    p.add_argument("--ci", nargs="+", type=Path, metavar="SUMMARY",
                   help="write docs/reports/ci.md from the stage tables (build/test_summary.md) of whole "
                        "checks, e.g. one pinned to 2 cores and one on 8, building nothing")


def _last_results(root: Path) -> list:
    """The CellResults of the last build under ``root`` (its result.json files)."""
    out = []
    for f in sorted(paths.cells_root(root).glob("*/result.json")):
        out.append(build.CellResult(**json.loads(f.read_text())))
    if not out:
        raise SystemExit(f"no build under {paths.cells_root(root)}: run `knit-regs build` (and --cases) first")
    return out


def _summary(path: Path) -> tuple[int, dict[str, tuple[str, str]]]:
    """Cores and {stage: (passed, failed, seconds)} of a check's stage table (tests/conftest.py)."""
    text = path.read_text()
    m = re.search(r"^(\d+) cores\.", text, re.M)
    if not m:
        raise SystemExit(f"{path}: not a stage table of the whole check (no 'N cores.' line)")
    rows = {}
    for ln in text.splitlines():
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        if ln.startswith("|") and len(c) == 5 and c[0] not in ("stage", "---") and not c[0].startswith("-"):
            rows[c[0].strip("*")] = (c[2] or "-", c[3] or "-", c[4])
    return int(m.group(1)), rows


def ci_report(summaries: list[Path]) -> str:
    """The stage tables of whole checks side by side: passed and failed tests and seconds per stage."""
    runs = [_summary(p) for p in summaries]
    stages = list(dict.fromkeys(s for _, rows in runs for s in rows))
    head = "| stage | " + " | ".join(f"passed ({n} cores) | failed ({n} cores) | s ({n} cores)" for n, _ in runs) + " |"
    lines = [head, "|---|" + "---:|---:|---:|" * len(runs)]
    for st in stages:
        cells = [rows.get(st, ("-", "-", "-")) for _, rows in runs]
        lines.append(f"| {st} | " + " | ".join(" | ".join(c) for c in cells) + " |")
    return f"""# The whole check: seconds per stage

Written by `knit-regs bench --ci` from the stage tables that `make test` prints and writes to
build/test_summary.md (tests/conftest.py), one per run: a clean clone, `.ci/run` with HOME set
to an empty folder, pinned to the cores named (`taskset`).  A stage's seconds are the sum of its
tests' times, the fixtures they start included (the library build is counted in the first stage
that needs it); the background stages run beside the foreground, so they are not in the total;
the wall clock is the whole check's.

{chr(10).join(lines)}
"""


def run(args) -> int:
    if args.ci:
        CI_REPORT.write_text(ci_report(args.ci))
        print(f"wrote {CI_REPORT.relative_to(paths.ROOT)}")
        return 0
    if args.generator:
        GENERATOR_REPORT.write_text(generator_report(generator_times()))
        print(f"wrote {GENERATOR_REPORT.relative_to(paths.ROOT)}")
        return 0
    if args.gen2_only:
        GEN2_REPORT.write_text(gen2_report(_last_results(paths.BUILD), paths.BUILD,
                                           _last_results(build.CASES_BUILD), build.CASES_BUILD, None))
        print(f"wrote {GEN2_REPORT.relative_to(paths.ROOT)} from the last builds")
        return 0
    t0 = time.perf_counter()
    results, array = build.build_all(jobs=args.jobs, array=True)
    wall = time.perf_counter() - t0
    char, char_wall = char_cli.characterize_all(paths.BUILD, jobs=args.jobs)
    names = [s.name for s in build.specs()]
    args.report.write_text(report(results, array, wall, args.jobs, names)
                           + char_report(char, char_wall, names))
    print(f"wrote {args.report.relative_to(paths.ROOT)} (wall {wall:.1f} s on {args.jobs} cores)")
    cases, _ = build.build_all(jobs=args.jobs, build=build.CASES_BUILD, cells_dir=build.CASES, array=False)
    GEN2_REPORT.write_text(gen2_report(results, paths.BUILD, cases, build.CASES_BUILD, args.jobs))
    print(f"wrote {GEN2_REPORT.relative_to(paths.ROOT)}")
    return 0 if all(r.ok for r in results) and array and array.ok else 1


def generator_times() -> list[dict]:
    """Generator v2 on every cell it draws (library cells, test circuits, the staged schematics of
    cells_m2/), one after another in this process: netlist, placement and routing, no checks.
    Per cell: transistors, sites, wall seconds of ``gen2.generate``, its CP-SAT deterministic
    seconds, the routings tried, how the kept one was found and its met1 share."""
    import tempfile

    from . import gen2
    out = []
    for cells_dir, where in ((paths.CELLS, "library"), (paths.CASES, "test circuit"), (paths.STAGED, "staged")):
        for spec in build.specs(cells_dir=cells_dir):
            if spec.kind not in build.GENERATED:
                continue
            with tempfile.TemporaryDirectory() as work:
                circ = build.netlist(spec, Path(work))
            row = {"name": spec.name, "where": where, "devices": len(circ.devices)}
            t = time.perf_counter()
            try:
                res = gen2.generate(circ, pads_required=spec.kind in build.PADS_REQUIRED or where != "test circuit")
            except gen2.RoutingError as e:
                row.update(sites=None, work=e.work)
            else:
                row.update(sites=res.placement.sites, work=res.work, tries=len(res.tries),
                           found=res.routing.status, met1=met1_share(res.layout))
            row["seconds"] = time.perf_counter() - t
            out.append(row)
            print(f"  {spec.name}: {row['seconds']:.1f} s, {row['work']:.1f} det s", flush=True)
    return out


def met1_share(lay: Layout) -> float:
    """The share of the met1 between the rails that the cell's own met1 covers (pins, pads and
    wires: what a block router cannot use), by the union of the rectangles."""
    lo, hi = T.RAIL_M1_HALF, T.HEIGHT - T.RAIL_M1_HALF
    rects = [(r.x0, max(r.y0, lo), r.x1, min(r.y1, hi)) for r in lay.rects
             if r.layer == "m1" and min(r.y1, hi) > max(r.y0, lo)]
    xs = sorted({v for r in rects for v in (r[0], r[2])})
    area = 0
    for a, b in zip(xs, xs[1:]):
        spans = sorted((r[1], r[3]) for r in rects if r[0] <= a and b <= r[2])
        covered, top = 0, lo
        for y0, y1 in spans:
            if y1 > top:
                covered += y1 - max(y0, top)
                top = y1
        area += (b - a) * covered
    return area / (lay.width * (hi - lo))


def generator_report(rows: list[dict]) -> str:
    lines = ["# Generator v2: seconds per cell", "",
             f"Written by `knit-regs bench --generator` on {cores()} core(s): every cell generator v2 draws, "
             "one after another in one process (netlist, placement, routing; no checks).  s: wall seconds "
             "of the generator; det s: CP-SAT deterministic seconds of every routing tried (CP-SAT runs "
             "only to complete what the maze router left, on one worker), the same on every machine; "
             "routings: the placements routed; found by: maze (the maze router alone) or the CP-SAT "
             "status of the completion that finished the routing kept; met1: the share of the met1 "
             "between the rails that the cell's own met1 covers (pins, pads and wires), which a block "
             "router cannot use.", "",
             "| cell | where | transistors | sites | s | det s | routings | found by | met1 |",
             "|---|---|---:|---:|---:|---:|---:|---|---:|"]
    for r in sorted(rows, key=lambda r: (r["where"] != "library", r["where"], r["devices"], r["name"])):
        met1 = f"{100 * r['met1']:.0f} %" if r.get("met1") is not None else "-"
        lines.append(f"| {r['name']} | {r['where']} | {r['devices']} | {r['sites'] or 'RoutingError'} | "
                     f"{r['seconds']:.1f} | {r['work']:.1f} | {r.get('tries', '-')} | {r.get('found', '-')} | {met1} |")
    lib = [r for r in rows if r["where"] == "library"]
    lines += ["", f"Sum: {sum(r['seconds'] for r in rows):.1f} s, {sum(r['work'] for r in rows):.1f} det s; "
              f"the library alone: {sum(r['seconds'] for r in lib):.1f} s, {sum(r['work'] for r in lib):.1f} det s.", ""]
    return "\n".join(lines)


def hd_sites() -> dict[str, int]:
    """Width in sites of every sky130_fd_sc_hd cell, from the kit's LEF."""
    text = (kit.sky130a() / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef").read_text()
    return {m.group(1): round(float(m.group(2)) * 1000) // T.SITE_W
            for m in re.finditer(r"MACRO sky130_fd_sc_hd__(\S+).*?SIZE ([\d.]+) BY", text, re.S)}


def _pin_access(root: Path, name: str) -> str:
    """Met1 track lines each signal pin can be reached on (checks/pin_tracks.py)."""
    d = paths.cell_dir(name, root)
    lay = Layout.from_json((d / "layout.json").read_text())
    pins = [p for p in CellRecord.read(d).port_names if p not in POWER_PINS]
    return " ".join(f"{p}:{len(t)}" for p, t in sorted(pin_tracks(lay, pins).items()))


def gen2_report(lib, lib_root: Path, cases, cases_root: Path, jobs: int) -> str:
    hd = hd_sites()
    lines = ["# Generator v2: widths, solver times, pin access", "",
             (f"Written by `knit-regs bench -j {jobs}` on a machine with {cores()} cores" if jobs else
              "Written by `knit-regs bench --gen2-only` from the last `knit-regs build` and "
              "`knit-regs build --cases`") + ": the library "
             "(cells/) and the generator test circuits (tests/cases), each cell built, DRC-checked "
             f"between two taps and LVS-matched.  P&R s is seconds.place_route of its result.json, the "
             "wall seconds of one process (CP-SAT on one worker)"
             + (f", with {jobs} cells building in parallel" if jobs else " (as built: other cells and jobs "
                "shared the machine)") + "; det s is solver_work, the CP-SAT deterministic seconds of every "
             "placement the generator routed for the cell, the same on every machine.  hd is the width of "
             "the sky130_fd_sc_hd cell of the same "
             "function and devices.  Pads: every signal pin has a met1 pad for the block router's via1; "
             "tracks: met1 track lines each signal pin can be reached on.", "",
             "| cell | transistors | sites | hd sites | area um^2 | P&R s | det s | pads | tracks per pin |",
             "|---|---:|---:|---:|---:|---:|---:|---|---|"]
    for root, results in ((lib_root, lib), (cases_root, cases)):
        for r in sorted(results, key=lambda r: (r.devices, r.name)):
            if r.pin_pads is None and not r.error:
                continue                        # not drawn by v2 (taps, fills, decaps, diode)
            if not r.ok:
                lines.append(f"| {r.name} | {r.devices or '-'} | - | {hd.get(HD_SAME.get(r.name), '-')} "
                             f"| - | - | - | - | {r.error.split(':')[0] or 'not clean'} |")
                continue
            lines.append(f"| {r.name} | {r.devices} | {r.width // T.SITE_W} | "
                         f"{hd.get(HD_SAME.get(r.name), '-')} | {r.width * r.height / 1e6:.2f} | "
                         f"{r.seconds.get('place_route', 0):.1f} | {r.solver_work or 0:.1f} | "
                         f"{'yes' if r.pin_pads else 'no'} | "
                         f"{_pin_access(root, r.name)} |")
    return "\n".join(lines) + "\n"


def _every_cell(names, measured) -> list[str]:
    """Every library cell, and any other cell measured: a cell that failed to build or to
    characterize keeps its row (marked), so the report never silently lists fewer."""
    return sorted(set(names) | set(measured))


def char_report(char: dict, wall: float, library: list[str]) -> str:
    """ngspice seconds per cell per corner (one process each), and in total."""
    corners = list(char)
    sec = {(d["name"], c): d["seconds"] for c, cells in char.items() for d in cells}
    names = _every_cell(library, {n for n, _ in sec})
    done = [n for n in names if all((n, c) in sec for c in corners)]
    lines = ["## Characterization (ngspice)", "",
             "Seconds of the one ngspice process per cell and corner (about 4 s of each is loading the models).",
             "", "| cell | " + " | ".join(corners) + " |", "|---|" + "---:|" * len(corners)]
    lines += [f"| {n} | " + " | ".join(f"{sec[(n, c)]:.1f}" if (n, c) in sec else "not characterized"
                                       for c in corners) + " |" for n in names]
    lines += ["| **sum** | " + " | ".join(f"{sum(sec.get((n, c), 0.0) for n in names):.1f}" for c in corners)
              + " |", "", f"{len(done)} of the {len(names)} cells characterized at every corner.", "",
              f"**All corners of the set characterized: {wall:.1f} s wall clock.** Target: under 600 s on 2 cores.", ""]
    return "\n".join(lines)


def report(results, array, wall: float, jobs: int, library: list[str]) -> str:
    cols = ("generate", "magic", "lvs", "in_place")
    lines = ["# Build and check times", "",
             f"`knit-regs bench -j {jobs}` on a machine with {cores()} cores, {jobs} worker processes.",
             "Per cell: generate = xschem netlist + placement + routing; magic = paint, save, extract, GDS "
             "(one Magic session); lvs = netgen; in_place = Magic full DRC and the KLayout deck on the cell "
             "between two tap cells. Seconds, wall clock per step.", "",
             "| cell | " + " | ".join(cols) + " | total | result |",
             "|---|" + "---:|" * (len(cols) + 1) + "---|"]
    sums = dict.fromkeys(cols, 0.0)
    by_name = {r.name: r for r in results}
    for name in _every_cell(library, by_name):
        r = by_name.get(name)
        if r is None:
            lines.append(f"| {name} | " + " | ".join("-" for _ in cols) + " | - | not built |")
            continue
        vals = [r.seconds.get(c, 0.0) for c in cols]
        for c, v in zip(cols, vals):
            sums[c] += v
        lines.append(f"| {r.name} | " + " | ".join(f"{v:.2f}" for v in vals)
                     + f" | {sum(vals):.2f} | {'clean' if r.ok else 'FAIL'} |")
    lines.append("| **sum of steps** | " + " | ".join(f"{sums[c]:.1f}" for c in cols)
                 + f" | {sum(sums.values()):.1f} | |")
    clean = sum(1 for r in results if r.ok)
    lines += ["", f"{clean} of the {len(_every_cell(library, by_name))} cells clean.", "",
              f"Abutment array ({clean} cells, every ordered pair): "
              f"{array.seconds:.1f} s, Magic DRC {array.magic_drc}, KLayout DRC {array.klayout_drc}." if array else "",
              "", f"**Whole set built and checked: {wall:.1f} s wall clock.** Target: under 180 s on 2 cores.", ""]
    return "\n".join(lines)
