"""Synthesis of a block's behavioural RTL onto our cells with Yosys.

abc maps onto every logic cell of the tt Liberty (the Liberty marks only the
physical cells dont_use, so nothing is excluded here); constants become
knit_tie_1 outputs; the netlist is written flat, without attributes or
expressions, as OpenROAD and netgen read it.

Latches and tri-state buses:
- ``tribuf`` turns ``s ? x : 'z`` into tri-state buffers before ``synth`` (whose
  optimisations would otherwise read the z as a don't-care and make it logic), and
  knit_tbuf_map.v (beside this file) maps them onto knit_rdtg1_1.
- ``dfflibmap`` maps the level-sensitive latches onto the Liberty's latch cells.
  Two of them implement the same positive latch (knit_dlatp_1, the D latch with an
  output buffer, and knit_webit_1, the write-enable bit whose output is its storage
  node), and dfflibmap picks one cell a latch type.  ``latch_dont_use`` therefore
  names, per module of the RTL, the latch cells that module's latches must not use:
  the design is synthesized with its hierarchy, dfflibmap runs once a listed module,
  then once more for the rest, and only then is it flattened.
- dfflibmap reads a copy of the Liberty in which an output function of one name is
  written without parentheses (``"(IQ)"`` -> ``"IQ"``, the same function): Yosys
  0.69's dfflibmap finds a latch cell's output by comparing the function's text with
  the latch's state variable, so with our writer's ``"(IQ)"`` it finds no latch cell
  at all ("D latches are not supported").  abc reads the Liberty itself.
- The wires of the flattened modules (names with a dot) are made internal, so that
  the netlist holds no escaped identifiers.
"""
from __future__ import annotations

import re
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .. import paths
from ..tech.corners import TYPICAL
from ..tools import yosys

LIBERTY = paths.liberty(TYPICAL.name)
TIE = "knit_tie_1"
TBUF_MAP = Path(__file__).resolve().parent / "knit_tbuf_map.v"


@dataclass
class SynthResult:
    netlist: Path
    cells: dict[str, int]          # master -> instances
    log: Path
    seconds: float

    @property
    def instances(self) -> int:
        return sum(self.cells.values())


def dfflibmap_liberty(liberty: Path, out: Path) -> Path:
    """The Liberty for dfflibmap: every output function of one name without parentheses."""
    out.write_text(re.sub(r'^(\s*function\s*:\s*)"\((\w+)\)"', r'\1"\2"', liberty.read_text(), flags=re.M))
    return out


def script(rtl: list[Path], top: str, liberty: Path, out: Path,
           latch_dont_use: dict[str, tuple[str, ...]] | None = None, ff_liberty: Path | None = None) -> str:
    """The Yosys script (one command a line); ``latch_dont_use``: module -> latch cells
    that dfflibmap must not give that module's latches; ``ff_liberty``: the Liberty that
    dfflibmap reads (dfflibmap_liberty; default ``liberty``)."""
    lib = liberty.resolve()
    fflib = (ff_liberty or liberty).resolve()
    per_module = [f"dfflibmap -liberty {fflib} " + " ".join(f"-dont_use {c}" for c in cells) + f" {module}"
                  for module, cells in (latch_dont_use or {}).items()]
    return "\n".join([
        *(f"read_verilog {p.resolve()}" for p in rtl),
        f"hierarchy -check -top {top}",
        "proc",
        "tribuf",
        f"synth -top {top}",
        *per_module,
        f"dfflibmap -liberty {fflib}",
        f"techmap -map {TBUF_MAP}",
        "flatten",
        "rename -hide w:*.*",
        f"abc -liberty {lib}",
        "setundef -zero",
        f"hilomap -hicell {TIE} HI -locell {TIE} LO",
        "opt_clean -purge",
        f"write_verilog -noattr -noexpr -nohex -nodec {out.resolve()}",
    ]) + "\n"


def cell_counts(netlist: str) -> dict[str, int]:
    """Instances per master of a Yosys netlist ("  <master> <name> (")."""
    return dict(sorted(Counter(re.findall(r"^\s*(knit_\w+)\s+\S+\s*\(", netlist, re.M)).items()))


def run(rtl: list[Path], top: str, work: Path, liberty: Path = LIBERTY,
        latch_dont_use: dict[str, tuple[str, ...]] | None = None) -> SynthResult:
    """Synthesize ``top`` from ``rtl`` into ``work``/<top>.v (``latch_dont_use``: see script)."""
    t = time.perf_counter()
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    out, ys, log = work / f"{top}.v", work / "synth.ys", work / "yosys.log"
    ff_lib = dfflibmap_liberty(liberty, work / "dfflibmap.lib")
    ys.write_text(script(rtl, top, liberty, out, latch_dont_use, ff_lib))
    yosys.run(ys, work, log)
    text = out.read_text()
    if re.search(r"^\s*assign\b", text, re.M):
        raise RuntimeError(f"Yosys left an assign in {out}; see {log}")
    left = sorted(set(re.findall(r"^\s*\\?(\$\w+)\s", text, re.M)))
    if left:      # a latch or tri-state buffer that no cell of the Liberty took
        raise RuntimeError(f"Yosys left internal cells {left} in {out}; see {log}")
    return SynthResult(out, cell_counts(text), log, round(time.perf_counter() - t, 2))
