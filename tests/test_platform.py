"""The knit130 ORFS platform: roles read from the library, a cell LEF with the
SITE that OpenROAD reads after the tech LEF alone, Liberty hygiene, and the
generated folder (config.mk filled, merged GDS with every cell)."""
from __future__ import annotations

import re
from pathlib import Path

from knit_regs import paths
from knit_regs.liberty import writer as liberty
from knit_regs.tech import kit
from knit_regs.tools import run
from knit_regs.views import platform

LIB = paths.LIB
LEF = (LIB / "knit_regs.lef").read_text()
MACROS = re.findall(r"^MACRO (\S+)", LEF, re.M)


def test_roles_from_the_library():
    r = platform.roles(LEF)
    assert r["fill"] == ["knit_decap_9", "knit_decap_6", "knit_decap_4", "knit_fill_4", "knit_fill_2", "knit_fill_1"]
    assert r["tap"] == ["knit_tap_1"] and r["tie"] == ["knit_tie_1"] and r["min_buf"] == ["knit_buf_1"]
    assert r["cts_bufs"] == ["knit_buf_1", "knit_buf_2", "knit_buf_4"]
    assert r["diode"] == ["knit_diode_2"]
    assert set(r["dont_use"]) == {m for m in MACROS if re.match(r"knit_(tap|fill|decap)_", m)}


def test_config_mk_is_filled_and_sectioned():
    text = platform.config_mk(platform.roles(LEF))
    assert "@" not in text
    for var in ("TECH_LEF", "SC_LEF", "LIB_FILES", "GDS_FILES", "DONT_USE_CELLS", "FILL_CELLS",
                "TIEHI_CELL_AND_PORT", "TIELO_CELL_AND_PORT", "MIN_BUF_CELL_AND_PORTS", "PLACE_SITE",
                "TAP_CELL_NAME", "TAPCELL_TCL", "PDN_TCL", "MAKE_TRACKS", "CTS_BUF_LIST", "SET_RC_TCL",
                "KLAYOUT_TECH_FILE"):
        assert re.search(rf"^export {var} \??\+?=", text, re.M), var
    sections = re.findall(r"^# (\w[\w/ ]*)\n#-+$", text, re.M)
    assert sections[:3] == ["Tech/Libs", "Yosys", "Sizing"], sections
    assert "PLACE_SITE = knit_site" in text


def test_pdn_follows_the_rails():
    text = platform.pdn_tcl()
    assert "-layer {met1} -width {0.370} -followpins" in text
    assert "-layer {met4}" in text and "-layer {met5}" in text


def test_openroad_reads_tech_lef_then_cell_lef(tmp_path):
    """ORFS reads TECH_LEF then SC_LEF only: the SITE must come with the cells (no ODB-0186)."""
    lef = tmp_path / "cells.lef"
    lef.write_text(platform.merged_lef(LEF))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {kit.tech_lef()}\nread_lef {lef}\n"
                      'puts "MASTERS [llength [[lindex [[ord::get_db] getLibs] end] getMasters]]"\n')
    p = run("openroad", ["-exit", "-no_init", "-no_splash", script], timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and "ODB-0186" not in out and "[ERROR" not in out, out
    assert f"MASTERS {len(MACROS)}" in out


def _cells(lib_text: str) -> dict[str, str]:
    parts = re.split(r'^    cell \("(\w+)"\) \{$', lib_text, flags=re.M)
    return dict(zip(parts[1::2], parts[2::2]))


def test_liberty_hygiene():
    for f in sorted(LIB.glob("knit_regs__*.lib")):
        cells = _cells(f.read_text())
        assert set(cells) == set(MACROS), f.name
        for name, body in cells.items():
            assert f'cell_footprint : "{liberty.footprint(name)}";' in body, (f.name, name)
            physical = re.match(r"knit_(tap|fill|decap)_", name)
            assert ("dont_use : true;" in body) == bool(physical), (f.name, name)
            assert ("dont_touch : true;" in body) == bool(physical), (f.name, name)
            if name.startswith("knit_tie_"):
                for pin in ("HI", "LO"):
                    pin_body = body.split(f'pin ("{pin}")', 1)[1].split("    }", 1)[0]
                    assert re.search(r"max_capacitance : [\d.]+;", pin_body), (f.name, name, pin)
    assert liberty.footprint("knit_inv_4") == "knit_inv"


def test_platform_folder(library, tmp_path):
    out = tmp_path / platform.NAME
    paths = platform.write(out)
    rel = sorted(str(p.relative_to(out)) for p in paths)
    assert {"config.mk", "pdn.tcl", "tapcell.tcl", "setRC.tcl", "fastroute.tcl", "make_tracks.tcl",
            f"lef/{platform.CELL_LEF}", f"gds/{platform.GDS}",
            "lib/knit_regs__tt_025C_1v80.lib"} <= set(rel)
    # the merged GDS holds every cell of the LEF
    script = tmp_path / "cells.py"
    script.write_text("import pya\nly = pya.Layout()\nly.read(gds)\n"
                      "print('CELLS', ' '.join(sorted(c.name for c in ly.each_cell())))\n")
    p = run("klayout", ["-b", "-r", script, "-rd", f"gds={out / 'gds' / platform.GDS}"], timeout=120)
    cells = re.search(r"CELLS (.*)", p.stdout).group(1).split()
    assert set(MACROS) <= set(cells), sorted(set(MACROS) - set(cells))
