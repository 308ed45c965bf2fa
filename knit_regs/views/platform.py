"""`knit-regs platform`: the library as an OpenROAD-flow-scripts platform.

Writes build/platform/knit130/ from the committed sources in platform/knit130/
(config.mk.in, tapcell.tcl, pdn.tcl, setRC.tcl, fastroute.tcl) and the library:

  config.mk             flat and sectioned, the cell roles filled in from the LEF classes
  lef/knit_regs_merged.lef   the SITE and every MACRO in one file (ORFS reads TECH_LEF, then SC_LEF)
  lib/knit_regs__<corner>.lib   Liberty per corner (copies of lib/)
  gds/knit_regs.gds     every built cell in one GDS (KLayout merge of the cells' GDS)
  make_tracks.tcl       li1/met1 from the row template, met2..met5 the kit's grids

A user runs ORFS with PLATFORM=knit130 PLATFORM_HOME=<repo>/build/platform.
Output is deterministic: no dates; the merged GDS is a build output only.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from .. import paths
from ..checks import post_route
from ..tech import kit
from ..tech import template as T
from ..tools import klayout
from . import site

NAME = "knit130"
SRC = paths.PLATFORMS / NAME
OUT = paths.BUILD / "platform" / NAME
LIB = paths.LIB
CELL_LEF = f"{paths.LIBRARY}_merged.lef"
GDS = f"{paths.LIBRARY}.gds"

# power straps: met4 and met5 at the pitches of the kit's sky130hd grid, halved so
# that a block of ~30 um still gets two straps of each
M4_PITCH, M5_PITCH = 13.57, 13.6


def _macros(lef_text: str) -> dict[str, str]:
    """{name: CLASS} in LEF order."""
    return {name: cls for name, (cls, _) in post_route.lef_macros(lef_text).items()}


def roles(lef_text: str) -> dict[str, list[str]]:
    """Cell roles for config.mk, read from the library LEF (classes and names)."""
    m = _macros(lef_text)

    def family(f: str) -> list[str]:
        return sorted((n for n in m if re.fullmatch(rf"{T.PREFIX}{f}_\d+", n)),
                      key=lambda n: int(n.rsplit("_", 1)[1]))

    decaps, fills, taps = family("decap"), family("fill"), family("tap")
    spacers = [n for n in m if m[n] == "CORE SPACER"]
    if sorted(decaps + fills) != sorted(spacers):
        raise ValueError(f"spacer cells {spacers} are not exactly the decap and fill families")
    if not taps or not family("buf") or not family("tie"):
        raise ValueError("the library needs tap, buffer and tie cells for a platform")
    diodes = [n for n in m if m[n] == "CORE ANTENNACELL"]
    return {"fill": decaps[::-1] + fills[::-1], "dont_use": taps + decaps + fills,
            "tap": taps[:1], "tie": family("tie")[:1], "min_buf": family("buf")[:1],
            "cts_bufs": family("buf"), "diode": diodes}


def merged_lef(lef_text: str) -> str:
    """The library LEF with the SITE in front of the first MACRO."""
    site_block = site.site_lef().split("SITE ", 1)[1].split("END LIBRARY")[0].rstrip() + "\n\n"
    head, first, rest = lef_text.partition("MACRO ")
    if not first:
        raise ValueError("no MACRO in the library LEF")
    return head + "SITE " + site_block + first + rest


def config_mk(r: dict[str, list[str]]) -> str:
    text = (SRC / "config.mk.in").read_text()
    subs = {"TECH_LEF": str(kit.tech_lef()), "SITE": T.SITE_NAME, "TAP": r["tap"][0],
            "TIE": r["tie"][0], "MIN_BUF": r["min_buf"][0], "CTS_BUFS": " ".join(r["cts_bufs"]),
            "FILL_CELLS": " ".join(r["fill"]), "DONT_USE": " ".join(r["dont_use"])}
    return _fill(text, subs, "config.mk.in")


def _fill(text: str, subs: dict[str, str], where: str) -> str:
    for k, v in subs.items():
        text = text.replace(f"@{k}@", v)
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise ValueError(f"{where}: unfilled {sorted(set(left))}")
    return text


def pdn_tcl() -> str:
    return _fill((SRC / "pdn.tcl").read_text(), {
        "RAIL_WIDTH": f"{2 * T.RAIL_M1_HALF / 1000:.3f}",
        "M4_PITCH": f"{M4_PITCH:.3f}", "M4_OFFSET": f"{M4_PITCH / 2:.3f}",
        "M5_PITCH": f"{M5_PITCH:.3f}", "M5_OFFSET": f"{M5_PITCH / 2:.3f}"}, "pdn.tcl")


def tapcell_tcl() -> str:
    return _fill((SRC / "tapcell.tcl").read_text(), {"TAP_DISTANCE": f"{T.TAP_PITCH / 1000:g}"}, "tapcell.tcl")


MERGE_PY = """
import pya
merged = pya.Layout()
merged.dbu = 0.001
for path in files.split(","):
    src = pya.Layout()
    src.read(path)
    top = src.top_cell()
    merged.create_cell(top.name).copy_tree(top)
merged.write(out)
"""


def merge_gds(gds_files: list[Path], out: Path) -> Path:
    """One GDS holding every cell (each cell's own GDS, as Magic wrote it)."""
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    script = out.parent / "merge_gds.py"
    script.write_text(MERGE_PY)
    klayout.script(script, {"files": ",".join(str(g.resolve()) for g in gds_files), "out": str(out.resolve())},
                   timeout=300, what="GDS merge")
    script.unlink()
    if not out.is_file():
        raise RuntimeError(f"KLayout wrote no {out.name}")
    return out


def write(out: Path = OUT, lib: Path = LIB, cells: Path = paths.cells_root()) -> list[Path]:
    lef_text = (lib / paths.CELL_LEF.name).read_text()
    r = roles(lef_text)
    names = list(_macros(lef_text))
    gds = [cells / n / f"{n}.gds" for n in names]
    missing = [g.parent.name for g in gds if not g.is_file()]
    if missing:
        raise SystemExit(f"cells without a GDS in {cells}: {', '.join(missing)}; run `knit-regs build`")
    shutil.rmtree(out, ignore_errors=True)
    (out / "lef").mkdir(parents=True)
    (out / "lib").mkdir()
    files = {"config.mk": config_mk(r), "pdn.tcl": pdn_tcl(), "tapcell.tcl": tapcell_tcl(),
             "make_tracks.tcl": site.tracks_tcl(), f"lef/{CELL_LEF}": merged_lef(lef_text)}
    for f in ("setRC.tcl", "fastroute.tcl"):
        files[f] = (SRC / f).read_text()
    written = []
    for rel, text in files.items():
        (out / rel).write_text(text)
        written.append(out / rel)
    for lib_file in sorted(lib.glob(f"{paths.LIBRARY}__*.lib")):
        written.append(Path(shutil.copy(lib_file, out / "lib" / lib_file.name)))
    written.append(merge_gds(gds, out / "gds" / GDS))
    return written


def add_arguments(p) -> None:
    p.add_argument("--out", type=Path, default=OUT, help=f"platform folder (default: {OUT})")


def run(args) -> int:
    paths = write(args.out)
    print(f"ORFS platform {NAME}: {len(paths)} files in {args.out}")
    return 0
