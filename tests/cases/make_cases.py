"""Write the generator-v2 test circuits as xschem schematics (run once; the .sch files are committed).

Each circuit is a list of devices (name, kind, drain, gate, source); ports carry
their direction.  Devices sit on a grid with lab_pin labels on the symbol pins
(nfet: D(20,-30) G(-20,0) S(20,30) B(20,0); pfet: S(20,-30) D(20,30)), as in cells/*.sch.
"""
from __future__ import annotations

from pathlib import Path

HERE = Path(__file__).parent
DRIVES = 'knit_drives="X1: wn=0.42 wp=0.42"'


def inv(t, a, y):
    return [(f"MN{t}", "n", y, a, "VGND"), (f"MP{t}", "p", y, a, "VPWR")]


def tinv(t, a, en, enb, y):
    """Clocked (tri-state) inverter: drives y = !a while en=1 (enb=0)."""
    return [(f"MN{t}a", "n", f"n{t}", a, "VGND"), (f"MN{t}e", "n", y, en, f"n{t}"),
            (f"MP{t}a", "p", f"p{t}", a, "VPWR"), (f"MP{t}e", "p", y, enb, f"p{t}")]


def tg(t, a, y, en, enb):
    """Transmission gate a <-> y, on while en=1 (enb=0)."""
    return [(f"MN{t}", "n", y, en, a), (f"MP{t}", "p", y, enb, a)]


def nand2(t, a, b, y):
    return [(f"MN{t}a", "n", y, a, f"s{t}"), (f"MN{t}b", "n", f"s{t}", b, "VGND"),
            (f"MP{t}a", "p", y, a, "VPWR"), (f"MP{t}b", "p", y, b, "VPWR")]


def nor2(t, a, b, y):
    return [(f"MN{t}a", "n", y, a, "VGND"), (f"MN{t}b", "n", y, b, "VGND"),
            (f"MP{t}a", "p", y, a, f"s{t}"), (f"MP{t}b", "p", f"s{t}", b, "VPWR")]


def latch(clk_n, clk_p, d="D", q="Q"):
    """Clocked-inverter latch: input tinv D->X on while clk_n=1 (clk_p=0), output
    inverter X->Q, feedback tinv Q->X on in the other phase."""
    return tinv("i", d, clk_n, clk_p, "X") + inv("o", "X", q) + tinv("f", q, clk_p, clk_n, "X")


