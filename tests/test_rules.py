"""Check every value in knit_regs/tech/rules.py against the kit's own rule files.

Nothing here is typed from memory: each Rule's value must appear in the kit
under $PDK_ROOT/sky130A for the rule ID it is named after.  A missing
PDK_ROOT (or missing kit file) is a test failure, never a skip.
"""
from __future__ import annotations

import functools
import os
import re
from pathlib import Path

import pytest

from knit_regs.tech.rules import ALL_RULES, Rule

_NUM = re.compile(r"^-?\d+(?:\.\d+)?$")


# --------------------------------------------------------------------------- kit files
def _kit_file(rel: str) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; the rule values cannot be checked against the kit")
    path = Path(root) / "sky130A" / rel
    if not path.is_file():
        pytest.fail(f"kit file missing: {path}")
    return path


def _magic_tech() -> Path:
    return _kit_file("libs.tech/magic/sky130A.tech")


def _section(lines: list[str], name: str) -> list[str]:
    """Lines of the top-level tech section `name` (from `name` to its `end`)."""
    out: list[str] = []
    inside = False
    for line in lines:
        word = line.strip()
        if not inside:
            if word == name and not line[:1].isspace():
                inside = True
            continue
        if word == "end" and not line[:1].isspace():
            return out
        out.append(line)
    if not inside:
        raise AssertionError(f"section {name!r} not found in tech file")
    raise AssertionError(f"section {name!r} has no `end`")


def _logical_lines(lines: list[str]) -> list[str]:
    """Drop comments, join backslash continuations."""
    out: list[str] = []
    buf = ""
    for raw in lines:
        line = raw.rstrip("\n")
        if not buf and line.strip().startswith("#"):
            continue
        if line.rstrip().endswith("\\"):
            buf += line.rstrip()[:-1] + " "
            continue
        buf += line
        if buf.strip():
            out.append(buf.strip())
        buf = ""
    if buf.strip():
        out.append(buf.strip())
    return out


def _embedded_numbers(message: str) -> set[int]:
    """Numbers written into a message, e.g. '< 15.0um' -> 15000, '0.07011um^2' -> 70110."""
    vals: set[int] = set()
    for num, sq in re.findall(r"(\d+(?:\.\d+)?)\s*um(\^2)?", message):
        factor = 1_000_000 if sq else 1000
        vals.add(round(float(num) * factor))
    return vals


# --------------------------------------------------------------------------- magic DRC
@functools.lru_cache(maxsize=None)
def magic_drc_values() -> dict[str, frozenset[int]]:
    """rule ID -> numeric values in the DRC statements whose message ends in '(ID)'."""
    lines = _magic_tech().read_text().splitlines()
    table: dict[str, set[int]] = {}
    for stmt in _logical_lines(_section(lines, "drc")):
        m = re.match(r'^(.*?)"([^"]*)"\s*$', stmt)
        if not m:
            continue
        body, message = m.groups()
        ids = re.findall(r"\(([^()]*)\)", message)
        if not ids:
            continue
        rule_id = ids[-1].strip()
        vals = {round(float(t)) for t in body.split() if _NUM.match(t)}
        vals |= _embedded_numbers(message)
        table.setdefault(rule_id, set()).update(vals)
    return {k: frozenset(v) for k, v in table.items()}


@functools.lru_cache(maxsize=None)
def _cif_first_style() -> list[tuple[tuple[str, ...], list[str]]]:
    """The operations of the first style of the cifoutput section, each with the
    `templayer`/`layer` declaration (its words) it belongs to."""
    out, decl, styles = [], (), 0
    for line in _section(_magic_tech().read_text().splitlines(), "cifoutput"):
        words = line.split()
        if not words:
            continue
        if words[0] == "style":
            styles += 1
            if styles > 1:
                break
        elif words[0] in ("templayer", "layer"):
            decl = tuple(words)
        else:
            out.append((decl, words))
    return out


@functools.lru_cache(maxsize=None)
def magic_cif_implant_enclosure() -> dict[str, frozenset[int]]:
    """Fallback for nsd.5a / psd.5a: the implant enclosure of diffusion as generated
    in the cifoutput section (first style) by `bloat-or <active> * <N> ...` under
    templayer baseNSDM (-> nsd.5a) and basePSDM (-> psd.5a)."""
    targets = {"baseNSDM": "nsd.5a", "basePSDM": "psd.5a"}
    found: dict[str, set[int]] = {}
    for decl, words in _cif_first_style():
        rule = targets.get(decl[1]) if decl[:1] == ("templayer",) else None
        if rule and words[0] == "bloat-or" and len(words) >= 4 and words[2] == "*":
            found.setdefault(rule, set()).add(int(words[3]))
    return {k: frozenset(v) for k, v in found.items()}


