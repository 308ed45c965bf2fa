"""Block tier: OpenROAD places and routes blocks/knit_demo (every cell of the set,
our taps as well taps and row ends, our decaps and fillers as fillers) with zero
detailed-route violations; the routed DEF merged with the cell layouts into one
GDS is clean in Magic DRC and the kit's KLayout deck and matches the routed
Verilog in netgen LVS."""
from __future__ import annotations

import re

import pytest

from knit_regs import paths
from knit_regs import build
from knit_regs.blocks import flow, signoff

DESIGN = "knit_demo"
RELEASE = sorted(s.name for s in build.specs())


@pytest.fixture(scope="module")
def block(library, tmp_path_factory):
    assert flow.LIBERTY.is_file(), f"{flow.LIBERTY} missing: run `knit-regs characterize`"
    missing = [c for c in RELEASE if not (paths.cell_dir(c) / f"{c}.mag").is_file()]
    assert not missing, f"cells not built: {missing}"
    assert not flow.offgrid_lines((flow.LIB / "knit_regs.lef").read_text())
    work = tmp_path_factory.mktemp("block")
    fr = flow.run(DESIGN, work / "route")
    so = signoff.run(DESIGN, fr.def_file, fr.verilog, work / "signoff") if fr.drt_violations == 0 else None
    return fr, so


def test_routed_without_violations(block):
    fr, _ = block
    assert fr.drt_violations == 0, (fr.work / "drt.rpt").read_text()[:2000]


def test_block_uses_every_cell(block):
    fr, _ = block
    comps = fr.def_file.read_text().split("COMPONENTS", 1)[1].split("END COMPONENTS", 1)[0]
    used = set(re.findall(r"^\s*- \S+ (knit_\w+)", comps, re.M))
    assert used == set(RELEASE), sorted(set(RELEASE) - used)


def test_magic_drc_clean(block):
    _, so = block
    assert so is not None
    assert so.magic_drc == 0, so.magic_why


def test_klayout_drc_clean(block):
    _, so = block
    assert so is not None
    assert so.klayout_drc == 0, so.klayout_rules


def test_lvs_matches_routed_verilog(block):
    _, so = block
    assert so is not None
    assert so.lvs_match, so.lvs_detail
    assert so.devices[0] == so.devices[1] > 0 and so.nets[0] == so.nets[1]
