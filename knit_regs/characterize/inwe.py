"""Inverse-narrow-width-effect (INWE) check: threshold voltage vs. width in ngspice.

The paper (docs/references/000_821663b5eb7a1284.txt, Sec. II.C, Figs. 3-4)
plots Vth against W for several supplies.  This module does the same for the
kit's sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt at L = 0.15 um.

Vth extraction (constant-current method): Vth is the gate-source voltage at
which |ID| = 100 nA * W/L, with the drain at |VDS| = the supply, the source
and bulk at 0 V (nfet) or at VDD (pfet).  |VGS| is swept 0..1.8 V in 1 mV
steps and `meas dc ... when` interpolates log10(|ID| * L/W) = -7 between the
two bracketing points.

ONE ngspice process runs everything: the deck loads the combined model library
once, and its .control block loops (foreach, alterparam, reset) over supplies
and widths, echoing one RESULT line per point, which Python parses.
"""
from __future__ import annotations

import argparse
import math
import re
import time
from pathlib import Path

from .. import paths
from ..tech import kit
from ..tools import ngspice, which

L_UM = 0.15
I_SPEC = 100e-9                      # A per square (W/L = 1)
VGS_MAX = 1.8
VGS_STEP = 0.001
SUPPLIES = (0.35, 0.6, 1.2, 1.8)     # V, |VDS| = supply
# W grid (um).  The kit's nshort (nfet_01v8) and phighvt (pfet_01v8_hvt) model
# bins at L = 0.15 start at W = 0.42 um; W = 0.36 um has no bin for nfet_01v8
# (ngspice: "could not find a valid modelname"); the 0.36 um nfets of the
# standard cells are sky130_fd_pr__special_nfet_01v8, a different model.
# The grid includes the bin edges 0.55, 1.0 and 3.0 um.
WIDTHS = {
    "nfet": (0.42, 0.5, 0.55, 0.65, 0.75, 1.0, 1.3, 1.65, 2.0, 2.5, 3.0),
    "pfet": (0.42, 0.5, 0.55, 0.65, 0.75, 1.0, 1.3, 1.65, 2.0, 2.5, 3.0),
}
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8_hvt"}
DEVICES = ("nfet", "pfet")

