"""Netlist a cell's xschem schematic in batch with the kit's xschemrc."""
from __future__ import annotations

import re
from pathlib import Path

from ..tools import xschem as tool
from .netlist import SchematicError

_KIND = re.compile(r'knit_kind\s*=\s*"?(\w+)"?')
_FAMILY = re.compile(r'knit_family\s*=\s*"?(\w+)"?')


def lvs_netlist(sch: Path, out_dir: Path) -> str:
    """xschem's LVS netlist (lvs_netlist 1: one .subckt, kit device names)."""
    target, said = tool.lvs_netlist(sch, out_dir, sch.stem + "_lvs.spice")
    if not target.is_file():
        raise SchematicError(f"{sch}: xschem wrote no netlist ({said[:200]})")
    return target.read_text()


def kind(sch_text: str) -> str:
    """Cell kind from the K block: logic (default), tap or fill."""
    m = _KIND.search(sch_text)
    return m.group(1) if m else "logic"


def family(sch_text: str) -> str:
    """Cell family from the K block (knit_family), when it is not the file's stem:
    two constructions of one family (e.g. the decaps) live in two schematics."""
    m = _FAMILY.search(sch_text)
    return m.group(1) if m else ""


def instantiate(text: str, params: dict[str, float], name: str) -> str:
    """The xschem netlist with one drive's parameters filled in and the subckt renamed.

    This is the LVS reference: it comes from the schematic, never from the layout.
    """
    def sub(m: re.Match) -> str:
        key, expr = m.group(1), m.group(2)
        try:
            val = eval(expr, {"__builtins__": {}}, dict(params))  # noqa: S307
        except Exception:
            return m.group(0)
        return f"{key}={float(val):.4g}"
    out = []
    for ln in text.splitlines():
        if ln.lower().startswith(".subckt"):
            toks = ln.split()
            ln = " ".join([toks[0], name] + toks[2:])
        elif ln and ln[0] in "Xx":
            ln = re.sub(r"\b([WLm]|area|perim)=([^\s]+)", sub, ln)
        out.append(ln)
    return "\n".join(out) + "\n"
