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
