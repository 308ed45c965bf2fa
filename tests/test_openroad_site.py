"""OpenROAD accepts the generated knit SITE and tracks: floorplan rows and track grids.

Fails (never skips) when openroad or the kit tech LEF is missing.
"""
from __future__ import annotations

import re
import subprocess

from knit_regs.tools import which
from knit_regs.tech import kit
from knit_regs.tech import template as T
from knit_regs.views import site

# die/core in nm; core height a whole number of rows, width a whole number of sites
DIE = (0, 0, 20000, 20000)
CORE_X0, CORE_Y0 = 6 * T.SITE_W, 1 * T.HEIGHT      # 2.76, 2.04 um
N_ROWS, N_SITES = 7, 32
CORE = (CORE_X0, CORE_Y0, CORE_X0 + N_SITES * T.SITE_W, CORE_Y0 + N_ROWS * T.HEIGHT)


def _um(nm: int) -> str:
    return f"{nm / 1000:.3f}"


def test_committed_files_match_generator():
    assert (site.LIB_DIR / site.SITE_LEF).read_text() == site.site_lef()
    assert (site.LIB_DIR / site.TRACKS_TCL).read_text() == site.tracks_tcl()
    assert site.site_lef() == site.site_lef() and site.tracks_tcl() == site.tracks_tcl()


def test_openroad_floorplan_rows_and_tracks(tmp_path):
    openroad = which("openroad")          # ToolError (test failure) when missing
    tech_lef = kit.tech_lef()
    assert (CORE[3] - CORE[1]) % T.HEIGHT == 0

    (tmp_path / "top.v").write_text(
        "module top (a, y);\n  input a;\n  output y;\nendmodule\n")
    script = tmp_path / "fp.tcl"
    script.write_text("\n".join([
        f"read_lef {{{tech_lef}}}",
        f"read_lef {{{site.LIB_DIR / site.SITE_LEF}}}",
        f"read_verilog {{{tmp_path / 'top.v'}}}",
        "link_design top",
        f"initialize_floorplan -site {T.SITE_NAME}"
        f" -die_area {{{' '.join(map(_um, DIE))}}} -core_area {{{' '.join(map(_um, CORE))}}}",
        f"source {{{site.LIB_DIR / site.TRACKS_TCL}}}",
        "set block [ord::get_db_block]",
        'puts "ROWS [llength [$block getRows]]"',
        "foreach r [$block getRows] {",
        '  puts "ROW [[$r getSite] getName] [$r getSiteCount] [$r getOrient]"',
        "}",
        'puts "TRACKGRIDS [llength [$block getTrackGrids]]"',
        "",
    ]))
    proc = subprocess.run([openroad, "-exit", "-no_init", str(script)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    log = proc.stdout + proc.stderr
    assert proc.returncode == 0, log
    errors = [ln for ln in log.splitlines() if "[ERROR" in ln]
    assert not errors, log

    m = re.search(r"Added (\d+) rows of (\d+) site (\S+?)\.?$", log, re.M)
    assert m, log
    assert (int(m.group(1)), int(m.group(2)), m.group(3)) == (N_ROWS, N_SITES, T.SITE_NAME), log
    assert f"ROWS {N_ROWS}" in log
    rows = re.findall(r"^ROW (\S+) (\d+) (\S+)$", log, re.M)
    assert len(rows) == N_ROWS
    assert all(s == T.SITE_NAME and int(n) == N_SITES for s, n, _ in rows), rows
    assert {o for _, _, o in rows} == {"R0", "MX"}, rows      # alternate, sharing rails
    assert "TRACKGRIDS 6" in log, log
