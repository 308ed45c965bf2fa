"""DRC with the kit's KLayout deck (sky130A_mr.drc), FEOL, BEOL and off-grid on.

The error count comes from the report database, never from the exit code.
"""
from __future__ import annotations

import collections
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from ..tools import klayout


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
    report = klayout.drc(gds, top, report, threads)
    by_rule = count(report)
    return KlayoutDrcResult(top, sum(by_rule.values()), by_rule, report)
