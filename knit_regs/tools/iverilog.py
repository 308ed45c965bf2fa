"""Icarus Verilog: compile sources and run the simulation, returning what it printed."""
from __future__ import annotations

from pathlib import Path

from . import run


def simulate(sources: list[Path], work: Path, defines: tuple[str, ...] = (), specify: bool = False) -> str:
    """``specify``: the models' specify blocks give the delays (iverilog -gspecify)."""
    work.mkdir(parents=True, exist_ok=True)
    exe = work / "sim.vvp"
    run("iverilog", [*(["-gspecify"] if specify else []), *(f"-D{d}" for d in defines), "-o", exe, *sources],
        check=True)
    return run("vvp", [exe], check=True).stdout
