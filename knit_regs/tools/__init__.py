"""The one place where the flow starts an external tool.

``run`` starts a tool found on PATH (a clear ToolError names a missing one),
and optionally writes what it printed to a log file.  One module per tool
beside this file knows that tool's command line and how to read its verdict.
"""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from ..tech.kit import ToolError

__all__ = ["ToolError", "cores", "run", "which"]


def which(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise ToolError(f"the tool '{name}' is not on PATH")
    return path


def cores() -> int:
    """Cores this process may run on (respects taskset and CI cgroups' affinity)."""
    return len(os.sched_getaffinity(0)) or 1


# A niced process (a background stage, tools/background.py) waits for the cores the foreground
# leaves it, so its tools' timeouts stretch by this factor: a timeout guards against a hung
# tool, never judges a result, and must not fire on a run that is only waiting its turn.
NICED_PATIENCE = 20


def patience() -> float:
    """How much longer than asked a tool may run in this process (NICED_PATIENCE when niced)."""
    return NICED_PATIENCE if os.nice(0) > 0 else 1.0


def run(tool: str, args: list[str], *, cwd: Path | None = None, timeout: float = 600,
        log: Path | None = None, env: dict[str, str] | None = None,
        check: bool = False) -> subprocess.CompletedProcess:
    """Run ``tool args`` and capture its output (text).  ``log`` gets stdout and
    stderr; ``check`` raises a RuntimeError naming the tool and its last words."""
    full_env = dict(os.environ, **(env or {}))
    p = subprocess.run([which(tool), *map(str, args)], cwd=cwd, capture_output=True, text=True,
                       timeout=timeout * patience(), env=full_env)
    if log is not None:
        Path(log).write_text(p.stdout + (p.stderr and "\n--- stderr ---\n" + p.stderr))
    if check and p.returncode != 0:
        raise RuntimeError(f"{tool} failed (rc {p.returncode}): {(p.stdout + p.stderr).strip()[-500:]}")
    return p
