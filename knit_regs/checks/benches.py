"""The Milestone-2 vector benches: latches, enables, read ports on shared bitlines.

Each bench is run by ``vectors.check_bench`` in Icarus (the Verilog models) and in
ngspice (the cells' netlists) at tt and ss.  A step changes as few inputs as the
case needs, never a latch's data together with its closing edge (a race in zero-delay
Verilog).  What each bench shows:

* ``latch_<cell>``: Q follows the data while the gate is open and holds while it is
  closed (both stored values);
* ``enable_<cell>``: with the gate open, DE low blocks a write; DE high lets it through;
* ``ports2_<cell>``: two bits (write-enable bit cells) on two 2-port read cells sharing
  RBL0 and RBL1: port 0 reads one bit while port 1 reads the other, then the other way;
* ``bitline_<cell>``: two 1-port read cells on one bitline; only the selected one drives,
  the deselected one is Z (nothing selected: the bitline floats, read as z).
"""
from __future__ import annotations

from .vectors import Bench


def latch(cell: str, d: str = "D", g: str = "GATE", active: int = 1) -> Bench:
    o, c = active, 1 - active
    steps = [{d: 0, g: o}, {d: 1}, {d: 0}, {d: 1}, {g: c}, {d: 0}, {d: 1}, {d: 0},
             {g: o}, {d: 1}, {g: c}, {d: 0}, {d: 1}]
    return Bench(f"latch_{cell}", [("u", cell, {d: d, g: g, "Q": "Q"})], steps, ["Q"])


def enable(cell: str, g: str = "GATE", active: int = 1) -> Bench:
    o, c = active, 1 - active
    steps = [{"D": 0, "DE": 1, g: o}, {"D": 1}, {"DE": 0}, {"D": 0}, {"D": 1}, {"D": 0},
             {"DE": 1}, {g: c}, {"DE": 0}, {"D": 1}, {g: o}, {"DE": 1}, {g: c}]
    return Bench(f"enable_{cell}", [("u", cell, {"D": "D", "DE": "DE", g: g, "Q": "Q"})], steps, ["Q"])


def two_ports(bit: str, port: str) -> Bench:
    inst = [("b0", bit, {"WBL": "wbl", "WE": "we0", "Q": "q0"}),
            ("b1", bit, {"WBL": "wbl", "WE": "we1", "Q": "q1"}),
            ("r0", port, {"A": "q0", "RWL0": "s00", "RWL1": "s10", "RBL0": "rbl0", "RBL1": "rbl1"}),
            ("r1", port, {"A": "q1", "RWL0": "s01", "RWL1": "s11", "RBL0": "rbl0", "RBL1": "rbl1"})]
    off = {"s00": 0, "s10": 0, "s01": 0, "s11": 0}
    steps = [{"wbl": 1, "we0": 1, "we1": 1, **off}, {"we0": 0}, {"wbl": 0}, {"we1": 0}, {"wbl": 1},
             {"s00": 1, "s11": 1},          # port 0 reads bit 0 (1), port 1 reads bit 1 (0)
             {"s00": 0, "s11": 0},          # both bitlines released
             {"s01": 1, "s10": 1},          # port 0 reads bit 1, port 1 reads bit 0
             {"s01": 0, "s10": 0}]
    return Bench(f"ports2_{port}", inst, steps, ["q0", "q1", "rbl0", "rbl1"], ("rbl0", "rbl1"))


def bitline(port: str) -> Bench:
    inst = [("r0", port, {"A": "a0", "RWL": "s0", "RBL": "bl"}),
            ("r1", port, {"A": "a1", "RWL": "s1", "RBL": "bl"})]
    steps = [{"a0": 0, "a1": 1, "s0": 0, "s1": 0}, {"s0": 1}, {"a0": 1}, {"a1": 0}, {"s0": 0},
             {"s1": 1}, {"a1": 1}, {"a0": 0}, {"s1": 0}, {"a0": 1}]
    return Bench(f"bitline_{port}", inst, steps, ["bl"], ("bl",))


def m2_benches() -> list[Bench]:
    return [latch("knit_dlatp_1"), latch("knit_dlatn_1", g="GATE_N", active=0),
            latch("knit_webit_1", d="WBL", g="WE"),
            enable("knit_dlatpe_1"), enable("knit_dlatne_1", g="GATE_N", active=0),
            two_ports("knit_webit_1", "knit_rdt2_1"), two_ports("knit_webit_1", "knit_rdtg2_1"),
            bitline("knit_rdt1_1"), bitline("knit_rdtg1_1")]
