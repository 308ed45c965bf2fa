"""KLayout (pya) batch script for knit_regs.checks.xor: our cells vs the kit's cells.

Run with `klayout -b -r xor_kit.py -rd ...` (the klayout Python module is not
importable from plain python3).  Two modes:

Both modes take -rd layers=... and -rd boundary=... (see below).

compare: -rd ours=<text file, one GDS path per line> -rd kit=<GDS>;<GDS>... -rd out=<json>
    For each of our GDS (its top cell) and every kit cell of the same abutment
    width (prBoundary 235/4 or 236/0, else areaid.standardc
    81/4, else the cell bbox), both aligned with the
    abutment box's lower-left corner at the origin, XOR layers diff, poly, li1,
    met1 and write the XOR areas (um^2) per layer to <json>.
extract: -rd extract=<cell> -rd src=<GDS> -rd dst=<GDS>
    Copy one cell (with its subcells) of <src> into a new GDS <dst>.
"""
import json

import pya

def var(name, default=None):
    g = globals()
    return g[name] if name in g else default


def _pairs(text):
    return [tuple(int(v) for v in s.split("/")) for s in text.split(",")]


# the layer tables come from knit_regs/tech/layers.py as -rd layers=name:l/d,... and
# -rd boundary=l/d,...: the abutment box is the first boundary layer present, else the bbox
LAYERS = [(s.split(":")[0],) + _pairs(s.split(":")[1])[0] for s in var("layers").split(",")]
BOUNDARY = _pairs(var("boundary"))


def abutment(ly, cell):
    for ln, dt in BOUNDARY:
        li = ly.find_layer(ln, dt)
        if li is not None:
            box = pya.Region(cell.begin_shapes_rec(li)).bbox()
            if not box.empty():
                return box
    return cell.bbox()


def shapes(ly, cell, box):
    """Flattened layer regions of `cell`, moved so `box` starts at the origin (in um units of dbu 0.001)."""
    out = {}
    mag = ly.dbu / 0.001
    t = pya.ICplxTrans(mag, 0, False, pya.Vector(-round(box.left * mag), -round(box.bottom * mag)))
    for name, ln, dt in LAYERS:
        li = ly.find_layer(ln, dt)
        r = pya.Region() if li is None else pya.Region(cell.begin_shapes_rec(li))
        out[name] = r.transformed(t).merged()
    return out


def size(ly, box):
    return round(box.width() * ly.dbu * 1000), round(box.height() * ly.dbu * 1000)  # nm


def top_of(ly, path):
    tops = ly.top_cells()
    stem = path.rsplit("/", 1)[-1].rsplit(".", 1)[0]
    for c in tops:
        if c.name == stem:
            return c
    if len(tops) != 1:
        raise RuntimeError("%s: %d top cells, none named %s" % (path, len(tops), stem))
    return tops[0]


def do_compare():
    kit = []          # (lib, cell name, (w, h) nm, layout, cell)
    for path in [p for p in var("kit").split(";") if p]:
        ly = pya.Layout()
        ly.read(path)
        lib = path.rsplit("/", 1)[-1].rsplit(".", 1)[0]
        for cell in ly.each_cell():
            if cell.name.startswith(lib + "__"):
                kit.append((lib, cell.name, size(ly, abutment(ly, cell)), ly, cell))
    by_width = {}
    for k in kit:
        by_width.setdefault(k[2][0], []).append(k)
    cache = {}
    results = []
    for path in [l.strip() for l in open(var("ours")) if l.strip()]:
        ly = pya.Layout()
        ly.read(path)
        cell = top_of(ly, path)
        box = abutment(ly, cell)
        w, h = size(ly, box)
        mine = shapes(ly, cell, box)
        pairs = []
        for lib, name, (kw, kh), kly, kcell in by_width.get(w, []):
            if name not in cache:
                cache[name] = shapes(kly, kcell, abutment(kly, kcell))
            theirs = cache[name]
            areas = {}
            for lname, _, _ in LAYERS:
                areas[lname] = (mine[lname] ^ theirs[lname]).area() * 1e-6   # dbu 0.001 um -> um^2
            pairs.append({"kit": name, "lib": lib, "width_nm": kw, "height_nm": kh,
                          "same_size": kh == h, "areas": areas})
        results.append({"path": path, "cell": cell.name, "width_nm": w, "height_nm": h,
                        "kit_cells": len(kit), "pairs": pairs})
    with open(var("out"), "w") as f:
        json.dump(results, f, indent=1)


def do_extract():
    src = pya.Layout()
    src.read(var("src"))
    cell = src.cell(var("extract"))
    if cell is None:
        raise RuntimeError("no cell %s in %s" % (var("extract"), var("src")))
    dst = pya.Layout()
    dst.dbu = src.dbu
    dst.cell(dst.add_cell(cell.name)).copy_tree(cell)
    dst.write(var("dst"))


if var("extract"):
    do_extract()
else:
    do_compare()
