"""Proof of the knit130 platform: designs/knit130/knit_lines goes through the whole
ORFS flow (synth, floorplan, place, CTS, route, finish) on our cells only, then
our own sign-off of the flow's final GDS: detailed route clean, Magic DRC and the
kit's KLayout deck clean, netgen LVS unique match, and check_antennas checks nets."""
from __future__ import annotations

import pytest

from knit_regs.blocks import orfs
from knit_regs.views import platform

DESIGN = "knit_lines"


@pytest.fixture(scope="module")
def proof(library):
    platform.write()
    res = orfs.run_flow(DESIGN, cores=2)
    orfs.sign_off(res, threads=2)
    print(orfs.summary(res))
    return res


def test_routed_clean(proof):
    assert proof.drt_violations == 0


def test_only_our_cells(proof):
    assert proof.instances and all(n.startswith("knit_") for n in proof.instances), proof.instances
    logic = sum(v for k, v in proof.instances.items() if k.startswith(("knit_inv", "knit_buf", "knit_tie")))
    assert logic >= 200
    assert any(k.startswith("knit_decap_") for k in proof.instances)      # fill after routing
    assert proof.instances.get("knit_tap_1", 0) > 0


def test_magic_drc_clean(proof):
    assert proof.magic_drc == 0, proof.magic_why


def test_klayout_drc_clean(proof):
    assert proof.klayout_in_core == 0, proof.klayout_rules
    assert proof.klayout_drc == 0, proof.klayout_rules


def test_lvs_matches(proof):
    assert proof.lvs_match, proof.lvs_detail
    assert proof.devices[0] == proof.devices[1] > 0 and proof.nets[0] == proof.nets[1]


def test_antennas_are_checked(proof):
    assert proof.antenna_nets_checked > 0
    assert proof.antenna_violations == 0

