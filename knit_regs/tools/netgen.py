"""netgen LVS and the one reader of its verdict.

netgen's exit code is 0 whatever the result, so the verdict comes from its
report: a match is "Circuits match uniquely." with no property errors.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..tech import kit
from . import run as _run


@dataclass
class Verdict:
    match: bool
    detail: str                        # the last "Final result" line (+ property errors)
    devices: tuple[int, int] = (0, 0)  # circuit 1, circuit 2 (the top level)
    nets: tuple[int, int] = (0, 0)


def verdict(text: str, counts_text: str = "") -> Verdict:
    """The verdict of a report; device and net counts from the report and
    ``counts_text`` (netgen prints the top-level counts, not always into the report)."""
    unique = "Circuits match uniquely." in text
    props = "Property errors were found." in text
    finals = [ln.strip() for ln in text.splitlines() if ln.startswith("Final result")]
    detail = (finals[-1] if finals else "no final result") + (" (property errors)" if props else "")
    both = text + counts_text
    dev = re.findall(r"Circuit 1 contains (\d+) devices, Circuit 2 contains (\d+) devices", both)
    net = re.findall(r"Circuit 1 contains (\d+) nets,\s+Circuit 2 contains (\d+) nets", both)
    return Verdict(unique and not props, detail,
                   tuple(map(int, dev[-1])) if dev else (0, 0), tuple(map(int, net[-1])) if net else (0, 0))


def lvs(layout: tuple[Path, str], schematic: tuple[Path, str], out: Path, timeout: float = 120) -> Verdict:
    """Compare (netlist, cell) pairs with the kit's setup; the report goes to ``out``."""
    out.unlink(missing_ok=True)
    p = _run("netgen", ["-batch", "lvs", f"{layout[0]} {layout[1]}", f"{schematic[0]} {schematic[1]}",
                        kit.netgen_setup(), out], cwd=out.parent, timeout=timeout)
    return _read(out, p.stdout + p.stderr)


def lvs_script(tcl_lines: list[str], out: Path, log: Path, timeout: float = 600) -> Verdict:
    """Run netgen on a Tcl script (for netlists read in several formats) whose lvs writes ``out``."""
    out.unlink(missing_ok=True)
    tcl = out.with_suffix(".tcl")
    tcl.write_text("\n".join(tcl_lines) + "\n")
    p = _run("netgen", ["-batch", "source", tcl], cwd=out.parent, timeout=timeout, log=log)
    return _read(out, p.stdout)


def _read(out: Path, printed: str) -> Verdict:
    if not out.is_file():
        return Verdict(False, f"netgen wrote no report: {printed.strip()[-300:]}")
    return verdict(out.read_text(), printed)
