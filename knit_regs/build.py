"""`knit-regs build`: schematic -> netlist -> placement -> routing -> layout ->
checks (Magic DRC, KLayout DRC, netgen LVS) for every cell and drive, in parallel.

Each cell is built in its own folder under build/cells/ (paths.cell_dir).  It
leaves there what the later stages read: cell.json (model.CellRecord),
layout.json (model.Layout), the .mag and GDS, and the extracted netlists.  A
cell that fails any step keeps its logs for diagnosis but never its .mag or GDS.
"""
from __future__ import annotations

import json
import shutil
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import gen2
from .checks import context, lvs
from .layout import cells as special
from .layout import decap, diode
from .layout import magic
from .layout.draw import draw
from .model import CellRecord, Layout, Port
from .paths import BUILD, CASES, CELLS, STAGED, cell_dir
from .placement.placer import place
from .routing import route
from .schematic import behaviour, function, xschem
from .schematic.netlist import Circuit, SchematicError, drives, parse
from .tech import pins as P
from .tools import cores
from .tools import magic as magic_tool

CASES_BUILD = BUILD / "cases"          # where `build --cases` puts the test circuits
STAGED_BUILD = BUILD / "staged"        # and `build --staged` the schematics staged in cells_m2/

# cell kinds (the schematic's knit_kind) drawn by the placer and router; the
# others are drawn by layout/cells.py
GENERATED = ("logic", "tie", "latch", "mux", "tristate")   # drawn by the in-cell generator
PADS_REQUIRED = ("logic", "tie")


@dataclass(frozen=True)
class Spec:
    sch: Path
    drive: str
    params: tuple[tuple[str, float], ...]
    kind: str
    family: str = ""            # knit_family of the schematic; the file's stem if empty

    @property
    def name(self) -> str:
        return f"knit_{self.family or self.sch.stem}_{self.drive.lstrip('Xx')}"


@dataclass
class CellResult:
    name: str
    ok: bool = False
    width: int = 0
    height: int = 0
    devices: int = 0
    breaks: int = 0
    magic_drc_alone: int = -1           # a lone cell has no taps: LU.2/LU.3/nwell.4 expected
    magic_drc: int = -1                 # placed between two tap cells: must be 0
    magic_why: list = field(default_factory=list)
    klayout_drc: int = -1
    klayout_rules: dict = field(default_factory=dict)
    lvs: str = ""
    lvs_match: bool = False
    untied_wells: list = field(default_factory=list)   # wells not tied to their rail by the taps
    pin_pads: bool | None = None        # generator v2: every signal pin has a via1 pad
    error: str = ""
    seconds: dict = field(default_factory=dict)
    solver_work: float | None = None    # generator v2: CP-SAT deterministic seconds, all tries

    def line(self) -> str:
        if self.error:
            return f"{self.name:22s} FAIL  {self.error}"
        return (f"{self.name:22s} {'ok  ' if self.ok else 'FAIL'}  {self.width / 1000:.2f} um  "
                f"magic DRC {self.magic_drc}  klayout DRC {self.klayout_drc}  LVS {self.lvs}"
                + ("  (pins without via1 pads)" if self.pin_pads is False else ""))


# the in-cell generators of logic cells: "2" (CP-SAT placer and router, gen2.py),
# the library's; "1" (placer.py and routing/rows.py), kept for comparison
GENERATORS = ("2", "1")
DEFAULT_GENERATOR = "2"


def specs(names: list[str] | None = None, cells_dir: Path = CELLS) -> list[Spec]:
    out = []
    for sch in sorted(cells_dir.glob("*.sch")):
        if cells_dir == CASES and sch.name.startswith("bad_"):
            continue                     # the bad-input cases are for the schematic tests
        text = sch.read_text()
        for drive, params in drives(text, sch).items():
            out.append(Spec(sch, drive, tuple(sorted(params.items())), xschem.kind(text), xschem.family(text)))
    seen: dict[str, Path] = {}
    for s in out:
        if s.name in seen:
            raise SchematicError(f"{s.sch}: cell {s.name} is also drawn from {seen[s.name]}")
        seen[s.name] = s.sch
    if names:
        known = {s.name for s in out}
        bad = [n for n in names if n not in known]
        if bad:
            raise SystemExit(f"unknown cell(s): {', '.join(bad)}; known: {', '.join(sorted(known))}")
        out = [s for s in out if s.name in names]
    return out


