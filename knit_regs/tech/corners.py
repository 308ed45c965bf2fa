"""The PVT corners of the project (characterization, vector checks, reports), named as the kit names its Liberty files.

Each corner: the kit's name (``<process>_<temp>C_<volt>``, as in
sky130_fd_sc_hd__tt_025C_1v80.lib), the model section of the combined model
library (``.lib .../combined/sky130.lib.spice <section>``), the temperature in
degrees C and the supply in V.  ``process`` is the value the kit's Liberty puts
in operating_conditions / nom_process (1.0 for every corner).
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str          # kit name, e.g. tt_025C_1v80
    section: str       # model section of the combined library: tt, ss, ff
    temp_c: float      # junction temperature, C
    vdd: float         # supply, V
    process: float = 1.0

    @property
    def lib_name(self) -> str:
        return f"knit_regs__{self.name}"


CORNERS: tuple[Corner, ...] = (
    Corner("tt_025C_1v80", "tt", 25.0, 1.80),
    Corner("ss_100C_1v60", "ss", 100.0, 1.60),
    Corner("ff_n40C_1v95", "ff", -40.0, 1.95),
)

BY_NAME = {c.name: c for c in CORNERS}
TYPICAL = CORNERS[0]          # the corner whose delays go into Verilog specify blocks
SLOW = CORNERS[1]
VECTOR_CORNERS = (TYPICAL, SLOW)   # where Verilog is checked against SPICE


def get(corner: "Corner | str") -> Corner:
    """A Corner from itself or its name; KeyError names the known corners."""
    if isinstance(corner, Corner):
        return corner
    try:
        return BY_NAME[corner]
    except KeyError:
        raise KeyError(f"unknown corner {corner!r}; known: {', '.join(BY_NAME)}") from None
