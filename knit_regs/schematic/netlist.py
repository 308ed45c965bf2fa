"""Read an xschem LVS netlist into the generator's transistor graph.

Only the kit's two core devices are accepted; anything else is an error that
names the schematic and the device, so that no layout is written for the cell.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..tech import rules as R
from ..tech import template as T
from ..tech.pins import POWER_PINS

DEVICES = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8_hvt": "p"}
# two-terminal devices: (anode, cathode) and area (um^2) / perimeter (um); the
# kit's netlists give area in pm^2 and perim in pm (area=1e12 is 1 um^2)
DIODES = {"sky130_fd_pr__diode_pw2nd_05v5": "pw2nd"}
L_NM = R.POLY_1A.value


class SchematicError(ValueError):
    """Bad input in a cell's schematic; the message names the file and the problem."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str       # "n" or "p"
    d: str
    g: str
    s: str
    b: str
    w: int          # total width, nm
    l: int          # nm

    @property
    def model(self) -> str:
        return next(m for m, k in DEVICES.items() if k == self.kind)


@dataclass(frozen=True)
class Diode:
    name: str
    kind: str       # "pw2nd": n+ diffusion in the p-well
    anode: str
    cathode: str
    area: float     # um^2
    perim: float    # um

    @property
    def model(self) -> str:
        return next(m for m, k in DIODES.items() if k == self.kind)


@dataclass
class Circuit:
    name: str
    ports: list[str]
    directions: dict[str, str]
    devices: list[Device] = field(default_factory=list)
    source: Path | None = None
    diodes: list[Diode] = field(default_factory=list)

    @property
    def signal_ports(self) -> list[str]:
        return [p for p in self.ports if p not in POWER_PINS]

    def nets(self) -> set[str]:
        return {n for d in self.devices for n in (d.d, d.g, d.s)}


def _value(tok: str, params: dict[str, float], where: str) -> float:
    try:
        return float(eval(tok, {"__builtins__": {}}, dict(params)))  # noqa: S307 - schematic arithmetic
    except Exception as e:  # NameError, SyntaxError ...
        raise SchematicError(f"{where}: cannot evaluate '{tok}' ({e})") from None


def _nm(um: float) -> int:
    return int(round(um * 1000 / 5)) * 5


