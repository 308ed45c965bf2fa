"""Render a GDS cell to a PNG with KLayout in batch mode and the kit's layer colours."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

SCRIPT = Path(__file__).with_name("render_png.py")


def kit_lyp() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def render_png(gds: Path, top: str, png: Path, width_px: int = 800,
               box: tuple[float, float, float, float] | None = None) -> Path:
    """Draw cell `top` of `gds` (all hierarchy levels) into `png`, `width_px` wide.

    `box` (x1, y1, x2, y2 in um) shows only that window of the cell.
    """
    gds, png = Path(gds).resolve(), Path(png).resolve()
    if not gds.is_file():
        raise FileNotFoundError(gds)
    lyp = kit_lyp()
    if not lyp.is_file():
        raise FileNotFoundError(lyp)
    png.parent.mkdir(parents=True, exist_ok=True)
    cmd = ["klayout", "-zz", "-r", str(SCRIPT),
           "-rd", f"gds={gds}", "-rd", f"top={top}", "-rd", f"png={png}",
           "-rd", f"lyp={lyp}", "-rd", f"width={int(width_px)}"]
    if box is not None:
        cmd += ["-rd", "box=" + ",".join(f"{v:g}" for v in box)]
    res = subprocess.run(cmd, capture_output=True, text=True)
    if res.returncode != 0 or not png.is_file():
        raise RuntimeError(f"klayout render failed ({res.returncode}): {res.stderr.strip() or res.stdout.strip()}")
    return png
