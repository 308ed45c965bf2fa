"""The one layer table: the generator's layer names, the Magic types they are
painted as, and the LEF layer they appear on; and the kit's GDS layers that a layout
comparison reads.

The generator draws on ``name``; Magic paints ``LAYERS`` in their order here
(diffusion before poly before the transistor types, contacts last), the LEF
writer takes ``lef``, and the KLayout XOR reads ``XOR_LAYERS``.  The rest of the
project never spells a layer by itself.
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Layer:
    name: str
    lef: str | None = None          # LEF layer of the kit's technology LEF


# the generator's names (each also a Magic paint type or alias)
NWELL, PWELL = "nwell", "pwell"
NDIFF, PDIFF = "ndiff", "pdiff"            # transistor diffusion
PTAP, NTAP = "psd", "nsd"                  # tap diffusion
NDIODE, NDIODEC = "ndiode", "ndiodec"      # n+ diffusion in the p-well (diode_pw2nd_05v5) and its licon
POLY = "poly"
NGATE, PGATE = "scnfet", "scpfethvt"       # standard-cell nfet_01v8 / pfet_01v8_hvt gates (locked types)
NDC, PDC, PTAPC, NTAPC, POLYC = "ndc", "pdc", "psc", "nsc", "pc"   # licon on each
LI, MCON, M1 = "li", "mcon", "m1"

# in Magic paint order: diffusion before poly before the gate types, contacts last
LAYERS: tuple[Layer, ...] = (
    Layer(NWELL, "nwell"), Layer(PWELL, "pwell"),
    Layer(NDIFF), Layer(PDIFF), Layer(PTAP), Layer(NTAP), Layer(NDIODE),
    Layer(POLY), Layer(NGATE), Layer(PGATE),
    Layer(NDC), Layer(PDC), Layer(PTAPC), Layer(NTAPC), Layer(NDIODEC), Layer(POLYC),
    Layer(LI, "li1"), Layer(MCON, "mcon"), Layer(M1, "met1"),
)
BY_NAME = {l.name: l for l in LAYERS}
PAINT_ORDER = tuple(l.name for l in LAYERS)
LEF_LAYER = {l.name: l.lef for l in LAYERS if l.lef}

# the routing layers a cell's pins and obstructions are drawn on, bottom up
ROUTING = (LI, M1)
# the cut layers a cell's LEF obstructs, so that a block router keeps mcon.2 from the
# cell's own mcons when it drops one on a pin
LEF_CUTS = (MCON,)

# Magic writes these types into a .mag; the LEF layers each one carries
# (contacts carry the metal above them), for the LEF-against-layout check
MAG_CARRIES: dict[str, tuple[str, ...]] = {
    "locali": ("li1",),
    "viali": ("li1", "met1"),
    "ndiffc": ("li1",), "pdiffc": ("li1",), "polycont": ("li1",),
    "psubdiffcont": ("li1",), "nsubdiffcont": ("li1",), "ndiodec": ("li1",),
    "metal1": ("met1",),
    "via1": ("met1",),
}
MAG_LABEL_LEF = {"locali": "li1", "viali": "li1", "metal1": "met1"}

# mcon and everything above it, as Magic types and as LEF layers: a cell that a
# flow inserts after routing may have these only inside the rail bands
ABOVE_LI_MAG = ("viali", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5")
ABOVE_LI_LEF = ("mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")

# the kit's GDS layers a layout comparison looks at, and the abutment boxes
# (prBoundary as Magic writes it, as the kit's GDS has it, areaid.standardc)
XOR_LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
ABUTMENT_GDS = ((235, 4), (236, 0))

# layers a cell carries as Magic mask hints (property MASKHINTS_<name>), not as paint
HINT_STDCELL, HINT_NSDM, HINT_PSDM, HINT_HVTP = "STDCELL", "NSDM", "PSDM", "HVTP"
