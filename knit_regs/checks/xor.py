"""Rule "no cell of ours equals a kit cell": XOR our GDS against sky130_fd_sc_hd/hdll.

One KLayout batch process (the pya script xor_kit.py next to this file) reads
both kit libraries and all of our cells, and XORs layers diff 65/20, poly 66/20,
li1 67/20 and met1 68/20.

Which kit cells are compared: size is the abutment box (prBoundary: 235/4 as Magic
writes it in our GDS, 236/0 in the kit's GDS; else areaid.standardc 81/4) width
and height.  Our cells are 2.04 um tall and the kit's 2.72 um, so with different
heights NO kit cell can be of the same size and the same-size comparison alone
would compare nothing.  Therefore every kit cell of the same abutment WIDTH is
compared, irrespective of height, with both abutment boxes aligned at the
origin (lower-left corner).  A pair is identical when the XOR is empty on all
four layers; the check passes when no compared pair is identical.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from ..tech import kit
from ..tech.layers import ABUTMENT_GDS, XOR_LAYERS
from ..tools import klayout

SCRIPT = Path(__file__).with_name("xor_kit.py")
LAYERS = tuple(XOR_LAYERS)
# the layer tables, as the pya script reads them: name:layer/datatype,...
_LAYER_ARGS = {"layers": ",".join(f"{n}:{l}/{d}" for n, (l, d) in XOR_LAYERS.items()),
               "boundary": ",".join(f"{l}/{d}" for l, d in ABUTMENT_GDS)}
LIBS = ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")


@dataclass
class Pair:
    kit: str
    lib: str
    same_size: bool                  # same width AND height (impossible at 2.04 vs 2.72 um)
    areas: dict[str, float]          # XOR area per layer, um^2

    @property
    def area(self) -> float:
        return sum(self.areas.values())

    @property
    def identical(self) -> bool:
        return all(a == 0 for a in self.areas.values())


@dataclass
class XorResult:
    cell: str
    gds: Path
    width: float                     # um, abutment box
    height: float
    pairs: list[Pair] = field(default_factory=list)

    @property
    def compared(self) -> int:
        return len(self.pairs)

    @property
    def same_size(self) -> int:
        return sum(p.same_size for p in self.pairs)

    @property
    def closest(self) -> Pair | None:
        return min(self.pairs, key=lambda p: p.area, default=None)

    @property
    def min_area(self) -> float | None:
        c = self.closest
        return None if c is None else c.area

    @property
    def identical(self) -> list[Pair]:
        return [p for p in self.pairs if p.identical]

    @property
    def any_layer_empty(self) -> list[Pair]:
        """Pairs with at least one layer whose XOR is empty (informative only)."""
        return [p for p in self.pairs if any(a == 0 for a in p.areas.values())]

    @property
    def ok(self) -> bool:
        return not self.identical

    def line(self) -> str:
        c = self.closest
        near = "-" if c is None else f"{c.area:.4f} um^2 ({c.kit})"
        return (f"{self.cell:24s} {'ok  ' if self.ok else 'FAIL'}  {self.width:.2f}x{self.height:.2f} um  "
                f"compared {self.compared:3d} (same size {self.same_size})  min XOR {near}  "
                f"identical {len(self.identical)}")


def lib_gds(lib: str) -> Path:
    """The kit's GDS of `lib`: $PDK_ROOT/sky130A/libs.ref/<lib>/gds, else $PDK_ROOT/<lib>/gds
    (this machine's kit keeps sky130_fd_sc_hdll beside sky130A, not in libs.ref)."""
    cands = [kit.sky130a() / f"libs.ref/{lib}/gds/{lib}.gds", kit.pdk_root() / f"{lib}/gds/{lib}.gds"]
    for c in cands:
        if c.is_file():
            return c
    raise kit.ToolError(f"no GDS of {lib} in the kit (looked at {', '.join(map(str, cands))})")


def kit_gds() -> list[Path]:
    return [lib_gds(lib) for lib in LIBS]


def _klayout(args: dict[str, str], what: str) -> None:
    klayout.script(SCRIPT, {**_LAYER_ARGS, **args}, what=what)


def extract_kit_cell(cell: str, dst: Path, lib: str = "sky130_fd_sc_hd") -> Path:
    """Copy one kit cell into its own GDS `dst` (top cell = `cell`)."""
    src = lib_gds(lib)
    _klayout({"extract": cell, "src": str(src), "dst": str(dst.resolve())}, f"extract {cell}")
    return dst


def xor_against_kit(gds_paths: list[Path], work: Path) -> list[XorResult]:
    """XOR each GDS (top cell = file stem, or its only top cell) against the kit; write work/xor.txt."""
    work.mkdir(parents=True, exist_ok=True)
    ours = work / "xor_ours.txt"
    out = work / "xor.json"
    ours.write_text("".join(f"{Path(p).resolve()}\n" for p in gds_paths))
    out.unlink(missing_ok=True)
    _klayout({"ours": str(ours.resolve()), "kit": ";".join(str(p) for p in kit_gds()),
              "out": str(out.resolve())}, "XOR")
    results = []
    for r in json.loads(out.read_text()):
        results.append(XorResult(
            r["cell"], Path(r["path"]), r["width_nm"] / 1000, r["height_nm"] / 1000,
            [Pair(p["kit"], p["lib"], p["same_size"], p["areas"]) for p in r["pairs"]]))
    bad = [r for r in results if not r.ok]
    lines = [f"# XOR vs {', '.join(LIBS)}; layers {', '.join(LAYERS)}; kit cells of the same abutment width, "
             "aligned at the origin (no kit cell has our 2.04 um height)",
             *(r.line() for r in results),
             f"# {'PASS' if not bad else 'FAIL'}: {len(bad)} of {len(results)} cells identical to a kit cell"]
    (work / "xor.txt").write_text("\n".join(lines) + "\n")
    return results
