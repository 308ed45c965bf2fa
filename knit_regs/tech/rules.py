"""sky130A design-rule values that knit-regs depends on, each named after its kit rule.

All lengths are integer nanometres (areas in nm^2) so that geometry stays on the
5 nm manufacturing grid without floating-point drift.  ``tests/test_rules.py``
reads the kit's own rule files (the Magic tech file and the KLayout deck under
$PDK_ROOT) and fails if any value here differs from the kit's.

``source`` says where the kit states the value:
  "magic"   - the DRC section of libs.tech/magic/sky130A.tech (message ends in "(rule)")
  "klayout" - libs.tech/klayout/drc/sky130A_mr.drc (output("rule", ...))
  "magic-device" - the device generator defaults in libs.tech/magic/sky130A.tcl
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Rule:
    name: str          # the kit's rule ID, e.g. "li.3"
    value: int         # nm (or nm^2 for areas)
    meaning: str
    source: str = "magic"


def _r(name: str, value: int, meaning: str, source: str = "magic") -> Rule:
    return Rule(name, value, meaning, source)


# --- devices -------------------------------------------------------------
DIFFTAP_2_STDCELL = _r("diff/tap.2", 360, "transistor width inside areaid.standardc")
PFET_HVT_WMIN = _r("pfet_01v8_hvt wmin", 420, "pfet_01v8_hvt minimum width (device generator)",
                   "magic-device")
NFET_WMIN = _r("nfet_01v8 wmin", 420, "nfet_01v8 minimum width the models cover (device generator)",
               "magic-device")
POLY_1A = _r("poly.1a", 150, "poly width = minimum gate length")

# --- diffusion, wells, implants -----------------------------------------
DIFFTAP_1 = _r("diff/tap.1", 150, "diffusion width")
DIFFTAP_3 = _r("diff/tap.3", 270, "diffusion spacing")
DIFFTAP_8 = _r("diff/tap.8", 180, "nwell enclosure of p-diffusion")
DIFFTAP_9 = _r("diff/tap.9", 340, "n-diffusion spacing to nwell")
DIFFTAP_10 = _r("diff/tap.10", 180, "nwell enclosure of n-tap")
DIFFTAP_11 = _r("diff/tap.11", 130, "p-tap spacing to nwell")
NSD_5A = _r("nsd.5a", 125, "nsdm enclosure of diffusion")
PSD_5A = _r("psd.5a", 125, "psdm enclosure of diffusion")
PSD_10B = _r("psd.10b", 70110, "p-tap minimum area (nm^2)")
NSD_10B = _r("nsd.10b", 70110, "n-tap minimum area (nm^2)")
NSDM_1 = _r("nsdm.1", 380, "nsdm spacing", "klayout")
NSDM_2 = _r("nsdm.2", 380, "nsdm width", "klayout")
NWELL_1 = _r("nwell.1", 840, "nwell width")
NWELL_2A = _r("nwell.2a", 1270, "nwell spacing")
HVTP_1 = _r("hvtp.1", 380, "hvtp width", "klayout")

# --- poly -----------------------------------------------------------------
POLY_2 = _r("poly.2", 210, "poly spacing")
POLY_4 = _r("poly.4", 75, "poly spacing to diffusion")
POLY_7 = _r("poly.7", 250, "diffusion overhang of gate (source/drain extension)")
POLY_8 = _r("poly.8", 130, "poly end-cap beyond the gate")

# --- licon (contacts to diff/poly) -----------------------------------------
LICON_1 = _r("licon.1", 170, "licon size")
LICON_2 = _r("licon.2", 170, "licon spacing")
LICON_5A = _r("licon.5a", 40, "diffusion enclosure of licon")
LICON_5C = _r("licon.5c", 60, "diffusion enclosure of licon in one direction")
LICON_7 = _r("licon.7", 120, "tap enclosure of licon in one direction")
LICON_8 = _r("licon.8", 50, "poly enclosure of poly licon")
LICON_8A = _r("licon.8a", 80, "poly enclosure of poly licon in one direction")
LICON_11_STDCELL = _r("licon.11", 50, "diffusion licon to standard-cell gate")
LICON_14 = _r("licon.14", 190, "poly licon spacing to diffusion")
LICON_9_PSD = _r("licon.9 + psdm.5a", 235, "poly licon spacing to p-diffusion")
NPC_2 = _r("npc.2", 270, "npc spacing (npc of two cells does not merge)", "klayout")
NPC_GROW = _r("NPC grow", 100, "npc that Magic writes around a poly licon", "magic-cif")

# --- li1 --------------------------------------------------------------------
LI_1 = _r("li.1", 170, "li1 width")
LI_3 = _r("li.3", 170, "li1 spacing")
LI_5 = _r("li.5", 80, "li1 enclosure of licon in one direction")
LI_6 = _r("li.6", 56100, "li1 minimum area (nm^2)")

# --- mcon and met1 ----------------------------------------------------------
CT_1 = _r("mcon.1", 170, "mcon size")
CT_2 = _r("mcon.2", 190, "mcon spacing")
M1_1 = _r("met1.1", 140, "met1 width")
M1_2 = _r("met1.2", 140, "met1 spacing")
M1_4 = _r("met1.4", 30, "met1 enclosure of mcon")
M1_5 = _r("met1.5", 60, "met1 enclosure of mcon in one direction")
M1_6 = _r("met1.6", 83000, "met1 minimum area (nm^2)")
M1_7 = _r("met1.7", 140000, "met1 minimum area of a hole (nm^2)")

# --- via (met1 to met2), for the block router's access to pins ------------------
# Magic's tech states these as derived values: via.1a with its via.4a met1 on both
# sides, and the further met1 of via.5a along one direction
VIA_M1 = _r("via.1a + 2 * via.4a", 260, "met1 around a via1, across")
VIA_M1_DIR = _r("via.5a - via.4a", 30, "further met1 beyond a via1 in one direction")

# --- latch-up -----------------------------------------------------------------
LU_2 = _r("LU.2", 15000, "n-diffusion distance to a p-tap (maximum)")
LU_3 = _r("LU.3", 15000, "p-diffusion distance to an n-tap (maximum)")

ALL_RULES: tuple[Rule, ...] = tuple(v for v in globals().values() if isinstance(v, Rule))


def um(nm: int) -> float:
    """nm -> um for printing."""
    return nm / 1000.0
