"""Implant rules of poly contacts that neither DRC deck checks here (sky130 periphery rules):

  licon.9   spacing, no overlap, between poly_licon and psdm: 0.110 um
  licon.15  poly_licon must be enclosed by npc by 0.100 um (licon.18: npc must enclose poly_licon)

poly_licon = licon1 over poly and not over diff/tap (the kit deck's polyLicon1). Measured on the merged,
flattened layers with KLayout's two-layer checks in euclidian metrics (as the kit deck's licon.4 and licon.6):
a cut that overlaps psdm or is not fully inside npc is a violation too.

    check(gds, top=None) -> {"count": n, "violations": [(rule, (x0, y0, x1, y1)), ...]}   (um)
"""
from __future__ import annotations
from pathlib import Path
from .. import template as T

LICON9 = 0.110      # poly_licon to psdm
LICON15 = 0.100     # npc enclosure of poly_licon


def _regions(gds, top=None):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top) if top else ly.top_cell()
    if cell is None:
        raise ValueError(f"no cell {top} in {gds}")

    def reg(name):
        li = ly.find_layer(*T.L[name])
        return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()
    # the regions may refer to the layout (original-layer regions): the caller keeps `ly` alive
    return ly, {n: reg(n) for n in ("licon1", "poly", "diff", "psdm", "npc")}


def poly_licons(r):
    """licon1 cuts over poly that touch no diffusion (a cut on both is licon.5's business, not ours)."""
    cuts = r["licon1"]
    return cuts.interacting(r["poly"]).not_interacting(r["diff"])


def check(gds, top=None):
    import klayout.db as db
    ly, r = _regions(gds, top)
    dbu = ly.dbu
    pl = poly_licons(r)
    um = lambda v: int(round(v / dbu))
    E = db.Metrics.Euclidian        # the kit deck measures spacing and enclosure euclidian
    out = []

    def add(rule, boxes):
        for b in boxes:
            out.append((rule, (round(b.left * dbu, 3), round(b.bottom * dbu, 3),
                               round(b.right * dbu, 3), round(b.top * dbu, 3))))

    # licon.9: edge pairs closer than 0.11 (outside-facing), and any overlap with psdm
    sep = pl.separation_check(r["psdm"], um(LICON9), False, E)
    add("licon.9", (ep.bbox() for ep in sep.each()))
    add("licon.9", (p.bbox() for p in (pl & r["psdm"]).each()))
    # licon.15 / licon.18: npc edges less than 0.1 outside the cut's edges, and cut area outside npc
    enc = r["npc"].enclosing_check(pl, um(LICON15), False, E)
    add("licon.15", (ep.bbox() for ep in enc.each()))
    add("licon.18", (p.bbox() for p in (pl - r["npc"]).each()))
    out.sort()
    return {"count": len(out), "violations": out, "poly_licons": pl.count()}


if __name__ == "__main__":
    import sys
    for g in sys.argv[1:]:
        res = check(Path(g))
        print(g, res["count"], f"(poly licons {res['poly_licons']})")
        for v in res["violations"]:
            print("  ", *v)