def build_cell(spec: Spec, build: Path = BUILD, gen: str = DEFAULT_GENERATOR) -> CellResult:
    """Stage 1: generate, save, extract, LVS.  DRC comes in context (stage 2)."""
    res = CellResult(spec.name)
    work = cell_dir(spec.name, build)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    t = time.perf_counter()
    try:
        _build(spec, work, res, gen)
    except Exception as e:  # the cell fails, the build goes on
        res.error = f"{type(e).__name__}: {e}"
        if isinstance(e, gen2.RoutingError):
            res.solver_work = round(e.work, 3)       # the search that found no routing
        (work / "error.txt").write_text(traceback.format_exc())
    res.seconds["total"] = round(time.perf_counter() - t, 2)
    return res


def check_cell(res: CellResult, widths: dict[str, int], build: Path = BUILD, klayout: bool = True) -> CellResult:
    """Stage 2: DRC of the cell placed between two tap cells; then the verdict."""
    work = cell_dir(res.name, build)
    t = time.perf_counter()
    if not res.error and res.lvs_match:
        try:
            cr = context.check(f"ctx_{res.name}", context.between_taps(res.name, widths), widths,
                               [cell_dir(context.TAP, build), work], work / "ctx", klayout)
            res.magic_drc, res.magic_why = cr.magic_drc, cr.magic_why
            res.untied_wells = cr.untied_wells
            res.klayout_drc, res.klayout_rules = cr.klayout_drc, cr.klayout_rules
        except Exception as e:
            res.error = f"{type(e).__name__}: {e}"
            (work / "error.txt").write_text(traceback.format_exc())
    res.seconds["in_place"] = round(time.perf_counter() - t, 2)
    return finish(res, work, klayout)


def finish(res: CellResult, work: Path, klayout: bool = True) -> CellResult:
    res.ok = (not res.error and res.magic_drc == 0 and res.lvs_match and not res.untied_wells
              and (res.klayout_drc == 0 or not klayout))
    if not res.ok:             # never leave a layout that failed a check
        for p in list(work.glob("*.mag")) + list(work.glob("*.gds")):
            p.unlink()
    (work / "result.json").write_text(json.dumps(asdict(res), indent=1, sort_keys=True))
    return res


def netlist(spec: Spec, work: Path) -> Circuit:
    """The schematic's netlist at this drive (``<cell>_ref.spice`` in ``work``), parsed."""
    text = xschem.lvs_netlist(spec.sch, work)
    ref = xschem.instantiate(text, dict(spec.params), spec.name)
    (work / f"{spec.name}_ref.spice").write_text(ref)
    return parse(ref, dict(spec.params), spec.sch,
                 required_ports=special.REQUIRED_PORTS.get(spec.kind, P.POWER_PINS),
                 row_budget=spec.kind != "decap")      # layout/decap.py checks its devices itself


def layout(spec: Spec, circ: Circuit, gen: str = DEFAULT_GENERATOR) -> tuple[Layout, int, "gen2.Result | None"]:
    """The cell's layout, its diffusion breaks and generator v2's result (None when another
    drawer made it)."""
    if spec.kind == "decap":
        # li1 only below the rails, so that a flow may insert it after routing
        return decap.draw(circ, int(spec.drive.lstrip("Xx"))), 0, None
    if spec.kind == "diode":
        return diode.draw(circ, int(spec.drive.lstrip("Xx"))), 0, None
    if spec.kind in GENERATED and gen == "2":
        # cells of the M1 row (inv, buf, tie, decode gates) and every library cell (and every
        # cell staged for the library) always get their pins' via1 pads: a block router needs
        # them (issue 17); a test circuit of tests/cases of another kind may be drawn without
        library_cell = spec.sch.resolve().parent in (CELLS.resolve(), STAGED.resolve())
        g2 = gen2.generate(circ, pads_required=spec.kind in PADS_REQUIRED or library_cell)
        return g2.layout, g2.placement.breaks, g2
    if spec.kind in GENERATED:
        pl = place(circ)
        return draw(circ, pl, route(pl)), pl.breaks, None
    if spec.kind in special.KINDS:
        return special.draw_special(spec.kind, circ, int(spec.drive.lstrip("Xx"))), 0, None
    raise SchematicError(f"{spec.sch}: unknown knit_kind '{spec.kind}' "
                         f"(one of {', '.join(GENERATED + special.KINDS + ('decap', 'diode'))})")


