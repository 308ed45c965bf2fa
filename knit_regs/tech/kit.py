"""Where the kit's files are; a clear error when the kit is missing.

The tools themselves are started from knit_regs/tools/."""
from __future__ import annotations

import os
from pathlib import Path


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