_RESULT = re.compile(r"^RESULT\s+(nfet|pfet)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def _fmt(x: float) -> str:
    return f"{x:g}"


def deck_text(lib: Path) -> str:
    """The whole ngspice deck (netlist + .control loop)."""
    wn = " ".join(_fmt(w) for w in WIDTHS["nfet"])
    wp = " ".join(_fmt(w) for w in WIDTHS["pfet"])
    vs = " ".join(_fmt(v) for v in SUPPLIES)
    n_pts = int(round(VGS_MAX / VGS_STEP))
    lines = [
        "* knit_regs INWE sweep: Vth (constant current 100nA*W/L) vs W, L=0.15",
        f".lib {lib} tt",
        f".param wn={_fmt(WIDTHS['nfet'][0])} wp={_fmt(WIDTHS['pfet'][0])} vsup={_fmt(SUPPLIES[-1])}",
        "* nfet: drain at vsup, source/bulk at 0, gate swept by Vgn",
        f"Xn dn gn 0 0 {MODELS['nfet']} L={_fmt(L_UM)} W={{wn}}",
        "Vdn dn 0 {vsup}",
        "Vgn gn 0 0",
        "* pfet: source/bulk at vsup, drain at 0, Vgp = VSG (gate = vsup - VSG)",
        f"Xp 0 gp sp sp {MODELS['pfet']} L={_fmt(L_UM)} W={{wp}}",
        "Vsp sp 0 {vsup}",
        "Vgp sp gp 0",
        ".control",
        f"set wns = ( {wn} )",
        f"set wps = ( {wp} )",
        f"set vsups = ( {vs} )",
        f"echo INFO vgs_points {n_pts + 1}",
        "foreach vd $vsups",
        "  alterparam vsup = $vd",
        "  foreach w $wns",
        "    alterparam wn = $w",
        "    reset",
        f"    dc Vgn 0 {_fmt(VGS_MAX)} {_fmt(VGS_STEP)}",
        f"    let lid = log10(abs(i(Vdn)) * {_fmt(L_UM)} / $w)",
        "    let vt = -999",
        f"    meas dc vt when lid={_fmt(math.log10(I_SPEC))} cross=1",
        "    echo RESULT nfet $w $vd $&vt",
        "    destroy all",
        "  end",
        "  foreach w $wps",
        "    alterparam wp = $w",
        "    reset",
        f"    dc Vgp 0 {_fmt(VGS_MAX)} {_fmt(VGS_STEP)}",
        f"    let lid = log10(abs(i(Vsp)) * {_fmt(L_UM)} / $w)",
        "    let vt = -999",
        f"    meas dc vt when lid={_fmt(math.log10(I_SPEC))} cross=1",
        "    echo RESULT pfet $w $vd $&vt",
        "    destroy all",
        "  end",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# the kit's ngspice init settings (HSPICE-compatible nf/W handling, no model check)


def parse(log: str) -> list[dict]:
    """RESULT lines -> rows; every expected point appears, missing ones as NaN."""
    got: dict[tuple[str, float, float], float] = {}
    for line in log.splitlines():
        m = _RESULT.match(line.strip())
        if not m:
            continue
        dev, w, vd, vt = m.groups()
        try:
            v = float(vt)
        except ValueError:
            v = math.nan
        if v <= -900:            # sentinel: meas found no crossing
            v = math.nan
        got[(dev, round(float(w), 6), round(float(vd), 6))] = v
    rows = []
    for dev in DEVICES:
        for vd in SUPPLIES:
            for w in WIDTHS[dev]:
                vt = got.get((dev, round(w, 6), round(vd, 6)), math.nan)
                rows.append({"device": dev, "model": MODELS[dev], "w_um": w, "l_um": L_UM,
                             "supply_v": vd, "vth_v": vt})
    return rows


def sweep(out_dir) -> list[dict]:
    """Write the deck into out_dir, run ngspice once, return one row per (device, supply, W).

    Row keys: device, model, w_um, l_um, supply_v, vth_v (|Vth| in V for the pfet, NaN if
    not found).  Raises kit.ToolError when ngspice or the kit's model library is missing.
    """
    which("ngspice")
    lib = kit.section_lib("tt")                 # raises if the kit's library is missing
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    deck = out / "inwe.sp"
    deck.write_text(deck_text(lib))
    proc = ngspice.run(deck)
    log = proc.stdout + ("\n--- stderr ---\n" + proc.stderr if proc.stderr else "")
    (out / "inwe.log").write_text(log)
    if proc.returncode != 0 and "RESULT" not in proc.stdout:
        raise RuntimeError(f"ngspice failed (rc={proc.returncode}); see {out / 'inwe.log'}")
    return parse(proc.stdout)


def _table(rows: list[dict], dev: str) -> str:
    vals = {(r["w_um"], r["supply_v"]): r["vth_v"] for r in rows if r["device"] == dev}
    head = "| W [um] | " + " | ".join(f"VDD={_fmt(v)} V" for v in SUPPLIES) + " |"
    sep = "|---:|" + "---:|" * len(SUPPLIES)
    out = [head, sep]
    for w in WIDTHS[dev]:
        cells = []
        for vd in SUPPLIES:
            v = vals[(w, vd)]
            cells.append("n/a" if not math.isfinite(v) else f"{v * 1e3:.1f}")
        out.append(f"| {w:.2f} | " + " | ".join(cells) + " |")
    return "\n".join(out)


def plot(rows: list[dict], png: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.4))
    titles = {"nfet": "nfet_01v8, L=0.15 um", "pfet": "pfet_01v8_hvt, L=0.15 um"}
    for ax, dev in zip(axes, DEVICES):
        for vd in SUPPLIES:
            pts = [(r["w_um"], r["vth_v"] * 1e3) for r in rows
                   if r["device"] == dev and r["supply_v"] == vd]
            ax.plot([p[0] for p in pts], [p[1] for p in pts], marker="o", ms=3, lw=1.2,
                    label=f"VDD={_fmt(vd)} V")
        ax.set_title(titles[dev], fontsize=10)
        ax.set_xlabel("W [um]")
        ax.set_ylabel("Vth [mV]" if dev == "nfet" else "|Vth| [mV]")
        ax.grid(True, lw=0.4, alpha=0.6)
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png, dpi=90, metadata={"Software": None})
    plt.close(fig)


