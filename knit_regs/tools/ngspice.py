"""ngspice in batch, with the project's .spiceinit beside every deck."""
from __future__ import annotations

import subprocess
from pathlib import Path

from . import run as _run

# The kit's recommended ngspice settings, and one thread: ngspice is built with
# OpenMP and starts 2 threads per process by default; with one process per cell
# already filling the cores the threads spin against each other (a 7 s deck
# took minutes on 2 cores).
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run(deck: Path, timeout: float = 900, log: Path | None = None) -> subprocess.CompletedProcess:
    """ngspice -b on a deck, in its folder."""
    (deck.parent / ".spiceinit").write_text(SPICEINIT)
    return _run("ngspice", ["-b", deck.name], cwd=deck.parent, timeout=timeout, log=log,
                env={"OMP_NUM_THREADS": "1"})
