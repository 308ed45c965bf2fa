"""Where the kit's files are; a clear error when the kit is missing.

The tools themselves are started from knit_regs/tools/."""
from __future__ import annotations

import os
import re
from pathlib import Path

from .. import paths


class ToolError(RuntimeError):
    """A tool or kit file that the flow needs is missing."""


KIT = "sky130A"


def pdk_root() -> Path:
    """$PDK_ROOT, which must hold the kit: Magic would exit silently without it, so the
    error names the folder looked in and what it holds instead."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError(f"PDK_ROOT is not set (the folder that holds {KIT})")
    if not (Path(root) / KIT).is_dir():
        raise ToolError(f"PDK_ROOT={root} has no {KIT} (it holds: {_kits(Path(root))})")
    return Path(root)


def _kits(root: Path) -> str:
    if not root.is_dir():
        return "nothing, not a folder"
    return ", ".join(sorted(p.name for p in root.iterdir() if p.is_dir())) or "no folder"


def sky130a() -> Path:
    return pdk_root() / KIT


def magicrc() -> Path:
    return sky130a() / "libs.tech/magic/sky130A.magicrc"


def magic_tech() -> Path:
    return sky130a() / "libs.tech/magic/sky130A.tech"


def klayout_drc_deck() -> Path:
    return sky130a() / "libs.tech/klayout/drc/sky130A_mr.drc"


def netgen_setup() -> Path:
    return sky130a() / "libs.tech/netgen/sky130A_setup.tcl"


def xschemrc() -> Path:
    return sky130a() / "libs.tech/xschem/xschemrc"


def spice_lib() -> Path:
    """The combined (continuous) model library: loads several times faster."""
    return sky130a() / "libs.tech/combined/sky130.lib.spice"


def section_lib(section: str) -> Path:
    """One section (tt, ss, ff, ...) of the kit's combined model library, copied line for line
    into build/models/ with its includes made absolute, for a deck's ``.lib <file> <section>``.
    ngspice reads the includes of every section of a .lib file before it keeps one: about 5 s
    a process for the combined library, against a quarter of a second for the same section
    alone, which holds the same models, so a deck gives the same numbers either way."""
    src = spice_lib()
    if not src.is_file():
        raise ToolError(f"the kit's combined model library is missing: {src}")
    m = re.search(rf"^\.lib {re.escape(section)}\s*\n.*?^\.endl {re.escape(section)}[ \t]*$", src.read_text(),
                  re.M | re.S)
    if not m:
        raise ToolError(f"{src}: no section '{section}'")
    text = re.sub(r"^(\.include\s+)(\S+)", lambda k: f"{k.group(1)}{src.parent / k.group(2)}", m.group(0),
                  flags=re.M) + "\n"
    out = paths.BUILD / "models" / f"sky130_{section}.lib.spice"
    if not out.is_file() or out.read_text() != text:      # runs in parallel write it at once
        out.parent.mkdir(parents=True, exist_ok=True)
        tmp = out.with_name(f"{out.name}.{os.getpid()}")
        tmp.write_text(text)
        os.replace(tmp, out)
    return out


def tech_lef() -> Path:
    """The kit's sky130 technology LEF (layers, vias) that OpenROAD reads first."""
    cands = [sky130a() / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"]
    flow = os.environ.get("FLOW_HOME")
    if flow:
        cands.append(Path(flow) / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef")
    for c in cands:
        if c.is_file():
            return c
    raise ToolError("no sky130 technology LEF found (looked in the kit's sky130_fd_sc_hd/techlef)")