CASES = {
    "mux2_tg": (["A0", "A1", "S"], ["Y"],
                inv("s", "S", "SB") + tg("0", "A0", "Y", "SB", "S") + tg("1", "A1", "Y", "S", "SB")),
    "tinv_en": (["A", "EN"], ["Y"], inv("e", "EN", "ENB") + tinv("t", "A", "EN", "ENB", "Y")),
    "dlat_p": (["D", "CLK"], ["Q"], inv("c", "CLK", "CLKB") + latch("CLK", "CLKB")),
    "dlat_n": (["D", "CLK"], ["Q"], inv("c", "CLK", "CLKB") + latch("CLKB", "CLK")),
    "dlat_p_en": (["D", "CLK", "EN"], ["Q"],
                  nand2("g", "CLK", "EN", "GB") + inv("c", "GB", "G") + latch("G", "GB")),
    "dlat_n_en": (["D", "CLK", "EN"], ["Q"],
                  inv("e", "EN", "ENB") + nor2("g", "CLK", "ENB", "G") + inv("c", "G", "GB") + latch("G", "GB")),
    "wlatch_bit": (["D", "WE", "WEB"], ["Q"],
                   tg("w", "D", "X", "WE", "WEB") + inv("o", "X", "Q") + tinv("f", "Q", "WEB", "WE", "X")),
    "rport_tinv1": (["Q", "RE", "REB"], ["RBL"], tinv("r", "Q", "RE", "REB", "RBL")),
    "rport_tinv2": (["Q", "RE0", "RE0B", "RE1", "RE1B"], ["RBL0", "RBL1"],
                    tinv("r0", "Q", "RE0", "RE0B", "RBL0") + tinv("r1", "Q", "RE1", "RE1B", "RBL1")),
    "rport_tg1": (["Q", "RE", "REB"], ["RBL"], tg("r", "Q", "RBL", "RE", "REB")),
    "rport_tg2": (["Q", "RE0", "RE0B", "RE1", "RE1B"], ["RBL0", "RBL1"],
                  tg("r0", "Q", "RBL0", "RE0", "RE0B") + tg("r1", "Q", "RBL1", "RE1", "RE1B")),
    "mux4_tg": (["A0", "A1", "A2", "A3", "S0", "S1"], ["Y"],
                inv("s0", "S0", "S0B") + inv("s1", "S1", "S1B")
                + tg("0", "A0", "Y01", "S0B", "S0") + tg("1", "A1", "Y01", "S0", "S0B")
                + tg("2", "A2", "Y23", "S0B", "S0") + tg("3", "A3", "Y23", "S0", "S0B")
                + tg("4", "Y01", "Y", "S1B", "S1") + tg("5", "Y23", "Y", "S1", "S1B")),
    "nand2": (["A", "B"], ["Y"], nand2("", "A", "B", "Y")),
    "nor2": (["A", "B"], ["Y"], nor2("", "A", "B", "Y")),
    "nand3": (["A", "B", "C"], ["Y"],
              [("MNa", "n", "Y", "A", "x1"), ("MNb", "n", "x1", "B", "x2"), ("MNc", "n", "x2", "C", "VGND"),
               ("MPa", "p", "Y", "A", "VPWR"), ("MPb", "p", "Y", "B", "VPWR"), ("MPc", "p", "Y", "C", "VPWR")]),
    "and2": (["A", "B"], ["X"], nand2("", "A", "B", "YB") + inv("o", "YB", "X")),
    "rom_bit": (["WL"], ["BL"], [("MN1", "n", "BL", "WL", "VGND")]),
    "cam_nor": (["WL", "SL", "SLB"], ["ML"],           # BL/BLB are the write bitlines (inout)
                inv("a", "QB", "Q") + inv("b", "Q", "QB")
                + [("MNw0", "n", "Q", "WL", "BL"), ("MNw1", "n", "QB", "WL", "BLB"),
                   ("MNc0", "n", "ML", "SL", "m0"), ("MNc1", "n", "m0", "QB", "VGND"),
                   ("MNc2", "n", "ML", "SLB", "m1"), ("MNc3", "n", "m1", "Q", "VGND")]),
}
INOUT = {"cam_nor": ["BL", "BLB"]}
# the knit_kind of the library cell each circuit stands for (cells_m2/); the rest are logic
KIND = {"mux2_tg": "mux", "mux4_tg": "mux", "tinv_en": "tristate", "rport_tinv1": "tristate",
        "rport_tinv2": "tristate", "rport_tg1": "tristate", "rport_tg2": "tristate",
        "dlat_p": "latch", "dlat_n": "latch", "dlat_p_en": "latch", "dlat_n_en": "latch",
        "wlatch_bit": "latch", "cam_nor": "latch"}


def sch(inputs: list[str], outputs: list[str], devices, inouts=(), kind: str | None = None) -> str:
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {type=subcircuit",
           'format="@name @pinlist @symname"', 'template="name=x1"', DRIVES]
    out += [f'knit_kind="{kind}"'] if kind else []
    out += ["}", "V {}", "S {}", "E {}"]
    y = -300
    for p in inputs:
        out.append(f"C {{devices/ipin.sym}} -400 {y} 0 0 {{name=p_{p} lab={p}}}")
        y += 40
    for p in outputs:
        out.append(f"C {{devices/opin.sym}} 400 {y} 0 0 {{name=p_{p} lab={p}}}")
        y += 40
    for p in list(inouts) + ["VPWR", "VGND", "VPB", "VNB"]:
        out.append(f"C {{devices/iopin.sym}} 500 {y} 0 0 {{name=p_{p} lab={p}}}")
        y += 40
    for i, (name, kind, d, g, s) in enumerate(devices):
        x0, y0 = 200 * (i % 8), 300 * (i // 8) + 100
        if kind == "n":
            sym, model, w, pins = "nfet_01v8", "nfet_01v8", "wn", [((20, -30), d), ((-20, 0), g), ((20, 30), s), ((20, 0), "VNB")]
        else:
            sym, model, w, pins = "pfet_01v8_hvt", "pfet_01v8_hvt", "wp", [((20, -30), s), ((-20, 0), g), ((20, 30), d), ((20, 0), "VPB")]
        out.append(f"C {{sky130_fd_pr/{sym}.sym}} {x0} {y0} 0 0 {{name={name} L=0.15 W={w} nf=1 mult=1 "
                   f"model={model} spiceprefix=X}}")
        for k, ((dx, dy), net) in enumerate(pins):
            out.append(f"C {{devices/lab_pin.sym}} {x0 + dx} {y0 + dy} 0 0 {{name=l_{name}_{k} lab={net}}}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    for stem, (ins, outs, devs) in CASES.items():
        (HERE / f"{stem}.sch").write_text(sch(ins, outs, devs, INOUT.get(stem, ()), KIND.get(stem)))
        print(stem, len(devs), "devices")
