# KLayout Python (run with the kit's Python: it has klayout.db). Compares every cell of
# OURS against every cell of KIT on Activ, GatPoly and Metal1: XOR area aligned at the
# origin, and under each mirror (x, y, both) re-aligned to the cell's boundary.
# Usage: python originality.py OURS.gds[,OURS2.gds...] KIT.gds OUT.json
import json
import sys

import klayout.db as db

LAYERS = [(1, 0), (5, 0), (8, 0)]  # Activ, GatPoly, Metal1
BOUNDARY = (189, 4)


def regions(layout, cell):
    out = []
    for l, d in LAYERS:
        li = layout.find_layer(l, d)
        out.append(db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region())
    return out


def frame(layout, cell):
    li = layout.find_layer(*BOUNDARY)
    box = db.Region(cell.begin_shapes_rec(li)).bbox() if li is not None else db.Box()
    return box if not box.empty() else cell.bbox()


def variants(regs, box):
    """(name, regions) for the cell as drawn and under each mirror, boundary back at its place."""
    w, h = box.left + box.right, box.bottom + box.top
    yield "as drawn", regs
    for name, t in (("mirror x", db.Trans(db.Trans.M90, db.Vector(w, 0))),
                    ("mirror y", db.Trans(db.Trans.M0, db.Vector(0, h))),
                    ("rotate 180", db.Trans(db.Trans.R180, db.Vector(w, h)))):
        yield name, [r.transformed(t) for r in regs]


def main(ours_paths, kit_path, out_path):
    kit = db.Layout()
    kit.read(kit_path)
    kit_cells = [(c.name, regions(kit, c)) for c in kit.each_cell() if not c.name.startswith("$")]
    rows = []
    for path in ours_paths.split(","):
        ours = db.Layout()
        ours.read(path)
        top = ours.top_cell()
        mine = regions(ours, top)
        dbu = ours.dbu
        best = None
        for vname, regs in variants(mine, frame(ours, top)):
            for kname, kregs in kit_cells:
                area = sum((a ^ b).area() for a, b in zip(regs, kregs)) * dbu * dbu
                if best is None or area < best[0]:
                    best = (area, kname, vname)
        rows.append({"cell": top.name, "closest_kit_cell": best[1], "orientation": best[2],
                     "xor_area_um2": round(best[0], 4), "kit_cells": len(kit_cells)})
    with open(out_path, "w") as f:
        json.dump(rows, f, indent=1)


main(*sys.argv[1:])
