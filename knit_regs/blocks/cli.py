"""`knit-regs block`: place and route a block of knit cells, then sign it off.

OpenROAD (flow.tcl) routes blocks/<design>/ on knit rows with our tap and
filler/decap cells; signoff.py merges the routed DEF with the cell layouts into
one GDS, runs Magic DRC, the kit's KLayout deck and netgen LVS.
"""
from __future__ import annotations

import json
from dataclasses import asdict
from pathlib import Path

from .. import paths
from . import flow, signoff


def add_arguments(p) -> None:
    p.add_argument("design", nargs="?", default="knit_demo", help="folder under blocks/ (default knit_demo)")
    p.add_argument("--work", type=Path, default=None, help="output folder (default build/blocks/<design>)")
    p.add_argument("--liberty", type=Path, default=flow.LIBERTY, help="Liberty for OpenROAD")
    p.add_argument("--no-klayout", action="store_true", help="skip the KLayout deck")
    p.add_argument("--route-only", action="store_true", help="stop after detailed routing")
    p.add_argument("--json", action="store_true", help="machine-readable summary")


def run(args) -> int:
    work = (args.work or paths.BUILD / "blocks" / args.design).resolve()
    fr = flow.run(args.design, work / "route", flow.knit_library(args.liberty))
    summary = {"design": args.design, "work": str(work), "drt_violations": fr.drt_violations,
               "instances": fr.instances, "route_seconds": fr.seconds}
    ok = fr.drt_violations == 0
    if not args.route_only:
        so = signoff.run(args.design, fr.def_file, fr.verilog, work / "signoff", klayout=not args.no_klayout)
        d = asdict(so)
        summary.update({k: d[k] for k in ("magic_drc", "magic_why", "klayout_drc", "klayout_rules",
                                          "lvs_match", "lvs_detail", "devices", "nets", "seconds")})
        summary["gds"] = str(so.gds)
        ok = ok and so.magic_drc == 0 and so.lvs_match and (args.no_klayout or so.klayout_drc == 0)
    summary["ok"] = ok
    if args.json:
        print(json.dumps(summary, indent=2))
    else:
        print(f"{args.design}: {fr.instances} instances, DRT violations {fr.drt_violations} ({fr.seconds} s)")
        if not args.route_only:
            kl = "skipped" if args.no_klayout else summary["klayout_drc"]
            print(f"  GDS {summary['gds']}")
            print(f"  Magic DRC {summary['magic_drc']}  KLayout DRC {kl}  LVS: {summary['lvs_detail']} "
                  f"(devices {summary['devices'][0]}/{summary['devices'][1]}, nets {summary['nets'][0]}/{summary['nets'][1]})")
            for n, why in summary["magic_why"]:
                print(f"    magic {n:5d} {why}")
            for r, n in (summary["klayout_rules"] or {}).items():
                print(f"    klayout {n:5d} {r}")
        print("PASS" if ok else "FAIL")
    return 0 if ok else 1