def report(rows: list[dict], md: Path, png_name: str) -> None:
    lib_rel = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
    n = len(rows)
    text = f"""# Inverse-narrow-width effect (INWE) in SKY130

Check of the paper's Sec. II.C (Figs. 3-4: Vth vs. W at several supplies) for
the devices this library uses.  Generated by `knit-regs inwe`
(knit_regs/characterize/inwe.py); do not edit by hand.

## Method

- Devices: `{MODELS['nfet']}` and `{MODELS['pfet']}`, L = {_fmt(L_UM)} um, nf = 1,
  tt corner, 27 C, instantiated as subcircuits (`Xn`, `Xp`).
- Vth by the constant-current method: Vth = VGS at which |ID| = 100 nA * W/L.
  nfet: drain at VDS = supply, source and bulk at 0 V.  pfet: source and bulk at
  VDD = supply, drain at 0 V (|VDS| = supply); the pfet column is |Vth| = VSG.
- |VGS| is swept 0 ... {_fmt(VGS_MAX)} V in {_fmt(VGS_STEP * 1e3)} mV steps (`dc`); `meas dc vt when
  lid=-7` finds the crossing of lid = log10(|ID| * L/W), interpolated between
  the two bracketing points.
- Widths: {', '.join(_fmt(w) for w in WIDTHS['nfet'])} um for both devices;
  supplies {', '.join(_fmt(v) for v in SUPPLIES)} V.  {n} points in all.
- Minimum width: the kit's model bins for nfet_01v8 and pfet_01v8_hvt at
  L = 0.15 um start at W = 0.42 um.  W = 0.36 um has no nfet_01v8 bin (ngspice
  stops with "could not find a valid modelname"); the 0.36 um nfets in the
  sky130_fd_sc_hd cells are `sky130_fd_pr__special_nfet_01v8`, a different
  model, so the nfet sweep starts at 0.42 um.  Bin edges at W = 0.55, 1.0 and
  3.0 um lie on the grid; steps there come from the binned models.

## Deck

One deck, `build/inwe/inwe.sp`, run by one `ngspice -b` process (raw output in
`build/inwe/inwe.log`; a `.spiceinit` there sets the kit's `ngbehavior=hsa`
and `ng_nomodcheck`):

- `.lib {lib_rel} tt`, loaded once.
- `.param wn wp vsup`, used as `W={{wn}}`, `W={{wp}}` and `{{vsup}}` in the netlist.
- `.control`: `foreach vd $vsups` / `foreach w $wns` (and `$wps`), each point
  `alterparam`, `reset`, `dc`, `let lid = ...`, `meas dc vt when lid=-7`,
  `echo RESULT <device> <W> <VDD> <Vth>`; Python parses the RESULT lines.

## Results: nfet_01v8, Vth [mV]

{_table(rows, 'nfet')}

## Results: pfet_01v8_hvt, |Vth| [mV]

{_table(rows, 'pfet')}

![Vth vs W]({png_name})

## Reproduce

```
knit-regs inwe            # writes build/inwe/ and docs/reports/inwe.{{md,png}}
python -m pytest -q tests/test_inwe.py
```

Needs ngspice on PATH and PDK_ROOT pointing at a directory holding sky130A.
"""
    md.write_text(text)


def add_arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--out-dir", type=Path, default=paths.BUILD / "inwe",
                        help="where the deck and the ngspice log go (default: build/inwe)")
    parser.add_argument("--report-dir", type=Path, default=paths.REPORTS,
                        help="where inwe.md and inwe.png go (default: docs/reports)")


def run(args: argparse.Namespace) -> int:
    t0 = time.monotonic()
    rows = sweep(args.out_dir)
    dt = time.monotonic() - t0
    args.report_dir.mkdir(parents=True, exist_ok=True)
    png = args.report_dir / "inwe.png"
    plot(rows, png)
    report(rows, args.report_dir / "inwe.md", png.name)
    bad = [r for r in rows if not math.isfinite(r["vth_v"])]
    for dev in DEVICES:
        print(f"{MODELS[dev]}  Vth [mV]" + (" (|Vth|)" if dev == "pfet" else ""))
        print(_table(rows, dev))
        print()
    print(f"{len(rows)} points, {len(bad)} without Vth; ngspice {dt:.1f} s; "
          f"wrote {args.report_dir / 'inwe.md'} and {png}")
    return 1 if bad else 0
