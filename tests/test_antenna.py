"""Antenna views in lib/knit_regs.lef: gate area on every input pin, diffusion
area on every output pin, computed from the extraction of the layout; checked
against a hand count on two cells and the diode."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from knit_regs import paths
from knit_regs.views import antenna

LEF = paths.CELL_LEF.read_text()


def _pins(macro: str) -> dict[str, dict[str, float | str]]:
    body = LEF.split(f"MACRO {macro}\n", 1)[1].split(f"END {macro}\n", 1)[0]
    out = {}
    for m in re.finditer(r"  PIN (\S+)\n(.*?)\n  END \1", body, re.S):
        d = {"direction": re.search(r"DIRECTION (\S+)", m.group(2)).group(1)}
        for k in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            v = re.search(rf"{k} (\S+) ;", m.group(2))
            if v:
                d[k] = float(v.group(1))
        out[m.group(1)] = d
    return out


# Hand counts from the drawn geometry (build/cells/<cell>/layout.json, generator v2), in um:
# knit_inv_1: one nfet W 0.42 and one pfet W 0.55, L 0.15 -> gate 0.97 * 0.15 = 0.1455.
#   The output diffusion runs from the gate's right edge x 0.745 to the diffusion end x 1.245
#   (0.50 um) in the n band (0.42 tall) and the p band (0.55 tall): 0.50 * 0.97 = 0.485.
# knit_inv_2: two fingers of each -> gate 2 * 0.1455 = 0.291.  The two gate columns (x 0.395-0.545
#   and 0.835-0.985) share the output diffusion between them, 0.29 um wide, in the n band
#   (0.42 tall) and the p band (0.55 tall): 0.29 * 0.97 = 0.2813.
# knit_diode_2: n+ diffusion 0.64 x 0.42 = 0.2688 on DIODE.
HAND = {
    ("knit_inv_1", "A", "ANTENNAGATEAREA"): 0.97 * 0.15,
    ("knit_inv_1", "Y", "ANTENNADIFFAREA"): 0.50 * 0.97,
    ("knit_inv_2", "A", "ANTENNAGATEAREA"): 2 * 0.97 * 0.15,
    ("knit_inv_2", "Y", "ANTENNADIFFAREA"): 0.29 * 0.97,
    ("knit_diode_2", "DIODE", "ANTENNADIFFAREA"): 0.64 * 0.42,
}


@pytest.mark.parametrize("key", sorted(HAND))
def test_hand_count(key):
    cell, pin, kw = key
    assert _pins(cell)[pin][kw] == pytest.approx(HAND[key], abs=5e-7)


def test_every_signal_pin_has_antenna_data():
    macros = re.findall(r"^MACRO (\S+)", LEF, re.M)
    seen = 0
    for m in macros:
        for pin, d in _pins(m).items():
            if pin in ("VPWR", "VGND", "VPB", "VNB"):
                assert not any(k.startswith("ANTENNA") for k in d), (m, pin)
            elif d["direction"] == "INPUT" and m != "knit_diode_2":
                # an input drives gates, or diffusion where it passes through a transmission
                # gate (knit_rdtg1_1's A)
                assert d.get("ANTENNAGATEAREA", 0) > 0 or (m, pin) == ("knit_rdtg1_1", "A"), (m, pin)
                assert d.get("ANTENNAGATEAREA", 0) > 0 or d.get("ANTENNADIFFAREA", 0) > 0, (m, pin)
                seen += 1
            elif d["direction"] == "OUTPUT":
                assert d.get("ANTENNADIFFAREA", 0) > 0, (m, pin)
                seen += 1
    # inv and buf: A and Y or X (12); tie: HI and LO (6); three drives each.  Milestone 2 (29):
    # rdt1 A RWL RBL (3); wldrv A X in four drives (8); nand2, nor2, and2: A B and the output
    # in two drives each (18); dlatp, dlatn, webit, rdtg1: their three signal pins each (12)
    assert seen == 18 + 41


def test_from_spice_sums_terminals_and_diodes():
    text = """.subckt c A Y VPWR VGND VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=1 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=1 as=0.4 ps=1 w=0.55 l=0.15
X2 VNB Y sky130_fd_pr__diode_pw2nd_05v5 perim=2e+06 area=2.5e+11
.ends
"""
    a = antenna.from_spice(text)
    assert a.gate == pytest.approx({"A": 0.97 * 0.15})
    assert a.diff["Y"] == pytest.approx(0.1 + 0.3 + 0.25)
    lines = antenna.lines(a, "A", "INPUT") + antenna.lines(a, "Y", "OUTPUT")
    assert lines == ["    ANTENNAGATEAREA 0.145500 ;", "    ANTENNADIFFAREA 0.650000 ;"]
