"""Magic in batch: run a Tcl script with the kit's magicrc and read the DRC
lines that the project's ``knit_drc`` procedure prints."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..tech import kit
from . import run as _run

# full DRC of the loaded top cell; prints the count and every rule with its box count
DRC_PROC = r"""
proc knit_drc {} {
  drc style drc(full)
  drc on
  select top cell
  drc check
  drc catchup
  set n [drc list count total]
  if {$n eq ""} {set n 0}
  puts "KNIT_DRC_COUNT $n"
  foreach {msg boxes} [drc listall why] { puts "KNIT_DRC_WHY [llength $boxes] $msg" }
}
"""


@dataclass
class MagicResult:
    log: str
    drc_count: int              # -1 when the script printed no count
    drc_why: list[tuple[int, str]]


def run(script_lines: list[str], cwd: Path, tag: str, timeout: float = 300) -> MagicResult:
    """Run Magic on ``cwd/<tag>.tcl``; the log goes to ``cwd/<tag>.log``.

    Magic exits silently with rc 0 when PDK_ROOT is wrong, so the kit is
    checked first and callers check for the files they expect."""
    cwd.mkdir(parents=True, exist_ok=True)
    script = cwd / f"{tag}.tcl"
    script.write_text("\n".join(script_lines + ["quit -noprompt"]) + "\n")
    p = _run("magic", ["-dnull", "-noconsole", "-rcfile", kit.magicrc(), script.name], cwd=cwd,
             timeout=timeout, env={"PDK_ROOT": str(kit.pdk_root())})
    log = p.stdout + p.stderr
    (cwd / f"{tag}.log").write_text(log)
    m = re.search(r"KNIT_DRC_COUNT (\d+)", log)
    why = [(int(a), b) for a, b in re.findall(r"KNIT_DRC_WHY (\d+) (.*)", log)]
    return MagicResult(log, int(m.group(1)) if m else -1, why)