def _build(spec: Spec, work: Path, res: CellResult, gen: str = DEFAULT_GENERATOR) -> None:
    n = spec.name
    t0 = time.perf_counter()
    circ = netlist(spec, work)
    res.devices = len(circ.devices)
    lay, res.breaks, g2 = layout(spec, circ, gen)
    if g2 is not None:
        res.pin_pads = g2.pin_pads
        res.seconds["place_route"] = g2.seconds
        res.solver_work = g2.work
    res.width, res.height = lay.width, lay.height
    record(spec, circ, lay).write(work)
    (work / "layout.json").write_text(lay.to_json())
    t1 = time.perf_counter()
    script = magic.paint_script(lay) + [f"save {n}.mag"]
    script += magic.check_script(n, f"{n}_lvs.spice", f"{n}_pex.spice", f"{n}.gds")
    mr = magic_tool.run(script, work, "build")
    if not (work / f"{n}.mag").is_file() or not (work / f"{n}.gds").is_file():
        raise RuntimeError(f"Magic wrote no .mag/GDS (see build.log): {mr.log[-300:]}")
    res.magic_drc_alone = mr.drc_count
    t2 = time.perf_counter()
    lv = lvs.run(n, work / f"{n}_lvs.spice", work / f"{n}_ref.spice", work / "lvs.txt")
    res.lvs, res.lvs_match = lv.detail, lv.match
    t3 = time.perf_counter()
    res.seconds.update(generate=round(t1 - t0, 2), magic=round(t2 - t1, 2), lvs=round(t3 - t2, 2))


def record(spec: Spec, circ: Circuit, lay: Layout | None) -> CellRecord:
    """What the later stages need to know of a cell, from its schematic and layout.

    Without a layout (a pre-layout record, see ``prelayout``) the geometry fields are 0.
    A generator test circuit (tests/cases) is checked for its layout only (DRC, LVS):
    a behaviour the views could not describe leaves it without function and arcs."""
    try:
        bh = behaviour.analyze(circ, xschem.clock(spec.sch.read_text()))
    except SchematicError:
        if spec.sch.resolve().parent != CASES.resolve():
            raise
        fn = function.evaluate(circ)
        bh = behaviour.Behaviour(fn, {}, [])
    fn = bh.function
    direction = {"I": "input", "O": "output"}
    return CellRecord(
        name=spec.name, kind=spec.kind, drive=spec.drive, lef_class=lay.lef_class if lay else "CORE",
        width_um=lay.width / 1000 if lay else 0.0, height_um=lay.height / 1000 if lay else 0.0,
        area_um2=round(lay.width * lay.height / 1e6, 4) if lay else 0.0,
        ports=[Port(p, direction.get(circ.directions.get(p), "inout")) for p in circ.ports],
        inputs=fn.inputs, outputs=fn.outputs,
        function=bh.outputs_fn,
        arcs=bh.arcs,
        truth_table=[(k, tuple(v[o] for o in fn.outputs)) for k, v in sorted(fn.table.items())],
        latch=bh.latch, three_state=bh.three_state)


def prelayout(spec: Spec, out: Path) -> Path:
    """A pre-layout cell folder: the schematic's netlist (``<cell>_sch.spice``) and cell.json,
    which characterization and the vector checks take in place of a built cell."""
    n = spec.name
    out.mkdir(parents=True, exist_ok=True)
    text = xschem.lvs_netlist(spec.sch, out)
    ref = xschem.instantiate(text, dict(spec.params), n)
    ref = "\n".join(ln for ln in ref.splitlines() if not ln.startswith("** sch_path")) + "\n"
    (out / f"{n}_sch.spice").write_text(ref)
    circ = parse(ref, dict(spec.params), spec.sch)
    record(spec, circ, None).write(out)
    return out


