"""OpenROAD-flow-scripts: its Makefile at $FLOW_HOME, run with a platform and a
work folder outside the installation (PLATFORM_HOME, WORK_HOME)."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

from ..tech import kit
from . import run as _run


def flow_home() -> Path:
    fh = os.environ.get("FLOW_HOME")
    if not fh or not (Path(fh) / "Makefile").is_file():
        raise kit.ToolError("FLOW_HOME is not set or holds no OpenROAD-flow-scripts Makefile")
    return Path(fh)


def make_args(config: Path, platform_home: Path, work_home: Path, cores: int, target: str = "") -> list[str]:
    """Arguments of `make` for one design: the README's one command."""
    args = ["-C", flow_home(), f"DESIGN_CONFIG={config.resolve()}", f"PLATFORM_HOME={platform_home.resolve()}",
            f"WORK_HOME={work_home.resolve()}", f"NUM_CORES={cores}"]
    return [str(a) for a in args] + ([target] if target else [])


def run(config: Path, platform_home: Path, work_home: Path, cores: int, log: Path,
        timeout: float = 1800, target: str = "") -> subprocess.CompletedProcess:
    return _run("make", make_args(config, platform_home, work_home, cores, target), timeout=timeout, log=log,
                env={"PDK_ROOT": str(kit.pdk_root())})
