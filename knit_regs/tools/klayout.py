"""KLayout in batch: the kit's DRC deck, and the project's pya scripts
(XOR against the kit, PNG rendering).  KLayout's Python module is not
importable from plain python3, so scripts run inside ``klayout -b``."""
from __future__ import annotations

import subprocess
from pathlib import Path

from ..tech import kit
from . import run


def script(path: Path, variables: dict[str, str], timeout: float = 600, gui: bool = False,
           what: str = "script") -> subprocess.CompletedProcess:
    """Run a KLayout script with ``-rd name=value`` variables; a non-zero exit raises.

    ``gui`` starts KLayout without a window but with its view classes (-zz),
    which rendering needs; otherwise batch mode (-b)."""
    args = ["-zz" if gui else "-b", "-r", path]
    for k, v in variables.items():
        args += ["-rd", f"{k}={v}"]
    p = run("klayout", args, timeout=timeout)
    if p.returncode != 0:
        raise RuntimeError(f"KLayout {what} failed (rc {p.returncode}): {(p.stdout + p.stderr).strip()[-500:]}")
    return p


def drc(gds: Path, top: str, report: Path, threads: int = 1, timeout: float = 600) -> Path:
    """The kit deck with FEOL, BEOL and off-grid on (every group is off by
    default); returns the report database, which the caller counts."""
    report = report.resolve()       # the deck resolves a relative report path against the GDS folder
    report.unlink(missing_ok=True)
    p = run("klayout", ["-b", "-r", kit.klayout_drc_deck(),
                        "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
                        "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "floating_met=0",
                        "-rd", f"thr={threads}"], timeout=timeout)
    if not report.is_file():
        raise RuntimeError(f"{top}: KLayout DRC wrote no report ({(p.stdout + p.stderr)[-300:]})")
    return report
