"""OpenROAD in batch on a Tcl script, its output into a log."""
from __future__ import annotations

import subprocess
from pathlib import Path

from . import run as _run


def run(tcl: Path, cwd: Path, log: Path, timeout: float = 1200) -> subprocess.CompletedProcess:
    return _run("openroad", ["-no_init", "-no_splash", "-exit", tcl], cwd=cwd, timeout=timeout, log=log)