@functools.lru_cache(maxsize=None)
def magic_cif_npc_grow() -> dict[str, frozenset[int]]:
    """The npc Magic writes around a poly licon: the first `grow` of `layer NPC pc` in
    the cifoutput section (first style)."""
    grows = [int(w[1]) for decl, w in _cif_first_style() if decl[:3] == ("layer", "NPC", "pc") and w[0] == "grow"]
    return {"NPC grow": frozenset(grows[:1])}


# --------------------------------------------------------------------------- klayout
@functools.lru_cache(maxsize=None)
def klayout_values() -> dict[str, frozenset[int]]:
    """output name -> first number (um -> nm) of the call just before .output(...)."""
    text = _kit_file("libs.tech/klayout/drc/sky130A_mr.drc").read_text()
    pat = re.compile(r'\(\s*(-?\d+(?:\.\d+)?)[^()]*\)\s*\.output\(\s*"([^"]+)"')
    table: dict[str, set[int]] = {}
    for num, name in pat.findall(text):
        table.setdefault(name, set()).add(round(float(num) * 1000))
    return {k: frozenset(v) for k, v in table.items()}


# --------------------------------------------------------------------------- magic device
@functools.lru_cache(maxsize=None)
def magic_device_values() -> dict[str, frozenset[int]]:
    """wmin of the device generator defaults, for each device the row uses."""
    text = _kit_file("libs.tech/magic/sky130A.tcl").read_text()
    out = {}
    for dev in ("pfet_01v8_hvt", "nfet_01v8"):
        m = re.search(r"proc\s+sky130::sky130_fd_pr__" + dev + r"_defaults\s*\{\s*\}\s*\{(.*?)\n\}",
                      text, re.S)
        assert m, f"proc sky130::sky130_fd_pr__{dev}_defaults not found in sky130A.tcl"
        w = re.search(r"\bwmin\s+(\d+(?:\.\d+)?)", m.group(1))
        assert w, f"wmin not found in {dev} defaults"
        out[f"{dev} wmin"] = frozenset({round(float(w.group(1)) * 1000)})
    return out


# --------------------------------------------------------------------------- check
def kit_values(rule: Rule) -> frozenset[int]:
    if rule.source == "magic":
        vals = set(magic_drc_values().get(rule.name, ()))
        if rule.name in ("nsd.5a", "psd.5a"):
            vals |= magic_cif_implant_enclosure().get(rule.name, frozenset())
        return frozenset(vals)
    if rule.source == "klayout":
        return klayout_values().get(rule.name, frozenset())
    if rule.source == "magic-device":
        return magic_device_values().get(rule.name, frozenset())
    if rule.source == "magic-cif":
        return magic_cif_npc_grow().get(rule.name, frozenset())
    raise AssertionError(f"unknown source {rule.source!r} for {rule.name}")


def check_rule(rule: Rule) -> None:
    vals = kit_values(rule)
    assert vals, f"{rule.name} ({rule.source}): rule ID not found in the kit"
    assert rule.value in vals, (
        f"{rule.name} = {rule.value} not in kit values {sorted(vals)} ({rule.source})")


@pytest.mark.parametrize("rule", ALL_RULES, ids=[r.name for r in ALL_RULES])
def test_rule_matches_kit(rule: Rule) -> None:
    check_rule(rule)


def test_rule_names_unique() -> None:
    names = [r.name for r in ALL_RULES]
    assert len(names) == len(set(names))


def test_check_rejects_wrong_value() -> None:
    check_rule(Rule("li.3", 170, "li1 spacing"))
    with pytest.raises(AssertionError):
        check_rule(Rule("li.3", 160, "li1 spacing"))
    with pytest.raises(AssertionError):
        check_rule(Rule("met1.6", 83001, "met1 area"))
    with pytest.raises(AssertionError):
        check_rule(Rule("nsdm.1", 370, "nsdm spacing", "klayout"))
    with pytest.raises(AssertionError):
        check_rule(Rule("pfet_01v8_hvt wmin", 360, "wmin", "magic-device"))
    with pytest.raises(AssertionError):
        check_rule(Rule("no.such.rule", 100, "absent"))


def test_parser_sees_known_statements() -> None:
    """Spot checks that the parsers read the formats they claim to."""
    drc = magic_drc_values()
    assert 56100 in drc["li.6"] and 170 in drc["li.6"]          # area: nm^2 then width
    assert 15000 in drc["LU.2"]                                 # '< 15.0um (LU.2)'
    assert "licon.9 + psdm.5a" in drc                           # compound ID, literal
    assert magic_cif_implant_enclosure() == {"nsd.5a": frozenset({125}),
                                             "psd.5a": frozenset({125})}
    assert klayout_values()["hvtp.1"] == frozenset({380})


def test_missing_pdk_root_fails(monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pytest.fail.Exception):
        _kit_file("libs.tech/magic/sky130A.tech")
