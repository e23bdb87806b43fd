"""Every cell beside every kind of kit edge: the kit's edge types, derived from its own GDS and LEF, and rows that
stand a library cell beside one representative of each.

Edge types. The kit's single-height core cells are the LEF macros of CLASS CORE (and its CORE subclasses) that
are 2.72 um tall. A cell side's profile is the geometry a neighbour across the seam can interact with, clipped to
a window at that edge and written in seam coordinates (distance into the kit cell, y), so a left and a right
edge with the same geometry are one type: rows hold cells mirrored in x (FN / FS, the detailed placer's mirror
optimisation), so either side of a kit cell can face either side of ours.
  - wells and implants, drawn to the edge and merging across it (nwell, nsdm, psdm, npc, hvtp, lvtn): every
    shape within their spacing rule of the edge, and what reaches past it (WELLS)
  - device and routing layers (diff, tap, poly, licon1, li1, mcon, met1): every shape within template.EDGE_KEEP
    of the edge, half their spacing rule. Library cells keep that half (keep_violations below, run on every
    cell), so a kit shape further in cannot come within the rule of ours; a kit shape closer in makes its own
    type.
The profile of the usual kit edge (or4bb_4 stands for 700-odd sides) and of each rarer one (conb_1's npc 0.255
inside its edge, tap cells' psdm over the substrate tap, the decaps' tall npc ...) is one type each.

Rows. cover() picks kit cells whose two sides together hold every type (greedily, narrowest first). For a
library cell X, the row sequence is X K1 X K1~ X K2 X K2~ ... X, where K~ is K mirrored in x: so each type meets
X's left and X's right side. The sequence is cut into runs between kit taps (rows.MAX_RUN_UM) and placed as row
pairs, upright and flipped (double-height cells span a pair), between a pair of kit rows below and above that
hold the cover cells too, a kit tap between each two (some kit cells are not clean beside each other: npc.2).
Both DRC decks must report 0 on it.
"""
from __future__ import annotations
import functools
import re
from dataclasses import dataclass, field
from pathlib import Path
from .. import template as T
from ..tools import KIT_GDS, KIT_LEF
from . import rows

# (gds layer, window um, the rule that sets the window)
WELLS = {"nwell": ((64, 20), 1.27, "nwell.2a"), "nsdm": ((93, 44), 0.38, "nsdm.1"),
         "psdm": ((94, 20), 0.38, "psdm.1"), "npc": ((95, 20), 0.27, "npc.2"),
         "hvtp": ((78, 44), 0.38, "hvtp.2"), "lvtn": ((125, 44), 0.38, "lvtn.2")}
DEVICES = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44), "li1": (67, 20),
           "mcon": (67, 44), "met1": (68, 20)}
OUTSIDE = 0.4          # how far past its edge a kit shape is taken (nwell reaches 0.19 out)
DBU = 1000
ABOVE_MET1 = ((68, 44), (69, 20), (70, 20), (71, 20), (72, 20))    # via, met2 .. met5


def window(layer):
    if layer in WELLS:
        return WELLS[layer][1]
    return T.EDGE_KEEP["diff" if layer == "tap" else layer]


@dataclass
class EdgeType:
    profile: tuple                               # ((layer, ((x0, y0, x1, y1), ...)), ...) in dbu, seam at x = 0
    sides: list = field(default_factory=list)    # [(kit cell, 'L' | 'R')]

    @property
    def rep(self):
        return self.sides[0]


def kit_core_cells():
    """{name: width um} of the kit LEF's single-height CLASS CORE* macros (the probe cells among them included)."""
    text = KIT_LEF.read_text()
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1", text, re.S | re.M):
        cls = re.search(r"^\s*CLASS (CORE[^;]*);", m.group(2), re.M)
        size = re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+)", m.group(2), re.M)
        if cls and size and abs(float(size.group(2)) - T.ROW_H) < 1e-6:
            out[m.group(1)] = float(size.group(1))
    return out


def _profile(cell, side, ly):
    import klayout.db as db
    W = cell.bbox_per_layer(ly.find_layer(*T.L["areaid.sc"])).width()
    key = []
    for layer, gl in [(n, v[0]) for n, v in WELLS.items()] + list(DEVICES.items()):
        li = ly.find_layer(*gl)
        if li is None:
            continue
        w = int(round(window(layer) * DBU)) - 1           # shapes at exactly the rule do not interact
        o = int(OUTSIDE * DBU)
        if side == "L":
            clip, t = db.Box(-o, -o, w, int(T.ROW_H * DBU) + o), db.Trans(0, 0)
        else:
            clip, t = db.Box(W - w, -o, W + o, int(T.ROW_H * DBU) + o), db.Trans(db.Trans.M90, W, 0)
        reg = (db.Region(cell.begin_shapes_rec(li)).merged() & db.Region(clip)).transformed(t)
        rects = []
        for p in reg.merged().each():
            for tz in p.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                b = tz.bbox()
                rects.append((b.left, b.bottom, b.right, b.top))
        if rects:
            key.append((layer, tuple(sorted(rects))))
    return tuple(key)


@functools.lru_cache(maxsize=1)
def _kit():
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(KIT_GDS))
    return ly


@functools.lru_cache(maxsize=1)
def left_out():
    """Kit core cells that are not row partners: those drawing on via1 / met2 and above (probe_p_8, probec_p_8:
    probe pads on met4 / met5 that overhang the rows above and below and clash with each other), and LEF macros
    missing from the GDS."""
    ly = _kit()
    out = []
    for name in sorted(kit_core_cells()):
        c = ly.cell(name)
        if c is None or any(ly.find_layer(*l) is not None and not c.bbox_per_layer(ly.find_layer(*l)).empty()
                            for l in ABOVE_MET1):
            out.append(name)
    return tuple(out)


