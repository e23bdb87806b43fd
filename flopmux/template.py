"""Row template of flopmux (sky130_fd_sc_hd compatible). Written once, used everywhere.

All dimensions in um. Values read from the kit's tech LEF / cell LEFs (see ../shared/design/template.md).
"""
from dataclasses import dataclass

GRID = 0.005
ROW_H = 2.72
SITE_W = 0.46
SITE = "unithd"
DBL_SITE = "flopmux_dbl"          # 5.44 um site declared by the library LEF (release 2)
TEMPLATES = {"row": 1, "double": 2}   # cell.yaml `template:` -> height in rows

# Double-height frame (template: double), 5.44 um: VGND rails at y=0 and y=DBL_H, VPWR at y=ROW_H. The lower
# half is the single-height row upright, the upper half the same row mirrored about y=ROW_H (a flipped row),
# so every layer of the upper half is y -> DBL_H - y of the lower half. The nwell, psdm and hvtp bands of the
# two halves meet across the VPWR rail and are drawn as one band each. The met1 tracks (0.17 + k*0.34) are
# symmetric about y=ROW_H (DBL_H - 0.17 = 0.17 + 15*0.34), so both halves see the same track grid.
DBL_H = 2 * 2.72

# rails
M1_RAIL_HALF = 0.24               # met1 rail y -0.24..0.24 and 2.48..2.96
LI_RAIL_HALF = 0.085              # li1 rail y -0.085..0.085 and 2.635..2.805
RAIL_MCON_PITCH = 0.46            # rail mcons at x = 0.23 + k*0.46

# wells and implants (full cell width, as the kit's cells do, so abutment is clean)
NWELL_Y = (1.305, 2.91)
NWELL_X_EXT = 0.19
NSDM_Y = (-0.19, 1.015)
PSDM_Y = (1.355, 2.91)
HVTP_Y = (1.25, 2.72)
NPC_Y = (0.975, 1.345)

# Cell edges: what a cell may draw near its left and right edges, so that it abuts every kit cell (the kit's edge
# types are enumerated from its GDS by flopmux/checks/kitedges.py, and every cell is checked beside each of them).
# Within NPC_EDGE (npc.2, npc spacing 0.27) of either edge, npc is exactly the band NPC_Y (mirrored in the upper
# half of a double-height cell), the band most kit cells draw at their edges: any other profile there leaves a
# notch or a gap under 0.27 against some kit cell's npc (conb_1 draws npc from 0.255 inside its edge up to 2.52).
# Layout.draw() cuts a cell's npc to this profile; a poly contact that then loses its npc enclosure (licon.15)
# is the generator's to move inward.
NPC_EDGE = 0.27

# device rows
NDIFF_BOT = 0.235
PDIFF_BOT = 1.485
PDIFF_TOP_MAX = 2.485
NDIFF_TOP_MAX = 0.885
GATE_L = 0.15
POLY_EXT = 0.13                   # poly endcap past diffusion
COL_PITCH = 0.46                  # contact column to contact column across one gate
BREAK_PITCH = 0.56                # contact column to contact column across a diffusion break
CUT = 0.17
CUT_SP = 0.17
DIFF_ENC_END = 0.06               # diffusion past the outer contact columns (licon.5c)
DIFF_ENC_SIDE = 0.04              # licon.5a

# gap between the rows: gate contacts and the horizontal li1 band
PC_Y = (1.075, 1.245)
BAND_Y = (1.065, 1.275)
POLY_PAD_Y = (1.025, 1.295)
LI_ENC_DIR = 0.08                 # li.5 / licon.8a
LI_W = 0.17
LI_SP = 0.17
EDGE_LI = 0.085                   # li1 kept this far inside the cell edge (abutment: 2*0.085 = li.3)

# routing tracks (ORFS sky130hd make_tracks.tcl)
M1_X0, M1_PITCH = 0.17, 0.34
M1_Y0 = 0.17
MCON = 0.17

# met2 inside cells (internal nets only, never pins; LEF OBS): kit met2.1 width 0.14, met2.2 spacing 0.14,
# via 0.15 square enclosed by met1 (via.4a 0.055 / 0.085 one direction) and met2 (via.5a 0.055 / 0.085).
# Cell met2 stays M2_EDGE inside the cell edge (half the met2 spacing) so abutting cells are clean.
M2_W = 0.14
M2_SP = 0.14
M2_EDGE = 0.07
VIA = 0.15

# Device and routing layers keep half their spacing rule from the left and right edges (the kit's own convention,
# so two abutting cells meet the whole rule; rails excepted): diff 0.27, poly 0.21, licon 0.17, li1 0.17,
# mcon 0.19, met1 0.14, via 0.17, met2 0.14. flopmux/checks/kitedges.py checks every cell against it.
EDGE_KEEP = {"diff": 0.135, "poly": 0.105, "licon1": 0.085, "li1": EDGE_LI, "mcon": 0.095, "met1": 0.07,
             "via": 0.085, "met2": M2_EDGE}

# GDS layers (kit layer names)
L = {
    "nwell": (64, 20), "diff": (65, 20), "poly": (66, 20), "licon1": (66, 44),
    "li1": (67, 20), "li1.pin": (67, 16), "li1.label": (67, 5), "mcon": (67, 44),
    "met1": (68, 20), "met1.pin": (68, 16), "met1.label": (68, 5),
    "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "npc": (95, 20),
    "areaid.sc": (81, 4), "prBoundary": (235, 4),
    "nwell.pin": (64, 16), "nwell.label": (64, 5), "pwell.pin": (122, 16), "pwell.label": (64, 59),
}


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 3)


def track_points(x0, y0, x1, y1):
    """met1 track crossings (x, y) inside a bounding box."""
    import math
    pts = []
    i = math.ceil((x0 - M1_X0) / M1_PITCH - 1e-9)
    while M1_X0 + i * M1_PITCH <= x1 + 1e-9:
        j = math.ceil((y0 - M1_Y0) / M1_PITCH - 1e-9)
        while M1_Y0 + j * M1_PITCH <= y1 + 1e-9:
            pts.append((round(M1_X0 + i * M1_PITCH, 3), round(M1_Y0 + j * M1_PITCH, 3)))
            j += 1
        i += 1
    return pts


def track_hits(rects):
    """Track crossings where a whole mcon (0.17 square) lands inside the union of li1 rects."""
    h = MCON / 2
    def inside(x, y):
        # the mcon square must be covered; rects are axis aligned, test by sampling corners+centre
        pts = [(x - h, y - h), (x + h, y - h), (x - h, y + h), (x + h, y + h), (x, y)]
        return all(any(r[0] - 1e-9 <= px <= r[2] + 1e-9 and r[1] - 1e-9 <= py <= r[3] + 1e-9 for r in rects)
                   for px, py in pts) and any(
                       r[0] - 1e-9 <= x - h and x + h <= r[2] + 1e-9 and r[1] - 1e-9 <= y - h and y + h <= r[3] + 1e-9
                       for r in rects)
    if not rects:
        return []
    x0 = min(r[0] for r in rects); y0 = min(r[1] for r in rects)
    x1 = max(r[2] for r in rects); y1 = max(r[3] for r in rects)
    return [p for p in track_points(x0, y0, x1, y1) if inside(*p)]
