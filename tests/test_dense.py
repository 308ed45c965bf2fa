"""Dense block tier: blocks/knit_dense (behavioural RTL synthesized by Yosys onto our
cells: gates, the D latches, the write-enable bit and the transmission-gate read port)
placed and routed by OpenROAD at 70 % utilisation (80 %: docs/unmet.md), with repair_design's
buffers and sizing.  It must route without detailed-route violations,
be clean in Magic DRC and the kit's KLayout deck, match the routed Verilog in netgen
LVS, and its routed netlist must simulate like the RTL."""
from __future__ import annotations

import pytest

from knit_regs.blocks import dense, flow

LOGIC_MIN = 10          # instances of each of inv, nand2, nor2, and2 at least, and of each storage cell


@pytest.fixture(scope="module", params=[dense.ROUTES_CLEAN], ids=lambda u: f"u{round(100 * u)}")
def block(library, request):
    """The block routed and signed off at dense.ROUTES_CLEAN (the routing is the run's one
    routing at that utilisation: docs/unmet.md counts its cells too; its row dense-utilisation
    routes 80 %, which does not route clean since issue 36)."""
    assert flow.LIBERTY.is_file(), f"{flow.LIBERTY} missing: run `knit-regs characterize`"
    res = dense.sign_off(*dense.routed(request.param))
    print(dense.report(res))
    return res


def test_routed_without_violations(block):
    rpt = (block.route_dir / "drt.rpt").read_text()
    sites = [f"{n:5d} {k}" for k, n in list(block.drt_sites.items())[:10]]
    assert block.drt_violations == 0, "\n".join(rpt.splitlines()[:30] + ["where (violation_sites):"] + sites)


def test_magic_drc_clean(block):
    assert block.signoff.magic_drc == 0, block.signoff.magic_why


def test_klayout_drc_clean(block):
    assert block.signoff.klayout_drc == 0, block.signoff.klayout_rules


def test_lvs_matches_routed_verilog(block):
    so = block.signoff
    assert so.lvs_match, so.lvs_detail
    assert so.devices[0] == so.devices[1] > 0 and so.nets[0] == so.nets[1]


def test_routed_netlist_simulates_like_rtl(block):
    assert block.sim_vectors > 0
    assert block.sim_mismatches == 0, block.sim_examples


def test_synthesized_cells_each_used_many_times(block):
    used = {m: n for m, n in block.synth_cells.items() if m in dense.functional_cells()}
    assert used and all(n > 1 for n in used.values()), used
    fams = {f: sum(n for m, n in used.items() if m.startswith(f + "_")) for f in dense.GATE_FAMILIES}
    assert all(n >= LOGIC_MIN for n in fams.values()), fams


def test_storage_cells_each_used_many_times(block):
    """The positive and negative D latch, the write-enable bit and the TG read port, each chosen
    by synthesis from the behavioural RTL (operand, result and memory latches, the read bus)."""
    synthesized = {m: block.synth_cells.get(m, 0) for m in dense.STORAGE_CELLS}
    routed = {m: block.cells.get(m, 0) for m in dense.STORAGE_CELLS}
    assert all(n >= LOGIC_MIN for n in routed.values()), routed
    assert routed == synthesized, (synthesized, routed)
