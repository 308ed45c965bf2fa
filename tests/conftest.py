"""Shared fixtures: the sign-off tier builds the whole library once per session."""
from __future__ import annotations


import pytest

from knit_regs import build
from knit_regs.tech import kit


@pytest.fixture(scope="session")
def library():
    """Every cell built and checked (Magic DRC and KLayout in place, LVS), plus the abutment array."""
    results, array = build.build_all(jobs=kit.cores(), array=True)
    return {r.name: r for r in results}, array


# ---------------------------------------------------------------- summary table
# stage of the project's check that each test module belongs to, in flow order
STAGES = {
    "test_rules": "rules vs kit", "test_inwe": "INWE sweep", "test_openroad_site": "site + tracks",
    "test_template": "template", "test_euler": "placement", "test_placer_router": "placement/routing",
    "test_schematic_errors": "schematic errors", "test_pins": "pin access", "test_signoff": "build, DRC, LVS",
    "test_xor": "XOR vs kit", "test_vectors": "Verilog vs SPICE", "test_liberty": "Liberty, OpenSTA",
    "test_block": "block P&R + signoff", "test_datasheet": "datasheets", "test_damage": "damaged copies",
    "test_views": "views (LEF, Verilog)", "test_post_route": "fill after routing", "test_antenna": "antenna views",
    "test_platform": "ORFS platform", "test_orfs": "ORFS flow + signoff",
}
_rows: dict[str, dict] = {}


def pytest_runtest_logreport(report):
    import re
    mod = report.nodeid.split("::")[0].rsplit("/", 1)[-1].removesuffix(".py")
    row = _rows.setdefault(STAGES.get(mod, mod), {"cells": set(), "pass": 0, "fail": 0, "xfail": 0, "seconds": 0.0})
    row["seconds"] += report.duration
    row["cells"] |= set(re.findall(r"knit_[a-z]+_\d+", report.nodeid))
    if report.when == "call" or report.failed:
        key = ("xfail" if hasattr(report, "wasxfail") else "fail" if report.failed
               else "pass" if report.passed else None)
        if key:
            row[key] += 1


def pytest_terminal_summary(terminalreporter):
    from knit_regs import build
    lines = ["| stage | cells | passed | failed | xfail | seconds |", "|---|---:|---:|---:|---:|---:|"]
    for stage, r in _rows.items():
        lines.append(f"| {stage} | {len(r['cells']) or '-'} | {r['pass']} | {r['fail']} | {r['xfail']} | "
                     f"{r['seconds']:.1f} |")
    tot = {k: sum(r[k] for r in _rows.values()) for k in ("pass", "fail", "xfail", "seconds")}
    lines.append(f"| **total** | | {tot['pass']} | {tot['fail']} | {tot['xfail']} | {tot['seconds']:.1f} |")
    text = "\n".join(lines)
    terminalreporter.write_sep("=", "knit-regs check summary (seconds include fixtures such as the library build)")
    terminalreporter.write_line(text)
    build.BUILD.mkdir(exist_ok=True)
    (build.BUILD / "test_summary.md").write_text(text + "\n")
