"""Library views: OpenROAD reads the LEF without a warning, and the Verilog
models compile in Icarus with and without USE_POWER_PINS."""
from __future__ import annotations

import subprocess

from knit_regs import paths
from knit_regs.tools import which
from knit_regs.tech import kit
from knit_regs.tech.corners import TYPICAL
from knit_regs.views import cli as views


def test_openroad_reads_lef_without_warnings(library, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text("\n".join([
        f"read_lef {kit.tech_lef()}", f"read_lef {paths.SITE_LEF}", f"read_lef {paths.CELL_LEF}",
        'puts "MASTERS [llength [[lindex [[ord::get_db] getLibs] end] getMasters]]"']) + "\n")
    p = subprocess.run([which("openroad"), "-exit", "-no_init", "-no_splash", str(script)],
                       capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert "[WARNING" not in out and "[ERROR" not in out, out
    assert f"MASTERS {len(paths.built_cells())}" in out


def test_verilog_compiles_with_and_without_power_pins(library, tmp_path):
    lib = paths.liberty(TYPICAL.name)
    v = tmp_path / "knit_regs.v"
    v.write_text(views.verilog_library(paths.built_cells(), lib.read_text()))
    assert v.read_text().count("specify") >= 2 * 6          # every inv/buf has its delays
    for extra in ([], ["-DUSE_POWER_PINS"]):
        p = subprocess.run([which("iverilog"), *extra, "-o", str(tmp_path / "x.vvp"), str(v)],
                           capture_output=True, text=True)
        assert p.returncode == 0, p.stderr