def build_all(names=None, jobs: int = cores(), build: Path = BUILD, klayout: bool = True,
              array: bool | None = None, out=sys.stdout, cells_dir: Path = CELLS,
              array_name: str = "knit_array", gen: str = DEFAULT_GENERATOR) -> tuple[list[CellResult], context.ContextResult | None]:
    todo = specs(names, cells_dir)
    tap = next((s for s in specs() if s.name == context.TAP), None)
    print(f"building {len(todo)} cells on {jobs} cores", file=out, flush=True)
    # the tap cell frames every other cell in its DRC, so it is built first
    tap_res = build_cell(tap, build, gen) if tap else None
    widths = {context.TAP: tap_res.width} if tap_res else {}
    results: dict[str, CellResult] = {}
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        stage1 = [ex.submit(build_cell, s, build, gen) for s in todo if s.name != context.TAP]
        for i, f in enumerate(as_completed(stage1), 1):    # progress: generation is the long step
            r = f.result()
            print(f"  generated {i}/{len(stage1)}: {r.name} ({r.seconds.get('total', 0):.0f} s"
                  f"{', ' + r.error[:60] if r.error else ''})", file=out, flush=True)
        built = [tap_res] + [f.result() for f in stage1] if tap_res else [f.result() for f in stage1]
        widths.update({r.name: r.width for r in built if not r.error})
        # the tap was rebuilt whatever was asked: it is checked too, or its folder would be
        # left without a verdict (and the library without its tap)
        stage2 = [ex.submit(check_cell, r, widths, build, klayout) for r in built
                  if r.name in {s.name for s in todo} | {context.TAP}]
        for i, f in enumerate(as_completed(stage2), 1):
            r = f.result()
            results[r.name] = r
            print(f"[{i:2d}/{len(stage2)}] {r.line()}", file=out, flush=True)
    arr = None
    if array if array is not None else not names:
        good = sorted(r.name for r in results.values() if r.ok)
        print(f"abutment array of {len(good)} cells ...", file=out, flush=True)
        arr = context.check(array_name, context.abutment_array(good, widths), widths,
                            [cell_dir(c, build) for c in sorted(set(good) | {context.TAP})],
                            build / array_name.removeprefix("knit_"), klayout)
        print(f"abutment array: magic DRC {arr.magic_drc}  klayout DRC {arr.klayout_drc}"
              f"  {arr.magic_why or ''} {arr.klayout_rules or ''}", file=out, flush=True)
    return sorted(results.values(), key=lambda r: r.name), arr


def add_arguments(p) -> None:
    p.add_argument("cells", nargs="*", help="cell names (default: all)")
    p.add_argument("-j", "--jobs", type=int, default=cores())
    p.add_argument("--no-klayout", action="store_true", help="skip the KLayout deck (faster iteration)")
    p.add_argument("--cases", action="store_true", help="build the generator test circuits of tests/cases")
    p.add_argument("--staged", action="store_true", help="build the schematics staged for the library in cells_m2/")
    p.add_argument("--gen", choices=GENERATORS, default=DEFAULT_GENERATOR,
                   help=f"in-cell generator of logic cells (default: {DEFAULT_GENERATOR})")


def run(args) -> int:
    # the test circuits and the staged schematics build apart (build/cases, build/staged), so
    # that no view ever takes them for library cells
    where, cells_dir, array = ((CASES_BUILD, CASES, "knit_cases_array") if args.cases else
                               (STAGED_BUILD, STAGED, "knit_staged_array") if args.staged else
                               (BUILD, CELLS, "knit_array"))
    res, arr = build_all(args.cells or None, args.jobs, build=where, klayout=not args.no_klayout,
                         cells_dir=cells_dir, array_name=array, gen=args.gen)
    bad = [r for r in res if not r.ok]
    print(f"{len(res) - len(bad)}/{len(res)} cells clean", flush=True)
    return 1 if bad or (arr and not arr.ok) else 0
