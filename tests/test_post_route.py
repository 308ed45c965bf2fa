"""Cells that a flow inserts after routing (fill, decap, tap, antenna diode) carry
no met1 or mcon outside the rail bands, in the library LEF and in the layouts."""
from __future__ import annotations

from pathlib import Path

import pytest

from knit_regs import build, paths
from knit_regs.checks import post_route as P

LEF = paths.CELL_LEF

_STRAP = """MACRO knit_decap_4
  CLASS CORE SPACER ;
  PIN VPWR
    PORT
      LAYER met1 ;
        RECT 0.000 1.855 1.840 2.225 ;
        RECT 0.940 0.785 1.170 2.185 ;
    END
  END VPWR
END knit_decap_4
MACRO knit_spare
  CLASS CORE ANTENNACELL ;
  OBS
      LAYER mcon ;
        RECT 0.100 0.900 0.270 1.070 ;
  END
END knit_spare
MACRO knit_inv_1
  CLASS CORE ;
  PIN Y
    PORT
      LAYER met1 ;
        RECT 0.940 0.785 1.170 1.185 ;
    END
  END Y
END knit_inv_1
"""


def test_check_finds_a_strap():
    bad = P.check_lef(_STRAP)
    assert set(bad) == {"knit_decap_4", "knit_spare"}          # a logic cell may use met1
    assert [(s.layer, s.y0, s.y1) for s in bad["knit_decap_4"]] == [("met1", 785, 2185)]
    assert bad["knit_spare"][0].layer == "mcon"


def test_rail_band_is_the_rail():
    (lo0, hi0), (lo1, hi1) = P.bands()
    assert (lo0, hi0, lo1, hi1) == (-185, 185, 1855, 2225)
    assert not P.outside_rails([P.Shape("met1", 0, -185, 4140, 185)])
    assert P.outside_rails([P.Shape("met1", 0, -185, 4140, 190)])


def test_committed_lef_insertable_cells_use_rails_only():
    text = LEF.read_text()
    macros = P.lef_macros(text)
    insertable = [m for m, (c, _) in macros.items() if P.is_insertable(m, c)]
    assert {"knit_fill_1", "knit_tap_1", "knit_decap_4"} <= set(insertable)
    assert P.check_lef(text) == {}


@pytest.mark.parametrize("cell", sorted(s.name for s in build.specs()
                                        if any(k in s.name for k in P.KINDS)))
def test_layout_insertable_cells_use_rails_only(library, cell):
    results, _ = library
    assert results[cell].ok
    mag = paths.cell_dir(cell) / f"{cell}.mag"
    assert P.mag_shapes(mag), "no rail found: the reader read nothing"
    assert P.check_mag(mag) == []
