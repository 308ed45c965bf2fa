"""`knit-regs template`: the paper's derivation on sky130A, printed and as JSON."""
from __future__ import annotations

import json
import subprocess
import sys


def _run(*args) -> str:
    return subprocess.run([sys.executable, "-m", "knit_regs.cli", "template", *args],
                          capture_output=True, text=True, check=True).stdout


def test_template_json_numbers():
    d = json.loads(_run("--json"))
    sums = {b["name"]: b["sum_um"] for b in d["bounds"]}
    assert sums["H_min,FEOL"] == 1.28                 # 4 x 0.125 + 0.36 + 0.42
    assert sums["H_min,BEOL met1"] == 1.39            # 4 x 0.14 + 3 x 0.23 + 0.14
    assert sums["H_min,BEOL li1"] == 1.36             # 4 x 0.17 + 3 x 0.17 + 0.17
    assert d["binding_beol"] == "H_min,BEOL met1"
    assert d["n_paper"] == 5 and d["height_paper_um"] == 1.7
    assert d["width_budget_paper_um"] == 1.2
    assert sums["H_min,drawn"] == 1.845 and d["n_drawn"] == 6 and d["height_drawn_um"] == 2.04
    assert any(t["name"] == "height" for t in d["template"])


def test_template_table():
    out = _run()
    assert "paper: n = 5 tracks -> 1.70 um" in out and "drawn: n = 6 tracks -> 2.04 um" in out
    for rule in ("nsd.5a", "psd.5a", "met1.2", "li.3", "poly.8", "diff/tap.2"):
        assert rule in out
