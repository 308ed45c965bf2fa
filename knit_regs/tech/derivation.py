"""The paper's minimum-height method (seed 000, Sec. II.A and II.C, eqs. 1-5) on sky130A.

H_min,FEOL = 2 EN_p + 2 EN_n + W_n + W_p                    (1)
H_min,BEOL = 4 S_m + 3 CE_m + W_m       (first routing metal)  (2)
n = ceil(max(FEOL, BEOL) / P)            P = 0.34 um track     (3), (4)
W_n + W_p <= n P - 2 EN_p - 2 EN_n                              (5)

then the rule-complete bound that the paper leaves out (wells, gate end-caps,
a poly contact between the diffusions), which fixes the height we use.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from . import rules as R
from .template import TRACK_PITCH


@dataclass
class Term:
    term: str
    rule: str
    value: int   # nm, already multiplied by its count
    count: int = 1

    def as_dict(self) -> dict:
        return {"term": self.term, "rule": self.rule, "count": self.count,
                "value_um": R.um(self.value)}


@dataclass
class Bound:
    name: str
    terms: list[Term] = field(default_factory=list)

    @property
    def total(self) -> int:
        return sum(t.value for t in self.terms)

    def as_dict(self) -> dict:
        return {"name": self.name, "terms": [t.as_dict() for t in self.terms],
                "sum_um": R.um(self.total)}


def _t(term: str, rule: R.Rule, count: int = 1) -> Term:
    return Term(term, rule.name, rule.value * count, count)


def feol() -> Bound:
    return Bound("H_min,FEOL", [
        _t("2 EN_p (psdm over p-diff)", R.PSD_5A, 2),
        _t("2 EN_n (nsdm over n-diff)", R.NSD_5A, 2),
        _t("W_n (nfet_01v8 in areaid.standardc)", R.DIFFTAP_2_STDCELL),
        _t("W_p (pfet_01v8_hvt minimum)", R.PFET_HVT_WMIN),
    ])


def beol_li1() -> Bound:
    # li.5 asks for 0.08 on one pair of opposite sides only; put it along the row
    # so the pad is licon-sized (0.17) across the row height.
    pad = R.Rule("licon.1 + 2x0 (li.5 along the row)", R.LICON_1.value, "li1 pad height")
    return Bound("H_min,BEOL li1", [
        _t("4 S (li1 spacing)", R.LI_3, 4),
        _t("3 CE (li1 pad over licon)", pad, 3),
        _t("W (li1 rail, minimum width)", R.LI_1),
    ])


def beol_met1() -> Bound:
    # met1.4 (0.03) on every side, met1.5 (0.06) put along the row.
    pad = R.Rule("mcon.1 + 2 met1.4", R.CT_1.value + 2 * R.M1_4.value, "met1 pad height")
    return Bound("H_min,BEOL met1", [
        _t("4 S (met1 spacing)", R.M1_2, 4),
        _t("3 CE (met1 pad over mcon)", pad, 3),
        _t("W (met1 rail, minimum width)", R.M1_1),
    ])


def rule_complete() -> Bound:
    """Height that a drawn cell really needs (rules the paper's formula ignores).

    From the VGND edge up: half the poly spacing to the mirrored row's end-caps,
    the gate end-cap, W_n, the gap between the diffusions (the larger of the well
    rules and one row of poly contacts), W_p, the end-cap, half the poly spacing.
    """
    gap_contact = R.LICON_14.value + R.LICON_1.value + R.LICON_9_PSD.value
    gap_well = R.DIFFTAP_9.value + R.DIFFTAP_8.value
    gap = R.Rule("max(licon.14+licon.1+licon.9/psdm.5a, diff/tap.9+diff/tap.8)",
                 max(gap_contact, gap_well), "n-diff to p-diff gap")
    half_space = R.Rule("poly.2 / 2", R.POLY_2.value // 2, "half poly spacing to the next row")
    return Bound("H_min,drawn", [
        _t("2 x half poly spacing across the rails", half_space, 2),
        _t("2 x gate end-cap", R.POLY_8, 2),
        _t("W_n", R.DIFFTAP_2_STDCELL),
        _t("W_p", R.PFET_HVT_WMIN),
        _t("diffusion gap", gap),
    ])


def tracks(height_nm: int) -> int:
    return math.ceil(height_nm / TRACK_PITCH)


def width_budget(n: int) -> int:
    """Eq. (5): W_n + W_p <= n P - 2 EN_p - 2 EN_n."""
    return n * TRACK_PITCH - 2 * R.PSD_5A.value - 2 * R.NSD_5A.value


def derive() -> dict:
    f, bl, bm, drawn = feol(), beol_li1(), beol_met1(), rule_complete()
    binding = max((bl, bm), key=lambda b: b.total)
    n_paper = tracks(max(f.total, binding.total))
    n_drawn = tracks(drawn.total)
    return {
        "bounds": [b.as_dict() for b in (f, bl, bm, drawn)],
        "binding_beol": binding.name,
        "n_paper": n_paper,
        "height_paper_um": R.um(n_paper * TRACK_PITCH),
        "width_budget_paper_um": R.um(width_budget(n_paper)),
        "n_drawn": n_drawn,
        "height_drawn_um": R.um(n_drawn * TRACK_PITCH),
    }


def table(d: dict) -> str:
    rows = [("term", "rule", "value (um)", "sum (um)")]
    for b in d["bounds"]:
        for t in b["terms"]:
            rows.append((t["term"], t["rule"], f"{t['value_um']:.3f}", ""))
        rows.append((b["name"], "", "", f"{b['sum_um']:.3f}"))
    w = [max(len(r[i]) for r in rows) for i in range(4)]
    lines = ["  ".join(c.ljust(w[i]) for i, c in enumerate(r)).rstrip() for r in rows]
    lines.insert(1, "  ".join("-" * x for x in w))
    lines += [
        "",
        f"binding BEOL layer: {d['binding_beol']}",
        f"paper: n = {d['n_paper']} tracks -> {d['height_paper_um']:.2f} um,"
        f" width budget Wn+Wp <= {d['width_budget_paper_um']:.2f} um",
        f"drawn: n = {d['n_drawn']} tracks -> {d['height_drawn_um']:.2f} um",
    ]
    return "\n".join(lines)
