"""Pins reached with room: the usable met1 track crossings of every signal pin, counted from the LEF alone.

A crossing is a point (x, y) of the template's met1 grid (x = M1_X0 + k * M1_PITCH, y = M1_Y0 + j * M1_PITCH in cell
coordinates) where the router can drop an L1M1 via and leave on met1:
  - the via's mcon square lies inside the union of the pin's li1 rectangles, and
  - at least one of the via's met1 pads (the kit tech LEF's L1M1 vias: 0.29 x 0.23 or 0.23 x 0.29) keeps the met1
    spacing M1_SPACE (m1.2, Euclidean; touching or overlapping fails) from every met1 rectangle of the macro: the
    VPWR / VGND rails and the met1 OBS (internal met1 of any net, the pin's own included: the router does not
    know it).
Every signal pin needs MIN_CROSSINGS. Nothing here reads the layout generator's data: the LEF is what a router sees.
"""
from __future__ import annotations
import functools
import math
import re
from .. import template as T
from ..tools import KIT_TLEF
from . import lefcheck

MIN_CROSSINGS = 2
M1_SPACE = 0.14           # m1.2
EPS = 1e-6


@functools.lru_cache(maxsize=1)
def via_pads():
    """(mcon half size, [(pad half width, pad half height)]) of the kit tech LEF's fixed L1M1 vias (L1M1_PR*)."""
    text = KIT_TLEF.read_text()
    pads, cut = set(), None
    for m in re.finditer(r"^VIA (L1M1_PR\S*) DEFAULT\n(.*?)^END \1", text, re.S | re.M):
        for layer, rect in re.findall(r"LAYER (\w+) ;\s*RECT ([-0-9. ]+);", m.group(2)):
            x0, y0, x1, y1 = (float(v) for v in rect.split())
            if layer == "met1":
                pads.add((round((x1 - x0) / 2, 3), round((y1 - y0) / 2, 3)))
            elif layer == "mcon":
                cut = round((x1 - x0) / 2, 3)
    if cut is None or not pads:
        raise ValueError(f"{KIT_TLEF}: no L1M1_PR via")
    # the centred variant (0.29 x 0.29) holds both others: it is never the only one that fits
    return cut, sorted(p for p in pads if not any(q != p and q[0] <= p[0] and q[1] <= p[1] for q in pads))


def _gap(a, b):
    """Euclidean distance between rectangles a and b; negative when they overlap."""
    dx = max(b[0] - a[2], a[0] - b[2])
    dy = max(b[1] - a[3], a[1] - b[3])
    if dx < 0 and dy < 0:
        return max(dx, dy)
    return math.hypot(max(dx, 0), max(dy, 0))


def _covered(sq, rects):
    """True when the square sq lies inside the union of rects (axis-aligned; checked on the cut's own grid)."""
    import klayout.db as db
    u = lambda v: int(round(v * 1000))
    reg = db.Region([db.Box(*map(u, r)) for r in rects])
    return (db.Region(db.Box(*map(u, sq))) - reg).is_empty()


def pad_clear(x, y, met1):
    """True when one of the L1M1 via's met1 pads centred at (x, y) keeps M1_SPACE from every rectangle of met1."""
    _, pads = via_pads()
    return any(all(_gap((x - hx, y - hy, x + hx, y + hy), b) >= M1_SPACE - EPS for b in met1) for hx, hy in pads)


def grid_crossings(li1, met1):
    """[(x, y, usable)] of every grid point whose mcon lies inside the union of the li1 rectangles; usable when a
    via pad there is clear of the met1 rectangles (pad_clear)."""
    cut, _ = via_pads()
    if not li1:
        return []
    out = []
    for x, y in T.track_points(min(r[0] for r in li1), min(r[1] for r in li1),
                               max(r[2] for r in li1), max(r[3] for r in li1)):
        if _covered((x - cut, y - cut, x + cut, y + cut), li1):
            out.append((x, y, pad_clear(x, y, met1)))
    return out


def crossings(macro: dict, pin: str):
    """grid_crossings of a LEF macro's pin: its li1 PORT rectangles against the rails and the met1 OBS."""
    rects = [r for layer, r in macro["pins"][pin]["ports"] if layer == "li1"]
    block = [r for layer, r in macro["obs"] if layer == "met1"]
    for rail in ("VPWR", "VGND"):
        block += [r for layer, r in macro["pins"].get(rail, {}).get("ports", []) if layer == "met1"]
    return grid_crossings(rects, block)


def counts(lef) -> dict:
    """{macro: {pin: usable crossings}} of every signal pin in a LEF (path or text)."""
    lib = lefcheck.parse(lef)["macros"]
    return {name: {p: sum(ok for _, _, ok in crossings(m, p)) for p, d in m["pins"].items()
                   if d.get("use", "SIGNAL") == "SIGNAL"} for name, m in lib.items()}


def problems(lef, cells=None) -> list[str]:
    """Pins with fewer than MIN_CROSSINGS usable crossings: 'cell/pin: n usable of m on the pin'."""
    lib = lefcheck.parse(lef)["macros"]
    out = []
    for name in sorted(cells or lib):
        m = lib[name]
        for p, d in sorted(m["pins"].items()):
            if d.get("use", "SIGNAL") != "SIGNAL":
                continue
            c = crossings(m, p)
            n = sum(ok for _, _, ok in c)
            if n < MIN_CROSSINGS:
                out.append(f"{name}/{p}: {n} usable met1 crossings of {len(c)} on the pin "
                           f"(usable: {[(x, y) for x, y, ok in c if ok]})")
    return out
