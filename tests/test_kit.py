"""The kit lookup: a PDK_ROOT without sky130A is an error that names the folder looked in."""
from __future__ import annotations

import pytest

from knit_regs.tech import kit


def test_missing_kit_names_the_folder(tmp_path, monkeypatch):
    """PDK_ROOT holds only a kit named nokit: every kit file lookup refuses, naming PDK_ROOT
    and what it holds."""
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    for lookup in (kit.pdk_root, kit.spice_lib, kit.magicrc, kit.tech_lef):
        with pytest.raises(kit.ToolError) as err:
            lookup()
        msg = str(err.value)
        assert f"PDK_ROOT={tmp_path} has no sky130A" in msg and "holds: nokit" in msg, msg


def test_unset_pdk_root_is_an_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.ToolError, match="PDK_ROOT is not set"):
        kit.sky130a()


def test_the_kit_is_found():
    """The same lookup finds the machine's kit (the test above fails for the folder, not always)."""
    root = kit.pdk_root()
    assert (root / kit.KIT).is_dir() and kit.spice_lib().is_file()


def test_a_section_copy_is_the_kits_section_line_for_line():
    """build/models/sky130_<section>.lib.spice holds the kit's section as the combined library
    writes it, each include made absolute (and present); a section the kit lacks is refused."""
    full = kit.spice_lib().read_text().splitlines()
    for section in ("tt", "ss", "ff"):
        copy = kit.section_lib(section).read_text().splitlines()
        start = full.index(f".lib {section}")
        assert len(copy) == full.index(f".endl {section}", start) - start + 1
        for mine, theirs in zip(copy, full[start:]):
            if theirs.startswith(".include "):
                inc = mine.split()[1]
                assert inc == str(kit.spice_lib().parent / theirs.split()[1]), mine
                assert (kit.spice_lib().parent / theirs.split()[1]).is_file()
            else:
                assert mine == theirs
    with pytest.raises(kit.ToolError, match="no section 'nokit'"):
        kit.section_lib("nokit")


def test_a_deck_gives_the_same_numbers_with_the_section_copy(tmp_path):
    """An nfet and a pfet_01v8_hvt operating point at ss, through the whole combined library and
    through its section copy: the same currents to the last printed digit."""
    from knit_regs.tools import ngspice
    out = {}
    for name, lib in (("full", kit.spice_lib()), ("copy", kit.section_lib("ss"))):
        deck = tmp_path / name / "op.spice"
        deck.parent.mkdir()
        deck.write_text("\n".join([
            "* section copy check", f".lib {lib} ss", ".temp 100",
            "Xn d g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42", "Xp dp gp vd vd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.55",
            "Vd d 0 1.6", "Vg g 0 0.9", "Vdd vd 0 1.6", "Vdp dp 0 0", "Vgp gp 0 0.7",
            ".control", "op", "print i(Vd) i(Vdp)", "quit", ".endc", ".end"]) + "\n")
        p = ngspice.run(deck)
        out[name] = [ln for ln in p.stdout.splitlines() if ln.lower().startswith(("i(vd)", "i(vdp)"))]
    assert len(out["full"]) == 2 and out["full"] == out["copy"], out