@functools.lru_cache(maxsize=1)
def edge_types():
    """[EdgeType] of the kit's single-height core cells (but left_out()), most common first; each type's sides
    are sorted so that the narrowest cell comes first (its representative)."""
    ly = _kit()
    cells = kit_core_cells()
    types = {}
    for name in sorted(cells):
        if name in left_out():
            continue
        c = ly.cell(name)
        for side in ("L", "R"):
            types.setdefault(_profile(c, side, ly), EdgeType(None)).sides.append((name, side))
    out = []
    for prof, t in types.items():
        t.profile = prof
        t.sides.sort(key=lambda s: (cells[s[0]], s))
        out.append(t)
    return sorted(out, key=lambda t: (-len(t.sides), t.rep))


def cover():
    """Kit cells whose sides hold every edge type: greedy, most new types first, then narrowest, then name."""
    types = edge_types()
    width = kit_core_cells()
    has = {}
    for i, t in enumerate(types):
        for name, _ in t.sides:
            has.setdefault(name, set()).add(i)
    left, out = set(range(len(types))), []
    while left:
        best = min(has, key=lambda n: (-len(has[n] & left), width[n], n))
        out.append(best)
        left -= has[best]
    return out


def sequence(name, kit=None):
    """Row sequence standing `name` beside every cover cell upright and mirrored: X K1 X K1~ X ... X. Items are
    cell names or (cell name, True) for a cell mirrored in x."""
    seq = [name]
    for k in (kit or cover()):
        seq += [k, name, (k, True), name]
    return seq


def array(gds: Path, name: str, out: Path, top_name=None):
    """GDS of `name` (from `gds`) in row pairs of its sequence, between kit rows; returns (path, rows)."""
    kit = cover()
    ly = rows._load([gds])
    seq = sequence(name, kit)
    body = rows._chunks(ly, seq)
    span = max(sum(rows._width(ly.cell(rows.item_name(i))) for i in r) for r in body)
    # kit rows below and above: the cover cells again and again, a tap between each two (kit cells are not all
    # clean beside each other: npc.2 between some of them), as long as the widest body row
    kr, i = [rows.TAP], 0
    while sum(rows._width(ly.cell(x)) for x in kr) < span:
        kr += [kit[i % len(kit)], rows.TAP]
        i += 1
    rr = [list(kr), list(kr)]
    for r in body:
        rr += [list(r), list(r)]
    rr += [list(kr), list(kr)]
    top = ly.create_cell(top_name or f"kitedges_{name}")
    rows._place_rows(ly, top, rr)
    rows._write(ly, top, out)
    return out, rr


def faced(rr, name):
    """{(type index, 'left' | 'right')} of the edge types that stand beside `name` in rows rr (both sides of a
    kit cell known, mirrored or not)."""
    side_of = {}
    for i, t in enumerate(edge_types()):
        for s in t.sides:
            side_of[s] = i
    got = set()
    for r in rr:
        for a, b in zip(r, r[1:]):
            if rows.item_name(b) == name and rows.item_name(a) != name:
                k, fx = rows.item_name(a), rows.item_mirrored(a)
                got.add((side_of[(k, "L" if fx else "R")], "left"))
            if rows.item_name(a) == name and rows.item_name(b) != name:
                k, fx = rows.item_name(b), rows.item_mirrored(b)
                got.add((side_of[(k, "R" if fx else "L")], "right"))
    return got


def keep_violations(gds: Path, cell_name=None):
    """Device and routing shapes of a library cell within template.EDGE_KEEP of its left or right edge, the rails
    (met1, li1 and their mcons, drawn to the edge by the template) excepted; and npc within template.NPC_EDGE of
    either edge that is not the template band. [(layer, (x0, y0, x1, y1) um)]."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell_name) if cell_name else ly.top_cell()
    box = top.bbox_per_layer(ly.find_layer(*T.L["prBoundary"]))
    W, H = box.width(), box.height()
    nrows = round(H / (T.ROW_H * DBU))
    rail_y = [k * T.ROW_H for k in range(nrows + 1)]

    def reg(layer):
        li = ly.find_layer(*T.L[layer])
        return db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()

    def u(v):
        return int(round(v * DBU))

    def zones(d):
        return db.Region([db.Box(u(-1), u(-1), u(d), H + u(1)), db.Box(W - u(d), u(-1), W + u(1), H + u(1))])

    out = []
    for layer, d in T.EDGE_KEEP.items():
        r = reg(layer)
        if layer in ("met1", "li1", "mcon"):
            half = {"met1": T.M1_RAIL_HALF, "li1": T.LI_RAIL_HALF, "mcon": 0.085}[layer]
            rails = db.Region([db.Box(u(-1), u(y - half), W + u(1), u(y + half)) for y in rail_y])
            r = r - rails
        for p in (r & zones(d)).each():
            b = p.bbox()
            out.append((layer, tuple(round(v / DBU, 3) for v in (b.left, b.bottom, b.right, b.top))))
    band = db.Region()
    for k in range(nrows):
        y0, y1 = T.NPC_Y if k % 2 == 0 else (T.ROW_H - T.NPC_Y[1], T.ROW_H - T.NPC_Y[0])
        band.insert(db.Box(u(-1), u(k * T.ROW_H + y0), W + u(1), u(k * T.ROW_H + y1)))
    z = zones(T.NPC_EDGE)
    bad = ((reg("npc") & z) ^ (band & z & db.Region(box)))
    for p in bad.merged().each():
        b = p.bbox()
        out.append(("npc", tuple(round(v / DBU, 3) for v in (b.left, b.bottom, b.right, b.top))))
    return out
