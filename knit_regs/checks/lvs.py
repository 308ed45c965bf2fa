"""LVS of a cell: netgen compares Magic's extraction with the schematic's netlist
(tools/netgen.py reads the verdict)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..tools import netgen


@dataclass
class LvsResult:
    cell: str
    match: bool
    detail: str
    report: Path


def _subckt(path: Path) -> tuple[list[str], int]:
    """Pins and device count of the one .subckt in a netlist."""
    pins, devices = [], 0
    for ln in path.read_text().splitlines():
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            pins = t[2:]
        elif t and t[0][0] in "XMxm":
            devices += 1
    return pins, devices


def run(cell: str, layout_spice: Path, schematic_spice: Path, out: Path) -> LvsResult:
    out.unlink(missing_ok=True)
    ref_pins, ref_devs = _subckt(schematic_spice)
    if ref_devs == 0:
        # netgen will not compare circuits without devices (taps, fillers): the
        # layout must then have no devices either and the same pins
        lay_pins, lay_devs = _subckt(layout_spice)
        ok = lay_devs == 0 and sorted(lay_pins) == sorted(ref_pins)
        detail = (f"no devices; pins {' '.join(sorted(ref_pins))} " + ("match" if ok else
                  f"differ: layout {' '.join(sorted(lay_pins))}, {lay_devs} devices"))
        out.write_text(detail + "\n")
        return LvsResult(cell, ok, detail, out)
    v = netgen.lvs((layout_spice, cell), (schematic_spice, cell), out)
    return LvsResult(cell, v.match, v.detail, out)