def parse(text: str, params: dict[str, float], source: Path, required_ports=POWER_PINS,
          row_budget: bool = True) -> Circuit:
    """Parse xschem's `lvs_netlist` output (one .subckt) with drive parameters.

    row_budget=False for a cell whose layout module checks every device's W and L
    against its own drawing (a decap): its gates need not be the row's fingers."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    circ = None
    for ln in lines:
        toks = ln.split()
        if not toks or toks[0].startswith("*") and not toks[0].startswith("*.PININFO"):
            continue
        key = toks[0].lower()
        if key == ".subckt":
            circ = Circuit(toks[1], toks[2:], {}, source=source)
        elif toks[0] == "*.PININFO" and circ:
            for t in toks[1:]:
                p, _, d = t.partition(":")
                circ.directions[p] = d
        elif key == ".ends" or key == ".end":
            continue
        elif circ is not None and _diode_model(toks):
            circ.diodes.append(_diode(toks, params, source))
        elif circ is not None:
            circ.devices.append(_device(toks, params, source))
    if circ is None:
        raise SchematicError(f"{source}: xschem wrote no .subckt (no ports in the schematic?)")
    missing = [p for p in required_ports if p not in circ.ports]
    if missing:
        raise SchematicError(f"{source}: port(s) {', '.join(missing)} missing")
    if row_budget:
        _check_budget(circ)
    else:
        _check_wmin(circ)
    return circ


def _device(toks: list[str], params: dict[str, float], source: Path) -> Device:
    name = toks[0]
    model = next((t for t in toks if t.startswith("sky130_") or t in DEVICES), None)
    if not name.upper().startswith("X") or model not in DEVICES:
        raise SchematicError(f"{source}: device {name} is '{model or toks[-1]}', not one of "
                             f"{', '.join(DEVICES)}")
    i = toks.index(model)
    if i != 5:
        raise SchematicError(f"{source}: device {name} has {i - 1} pins, expected 4 (d g s b)")
    kv = dict(t.split("=", 1) for t in toks[i + 1:] if "=" in t)
    where = f"{source}: device {name}"
    w = _value(kv.get("W", "0"), params, where) * _value(kv.get("m", "1"), params, where)
    l = _value(kv.get("L", "0.15"), params, where)
    d, g, s, b = toks[1:5]
    return Device(name, DEVICES[model], d, g, s, b, _nm(w), _nm(l))


def _diode_model(toks: list[str]) -> str | None:
    return next((t for t in toks[1:] if t in DIODES), None)


def _diode(toks: list[str], params: dict[str, float], source: Path) -> Diode:
    name, model = toks[0], _diode_model(toks)
    i = toks.index(model)
    if not name.upper().startswith("X") or i != 3:
        raise SchematicError(f"{source}: diode {name} has {i - 1} pins, expected 2 (anode cathode)")
    kv = dict(t.split("=", 1) for t in toks[i + 1:] if "=" in t)
    where = f"{source}: diode {name}"
    if "area" not in kv or "perim" not in kv:
        raise SchematicError(f"{where}: needs area= and perim=")
    area = _value(kv["area"], params, where) / 1e12
    perim = _value(kv["perim"], params, where) / 1e6
    if area <= 0 or perim <= 0:
        raise SchematicError(f"{where}: area and perim must be positive")
    return Diode(name, DIODES[model], toks[1], toks[2], area, perim)


def _wmin(dev: Device) -> int:
    # the models of nfet_01v8 stop at 0.42 um, below the layout rule diff/tap.2 (0.36)
    return R.NFET_WMIN.value if dev.kind == "n" else R.PFET_HVT_WMIN.value


def _check_wmin(c: Circuit) -> None:
    for dev in c.devices:
        if dev.w < _wmin(dev) or dev.l < L_NM:
            raise SchematicError(f"{c.source}: device {dev.name} W={dev.w/1000} L={dev.l/1000} um is below "
                                 f"the minimum W={_wmin(dev)/1000} L={L_NM/1000} um")


def _check_budget(c: Circuit) -> None:
    for dev in c.devices:
        wmin = _wmin(dev)
        wmax = T.N_W_MAX if dev.kind == "n" else T.P_W_MAX
        if dev.l != L_NM:
            raise SchematicError(f"{c.source}: device {dev.name} L={dev.l/1000} um; the row's gates are "
                                 f"L={L_NM/1000} um")
        if dev.w < wmin:
            raise SchematicError(f"{c.source}: device {dev.name} W={dev.w/1000} um is below the "
                                 f"minimum {wmin/1000} um")
        if T.finger_widths(dev.w, dev.kind) is None:
            raise SchematicError(f"{c.source}: device {dev.name} W={dev.w/1000} um does not fold into "
                                 f"fingers of {wmin/1000} to {wmax/1000} um (width budget of the row)")


_DRIVES = re.compile(r'knit_drives\s*=\s*"([^"]*)"')


def drives(sch_text: str, source: Path) -> dict[str, dict[str, float]]:
    """Drive table from the schematic's K{} block: knit_drives="X1: wn=0.42 wp=0.55; X2: ..."."""
    m = _DRIVES.search(sch_text)
    if not m:
        raise SchematicError(f"{source}: no knit_drives=\"...\" attribute in the schematic's K block")
    out: dict[str, dict[str, float]] = {}
    for entry in filter(None, (e.strip() for e in m.group(1).split(";"))):
        drive, _, assigns = entry.partition(":")
        try:
            out[drive.strip()] = {k: float(v) for k, v in (a.split("=") for a in assigns.split())}
        except ValueError:
            raise SchematicError(f"{source}: bad knit_drives entry '{entry}'") from None
    return out
