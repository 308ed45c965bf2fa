"""DRC with the kit's KLayout deck (sky130A_mr.drc), FEOL, BEOL and off-grid on.

Every rule group of the deck is off by default, so the groups are named
explicitly; the error count comes from the report database, not the exit code.
"""
from __future__ import annotations

import collections
import subprocess
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from ..tech import kit


@dataclass
class KlayoutDrcResult:
    cell: str
    total: int
    by_rule: dict[str, int] = field(default_factory=dict)
    report: Path | None = None


def count(lyrdb: Path) -> dict[str, int]:
    root = ET.parse(lyrdb).getroot()
    items = root.find("items")
    if items is None:
        return {}
    c = collections.Counter(it.findtext("category").strip("'") for it in items.findall("item"))
    return dict(sorted(c.items()))


def run(gds: Path, top: str, report: Path, threads: int = 1) -> KlayoutDrcResult:
    report = report.resolve()       # the deck resolves a relative report path against the GDS folder
    report.unlink(missing_ok=True)
    cmd = [kit.tool("klayout"), "-b", "-r", str(kit.klayout_drc_deck()),
           "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "floating_met=0",
           "-rd", f"thr={threads}"]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=600)
    if not report.is_file():
        raise RuntimeError(f"{top}: KLayout DRC wrote no report ({(p.stdout + p.stderr)[-300:]})")
    by_rule = count(report)
    return KlayoutDrcResult(top, sum(by_rule.values()), by_rule, report)
