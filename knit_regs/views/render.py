"""Render a GDS cell to a PNG with KLayout in batch mode and the kit's layer colours."""
from __future__ import annotations

from pathlib import Path

from ..tech import kit
from ..tools import klayout

SCRIPT = Path(__file__).with_name("render_png.py")


def kit_lyp() -> Path:
    return kit.sky130a() / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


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
    var = {"gds": str(gds), "top": top, "png": str(png), "lyp": str(lyp), "width": str(int(width_px))}
    if box is not None:
        var["box"] = ",".join(f"{v:g}" for v in box)
    klayout.script(SCRIPT, var, gui=True, what=f"render of {top}")
    if not png.is_file():
        raise RuntimeError(f"KLayout wrote no {png.name} for {top}")
    return png
