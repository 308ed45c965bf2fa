"""xschem in batch: the LVS netlist of a schematic, with the kit's xschemrc."""
from __future__ import annotations

from pathlib import Path

from ..tech import kit
from . import run


def lvs_netlist(sch: Path, out_dir: Path, name: str) -> tuple[Path, str]:
    """Write ``out_dir/name`` (lvs_netlist 1: one .subckt, kit device names);
    return its path and what xschem printed.

    xschem keeps its state in $HOME/.xschem and, without a HOME it can write, writes no
    netlist and says nothing; many runs starting together race to create that folder.
    So each run gets its own HOME inside its run folder, whatever the caller's HOME is."""
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / name
    target.unlink(missing_ok=True)
    home = out_dir / "xschem_home"
    home.mkdir(exist_ok=True)
    p = run("xschem", ["-n", "-s", "-q", "-x", "--rcfile", kit.xschemrc(), "--tcl", "set lvs_netlist 1",
                       "-o", out_dir.resolve(), "-N", name, sch.resolve()], timeout=60,
            env={"HOME": str(home.resolve())})
    return target, (p.stderr or p.stdout).strip()
