"""Library views: OpenROAD reads the LEF without a warning, and the Verilog
models compile in Icarus with and without USE_POWER_PINS."""
from __future__ import annotations

import os
import subprocess
import sys

import pytest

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


FRESH = """
import sys
from pathlib import Path
from knit_regs import build
from knit_regs.views import lef
spec = next(s for s in build.specs() if s.name == sys.argv[1])
circ = build.netlist(spec, Path(sys.argv[2]))
lay, _, _ = build.layout(spec, circ)
sys.stdout.write(lef.macro(lay, build.record(spec, circ, lay)))
"""


@pytest.mark.parametrize("seed", ["4242"])
def test_cell_regenerates_byte_equal_in_a_fresh_interpreter(seed, tmp_path):
    """The layout follows the solver's search, so a set or dict order that changed with the
    interpreter's hash seed would change the cell: knit_nand2_1 generated from its schematic
    by generator v2 in a new interpreter with another PYTHONHASHSEED gives the committed
    LEF macro byte for byte (its ANTENNA lines aside: they come from Magic's extraction)."""
    cell = "knit_nand2_1"
    lib = paths.CELL_LEF.read_text()
    block = lib[lib.index(f"MACRO {cell}\n"):lib.index(f"END {cell}\n") + len(f"END {cell}\n")]
    committed = "".join(ln for ln in block.splitlines(keepends=True) if not ln.lstrip().startswith("ANTENNA"))
    p = subprocess.run([sys.executable, "-c", FRESH, cell, str(tmp_path)], capture_output=True, text=True,
                       env=dict(os.environ, PYTHONHASHSEED=seed, PYTHONPATH=str(paths.ROOT)), timeout=600)
    assert p.returncode == 0, p.stderr[-2000:]
    assert p.stdout == committed
