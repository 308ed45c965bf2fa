"""Antenna views of a cell, from Magic's extraction of its layout.

ANTENNAGATEAREA of an input pin: the gate area (W x L, um^2) of every transistor
whose gate is on the pin's net.  ANTENNADIFFAREA of an output pin: the diffusion
area on the pin's net, i.e. the drain/source areas (ad/as) that Magic assigns to
the transistor terminals on that net (Magic splits a shared diffusion between
the devices that share it, so the sum counts each region once), plus the area
of any diode whose cathode is the net.  The LEF keywords are those of the kit's
library (sky130_fd_sc_hd), six decimals.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class Antenna:
    gate: dict[str, float] = field(default_factory=dict)    # net -> um^2
    diff: dict[str, float] = field(default_factory=dict)


def _kv(toks: list[str]) -> dict[str, float]:
    out = {}
    for t in toks:
        k, _, v = t.partition("=")
        if v:
            out[k.lower()] = float(v)
    return out


def from_spice(text: str) -> Antenna:
    """Gate and diffusion area per net of a Magic extraction (ext2spice, ad/as kept)."""
    lines: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    a = Antenna()
    for ln in lines:
        t = ln.split()
        if not t or t[0][0] not in "Xx":
            continue
        model = next((x for x in t[1:] if x.startswith("sky130_fd_pr__")), "")
        kv = _kv(t)
        if "fet_" in model:
            d, g, s = t[1:4]
            a.gate[g] = a.gate.get(g, 0.0) + kv["w"] * kv["l"]
            a.diff[d] = a.diff.get(d, 0.0) + kv.get("ad", 0.0)
            a.diff[s] = a.diff.get(s, 0.0) + kv.get("as", 0.0)
        elif "diode_" in model:
            cathode = t[2]
            a.diff[cathode] = a.diff.get(cathode, 0.0) + kv["area"] / 1e12   # pm^2 -> um^2
    return a


def from_cell(cell_dir: Path) -> Antenna:
    return from_spice((Path(cell_dir) / f"{Path(cell_dir).name}_lvs.spice").read_text())


def lines(a: Antenna, pin: str, direction: str) -> list[str]:
    out = []
    if direction == "INPUT" and a.gate.get(pin):
        out.append(f"    ANTENNAGATEAREA {a.gate[pin]:.6f} ;")
    if direction in ("INPUT", "OUTPUT", "INOUT") and a.diff.get(pin):
        out.append(f"    ANTENNADIFFAREA {a.diff[pin]:.6f} ;")
    return out


def annotate(macro: str, a: Antenna) -> str:
    """A cell's LEF macro with antenna lines after each signal pin's USE line."""
    out, pin, direction = [], None, ""
    for ln in macro.splitlines():
        m = re.match(r"\s*PIN (\S+)", ln)
        if m:
            pin = m.group(1)
        m = re.match(r"\s*DIRECTION (\S+)", ln)
        if m:
            direction = m.group(1)
        out.append(ln)
        if pin and re.match(r"\s*USE SIGNAL", ln):
            out += lines(a, pin, direction)
            pin = None
    return "\n".join(out) + ("\n" if macro.endswith("\n") else "")
