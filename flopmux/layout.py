"""Layout generator for row cells: diffusion islands of contact columns and gates, routed on li1.

A cell's layout source (cells/<family>/layout.py) describes islands, gate contacts and pins with
this small API; the generator draws every shape from flopmux.template and writes GDS with klayout.db.
The template decides the cell edges (npc cut to the template band within NPC_EDGE of either side, _edge_npc)
and gives pins room (li1 extended until each pin has two usable met1 crossings, _room).
Rules it cannot meet (li1 spacing in the gap band, pins without two usable met1 crossings, a gate contact
touching a gate of another net) raise LayoutError naming the cell: no half-drawn cell is written.
"""
from __future__ import annotations
from dataclasses import dataclass, field
import math
from . import template as T
from .checks import pinroom

RAILS = ("VGND", "VPWR")


class LayoutError(Exception):
    pass


@dataclass
class Island:
    x0: float                      # x of the first contact column
    cols: list                     # [(n_net, p_net), ...]
    gates: list                    # [net, ...] len(cols)-1
    wn: float
    wp: float
    half: int = 0                  # double-height cells: 0 lower (upright) half, 1 upper (flipped) half

    def col_x(self, i):
        return T.snap(self.x0 + i * T.COL_PITCH)

    def gate_x(self, i):
        return T.snap(self.x0 + i * T.COL_PITCH + T.COL_PITCH / 2)


@dataclass
class Cell:
    name: str                      # full name, flopmux__inv_1
    sites: int
    rows: int = 1                  # 1: single-height row (template: row), 2: double height (template: double)
    islands: list = field(default_factory=list)
    pads: list = field(default_factory=list)       # (x, net, half)
    pins: dict = field(default_factory=dict)       # net -> direction
    shapes: dict = field(default_factory=dict)     # layer -> [rects]
    nets: dict = field(default_factory=dict)       # li1 rect index -> net (for pins)
    pin_rects: dict = field(default_factory=dict)  # net -> [rects]
    access: dict = field(default_factory=dict)     # net -> li1 rects meant for router access
    extra: list = field(default_factory=list)      # explicit li1 rects (net, rect)
    explicit: list = field(default_factory=list)   # explicit shapes (layer, rect, net)
    psdm: list = None                              # psdm rects replacing the template band (see set_psdm)
    more_labels: list = field(default_factory=list)  # (net, x, y): labels of further li1 pieces of a pin
    _flip: bool = False                            # drawing the upper half of a double-height cell

    @property
    def width(self):
        return T.snap(self.sites * T.SITE_W)

    @property
    def height(self):
        return T.snap(self.rows * T.ROW_H)

    def _half_ok(self, half):
        if half not in (0, 1) or (half and self.rows != 2):
            raise LayoutError(f"{self.name}: half {half} needs a double-height cell (template: double)")

    def island(self, x0, cols, gates, wn, wp, half=0):
        """Islands and pads of a double-height cell's upper half (half=1) are given in the coordinates of
        the lower half and drawn mirrored about y = ROW_H (the upper half is a flipped row)."""
        if len(gates) != len(cols) - 1:
            raise LayoutError(f"{self.name}: island needs len(gates) == len(cols)-1")
        self._half_ok(half)
        self.islands.append(Island(x0, cols, gates, wn, wp, half))

    def pad(self, x, net, half=0):
        self._half_ok(half)
        self.pads.append((T.snap(x), net, half))

    def li(self, net, x0, y0, x1, y1):
        """An explicit li1 access shape for a net (e.g. to give a pin its second track hit)."""
        self.extra.append((net, (x0, y0, x1, y1)))

    def rect(self, layer, x0, y0, x1, y1, net=None):
        """An explicit shape (layout sources that draw by hand). li1 shapes with a net become that net's
        shapes; use pin_shape() for the li1 shapes meant as a pin's access."""
        self.explicit.append((layer, (x0, y0, x1, y1), net))

    def pin_shape(self, net, x0, y0, x1, y1):
        """An explicit li1 pin access shape (drawn on li1 and on the li1 pin layer)."""
        self.explicit.append(("li1", (x0, y0, x1, y1), net))
        self.access.setdefault(net, []).append((T.snap(x0), T.snap(y0), T.snap(x1), T.snap(y1)))

    def set_psdm(self, *rects):
        """Replace the template psdm band by these rects (x0, y0, x1, y1): for poly contacts higher in the gap
        than the template's (licon.9: poly licon 0.11 from psdm; psdm.5a: p diffusion enclosed by 0.125)."""
        self.psdm = list(rects)

    def pin(self, net, direction):
        self.pins[net] = direction

    def label(self, net, x, y):
        """One more li1 label of pin `net` at (x, y): for a pin whose li1 pieces are joined only on met1
        (each piece carrying a pin shape needs its own label)."""
        self.more_labels.append((net, x, y))

    # ------------------------------------------------------------------ drawing
    def _my(self, y0, y1):
        return (T.DBL_H - y1, T.DBL_H - y0) if self._flip else (y0, y1)

    def add(self, layer, x0, y0, x1, y1, net=None):
        y0, y1 = self._my(min(y0, y1), max(y0, y1))
        r = (T.snap(min(x0, x1)), T.snap(min(y0, y1)), T.snap(max(x0, x1)), T.snap(max(y0, y1)))
        self.shapes.setdefault(layer, []).append(r)
        if net is not None:
            self.nets.setdefault(net, []).append(r) if layer == "li1" else None
        return r

    def draw(self):
        W = self.width
        H = self.height
        if self.rows not in (1, 2):
            raise LayoutError(f"{self.name}: {self.rows} rows (1 or 2)")
        dbl = self.rows == 2
        err = lambda m: LayoutError(f"{self.name}: layout: {m}")
        # frame, wells, implants, rails (double height: the nwell/psdm/hvtp bands of both halves are one band)
        mir = lambda y: T.snap(T.DBL_H - y)
        self.add("prBoundary", 0, 0, W, H)
        self.add("areaid.sc", 0, 0, W, H)
        self.add("nwell", -T.NWELL_X_EXT, T.NWELL_Y[0], W + T.NWELL_X_EXT, mir(T.NWELL_Y[0]) if dbl else T.NWELL_Y[1])
        self.add("nsdm", 0, T.NSDM_Y[0], W, T.NSDM_Y[1])
        if dbl:
            self.add("nsdm", 0, mir(T.NSDM_Y[1]), W, mir(T.NSDM_Y[0]))
        for r in self.psdm or [(0, T.PSDM_Y[0], W, mir(T.PSDM_Y[0]) if dbl else T.PSDM_Y[1])]:
            self.add("psdm", *r)
        self.add("hvtp", 0, T.HVTP_Y[0], W, mir(T.HVTP_Y[0]) if dbl else T.HVTP_Y[1])
        self.add("npc", 0, T.NPC_Y[0], W, T.NPC_Y[1])
        if dbl:
            self.add("npc", 0, mir(T.NPC_Y[1]), W, mir(T.NPC_Y[0]))
        for net, yc in self.rails():
            self.add("met1", 0, yc - T.M1_RAIL_HALF, W, yc + T.M1_RAIL_HALF)
            self.add("li1", 0, yc - T.LI_RAIL_HALF, W, yc + T.LI_RAIL_HALF, net)
            for k in range(self.sites):
                xc = T.RAIL_MCON_PITCH / 2 + k * T.RAIL_MCON_PITCH
                self.add("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        feats = [{} for _ in range(self.rows)]    # per half: net -> list of (x0, x1) extents in the band
        for half in range(self.rows):
            self._flip = half == 1
            self._draw_half(half, feats[half], err)
        self._flip = False
        for layer, r, net in self.explicit:
            self.add(layer, *r, net)
        for net, r in self.extra:
            self.access.setdefault(net, []).append(self.add("li1", *r, net))
        for half in range(self.rows):
            self._flip = half == 1
            self._draw_bands(feats[half], err)
        self._flip = False
        self._edge_npc()
        for n in self.pins:
            self.pin_rects.setdefault(n, []).extend(self.access.get(n, []))
        for n in self.pins:
            if n not in self.pin_rects:
                raise err(f"pin {n} has no li1 band shape")
        self._room()
        for n in self.pins:
            usable = [(x, y) for x, y, ok in pinroom.grid_crossings(self.pin_rects[n], self.shapes.get("met1", [])) if ok]
            if len(usable) < pinroom.MIN_CROSSINGS:
                raise err(f"pin {n} has {len(usable)} usable met1 track crossings {usable} (< {pinroom.MIN_CROSSINGS})")
        self._check_li_spacing(err)
        # labels
        self.labels = [(n, (r[0] + r[2]) / 2, (r[1] + r[3]) / 2) for n, rs in self.pin_rects.items() for r in rs[:1]]
        self.labels += [(n, x, y) for n, x, y in self.more_labels]
        return self

    def _room(self, reach=0.7):
        """Pins with fewer than pinroom.MIN_CROSSINGS usable met1 crossings (flopmux.checks.pinroom's rule, here on
        the cell's own met1) get li1 extensions, straight or L-shaped and 0.17 wide, from any li1 of their net to
        more grid points within `reach`, the smallest first. An extension is taken only where the net's li1 with it
        has no li.3 (0.17) spacing or notch fault it did not have, touches no li1 of another net and stays
        template.EDGE_LI inside the cell's sides; it becomes a pin shape (labelled when it grew from li1 that is no
        pin shape). A pin that still lacks room is left to the caller."""
        import klayout.db as db
        met1 = self.shapes.get("met1", [])
        h, W = 0.085, self.width
        u = lambda v: int(round(v * 1000))
        reg = lambda rects: db.Region([db.Box(*map(u, r)) for r in rects]).merged()
        sp = u(T.LI_SP)

        def faults(own, other):     # spacing / notch violations and shapes of other nets touched
            return own.space_check(sp).count() + own.separation_check(other, sp).count() + \
                other.interacting(own).count()

        for n in sorted(self.pins):
            while True:
                have = pinroom.grid_crossings(self.pin_rects[n], met1)
                if sum(ok for _, _, ok in have) >= pinroom.MIN_CROSSINGS:
                    break
                taken = {(x, y) for x, y, ok in have if ok}
                own_rects = set(self.nets.get(n, [])) | set(self.pin_rects[n])
                own, other = reg(own_rects), reg([q for q in self.shapes.get("li1", []) if q not in own_rects])
                base = faults(own, other)
                rs = sorted(own_rects)          # any li1 of the pin's net can lead to a new pin shape
                x0, y0 = min(r[0] for r in rs) - reach, min(r[1] for r in rs) - reach
                x1, y1 = max(r[2] for r in rs) + reach, max(r[3] for r in rs) + reach
                best = None
                for x, y in T.track_points(x0, y0, x1, y1):
                    if (x, y) in taken or not pinroom.pad_clear(x, y, met1):
                        continue
                    s = (x - h, y - h, x + h, y + h)
                    if s[0] < T.EDGE_LI - 1e-9 or s[2] > W - T.EDGE_LI + 1e-9:
                        continue
                    for r in rs:
                        for path in self._paths(r, x, y):
                            cost = sum((e[2] - e[0]) * (e[3] - e[1]) for e in path)
                            if best is not None and cost >= best[0]:
                                continue
                            if faults(own + reg(path), other) > base:
                                continue
                            best = (cost, path, r not in self.pin_rects[n], (x, y))
                if best is None:
                    break
                for e in best[1]:
                    self.shapes.setdefault("li1", []).append(e)
                    self.nets.setdefault(n, []).append(e)
                    self.pin_rects[n].append(e)
                if best[2]:          # grown from li1 that is not a pin shape: a piece of its own, labelled
                    self.more_labels.append((n, *best[3]))

    @staticmethod
    def _paths(r, x, y, h=0.085):
        """li1 paths (lists of rects 0.17 wide) from rect r to the mcon square at (x, y): straight when the square
        lies in r's column or row, else the two L shapes leaving r horizontally or vertically."""
        def leg(a, b):        # from the 0.17 square a to the 0.17 square b, same row or column
            return tuple(T.snap(v) for v in (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])))
        sq = lambda cx, cy: (cx - h, cy - h, cx + h, cy + h)
        clamp = lambda v, lo, hi: min(max(v, lo), hi)
        if r[2] - r[0] < 2 * h - 1e-9 or r[3] - r[1] < 2 * h - 1e-9:
            return []
        inx = r[0] - 1e-9 <= x - h and x + h <= r[2] + 1e-9
        iny = r[1] - 1e-9 <= y - h and y + h <= r[3] + 1e-9
        if inx:
            return [[leg(sq(x, clamp(y, r[1] + h, r[3] - h)), sq(x, y))]]
        if iny:
            return [[leg(sq(clamp(x, r[0] + h, r[2] - h), y), sq(x, y))]]
        out = []
        yc = clamp(y, r[1] + h, r[3] - h)          # leave r horizontally at yc, then up / down to (x, y)
        out.append([leg(sq(clamp(x, r[0] + h, r[2] - h), yc), sq(x, yc)), leg(sq(x, yc), sq(x, y))])
        xc = clamp(x, r[0] + h, r[2] - h)          # leave r vertically at xc, then across to (x, y)
        out.append([leg(sq(xc, clamp(y, r[1] + h, r[3] - h)), sq(xc, y)), leg(sq(xc, y), sq(x, y))])
        return out

    def _edge_npc(self):
        """npc within template.NPC_EDGE of the left and right edges is cut to the template band there (in both
        halves of a double-height cell), whatever the cell drew: the edge profile is the template's alone."""
        import klayout.db as db
        u = lambda v: int(round(v * 1000))
        W, H, e = self.width, self.height, T.NPC_EDGE
        reg = db.Region([db.Box(*map(u, r)) for r in self.shapes.get("npc", [])])
        reg -= db.Region([db.Box(u(-1), u(-1), u(e), u(H + 1)), db.Box(u(W - e), u(-1), u(W + 1), u(H + 1))])
        bands = [T.NPC_Y] + ([(T.snap(T.DBL_H - T.NPC_Y[1]), T.snap(T.DBL_H - T.NPC_Y[0]))] if self.rows == 2 else [])
        for y0, y1 in bands:
            for x0, x1 in ((0, e), (W - e, W)):
                reg.insert(db.Box(u(x0), u(y0), u(x1), u(y1)))
        out = []
        for poly in reg.merged().each():
            for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                b = t.bbox()
                out.append(tuple(round(v / 1000, 3) for v in (b.left, b.bottom, b.right, b.top)))
        self.shapes["npc"] = sorted(out)

    def rails(self):
        """(net, y) of the met1/li1 rails: VGND at 0, VPWR at ROW_H; double height adds VGND at 2*ROW_H."""
        out = [("VGND", 0.0), ("VPWR", T.ROW_H)]
        if self.rows == 2:
            out.append(("VGND", T.DBL_H))
        return out

    def _draw_half(self, half, gap_feats, err):
        for isl in self.islands:
            if isl.half == half:
                self._draw_island(isl, gap_feats, err)
        # gate contacts
        for x, net, h in self.pads:
            if h != half:
                continue
            touched = []
            for isl in self.islands:
                if isl.half != half:
                    continue
                for i, g in enumerate(isl.gates):
                    gx = isl.gate_x(i)
                    if abs(gx - x) < 0.165 + 0.075 - 1e-9:
                        touched.append(g)
            if not touched or any(g != net for g in touched):
                raise err(f"gate contact for {net} at x={x} touches gates {touched}")
            self.add("poly", x - 0.165, T.POLY_PAD_Y[0], x + 0.165, T.POLY_PAD_Y[1])
            self.add("licon1", x - 0.085, T.PC_Y[0], x + 0.085, T.PC_Y[1])
            gap_feats.setdefault(net, []).append((x - 0.165, x + 0.165))

    def _draw_bands(self, gap_feats, err):
        W = self.width
        # band segments, one per net, then pin extension to reach two met1 tracks
        segs = {n: [min(a for a, _ in v), max(b for _, b in v)] for n, v in gap_feats.items() if n not in RAILS}
        order = sorted(segs, key=lambda n: segs[n][0])
        for a, b in zip(order, order[1:]):
            if segs[b][0] - segs[a][1] < T.LI_SP - 1e-9:
                raise err(f"li1 band segments of {a} and {b} closer than {T.LI_SP}")
        for idx, n in enumerate(order):
            if n in self.pins:
                lo = segs[order[idx - 1]][1] + T.LI_SP if idx > 0 else T.EDGE_LI
                hi = segs[order[idx + 1]][0] - T.LI_SP if idx + 1 < len(order) else W - T.EDGE_LI
                self._extend_for_tracks(n, segs[n], lo, hi, self.access.get(n, []))
        for n in order:
            r = self.add("li1", segs[n][0], T.BAND_Y[0], segs[n][1], T.BAND_Y[1], n)
            if n in self.pins:
                self.pin_rects.setdefault(n, []).append(r)

    def _check_li_spacing(self, err):
        """li1 shapes of different nets must keep li.3 spacing (catches hand-drawn shapes too)."""
        items = [(n, r) for n, rs in self.nets.items() for r in rs]
        for i, (na, a) in enumerate(items):
            for nb, b in items[i + 1:]:
                if na == nb:
                    continue
                dx = max(b[0] - a[2], a[0] - b[2], 0)
                dy = max(b[1] - a[3], a[1] - b[3], 0)
                if (dx * dx + dy * dy) ** 0.5 < T.LI_SP - 1e-9 and not (dx > 0 and dy > 0 and max(dx, dy) >= T.LI_SP):
                    raise err(f"li1 of {na} and {nb} closer than {T.LI_SP} at {a} / {b}")

    def _band(self, x0, x1):
        """The band rect from x0 to x1 in absolute coordinates (mirrored in the upper half)."""
        return (x0,) + tuple(self._my(*T.BAND_Y))[:1] + (x1,) + tuple(self._my(*T.BAND_Y))[1:]

    def _extend_for_tracks(self, net, seg, lo, hi, others):
        if len(T.track_hits([self._band(seg[0], seg[1])] + others)) >= 2:
            return
        # try growing to the right, then to the left, then both, by whole tracks
        cands = []
        for left in (0, 1, 2):
            for right in (0, 1, 2):
                a = seg[0] - left * T.M1_PITCH
                b = seg[1] + right * T.M1_PITCH
                # snap ends to cover the mcon of the next track exactly
                xs = [p[0] for p in T.track_points(max(a, lo), T.BAND_Y[0], min(b, hi), T.BAND_Y[1])]
                na, nb = seg[0], seg[1]
                for x in xs:
                    if x - 0.085 >= lo - 1e-9 and x + 0.085 <= hi + 1e-9:
                        na, nb = min(na, x - 0.085), max(nb, x + 0.085)
                n = len(T.track_hits([self._band(na, nb)] + others))
                if n >= 2:
                    cands.append(((nb - na), na, nb))
        if cands:
            _, seg[0], seg[1] = min(cands)

    def _draw_island(self, isl, gap_feats, err):
        nb, nt = T.NDIFF_BOT, T.snap(T.NDIFF_BOT + isl.wn)
        pb, pt = T.PDIFF_BOT, T.snap(T.PDIFF_BOT + isl.wp)
        if nt > T.NDIFF_TOP_MAX + 1e-9 or pt > T.PDIFF_TOP_MAX + 1e-9:
            raise err("device width exceeds the row")
        xl = isl.col_x(0) - 0.085 - T.DIFF_ENC_END
        xr = isl.col_x(len(isl.cols) - 1) + 0.085 + T.DIFF_ENC_END
        if xl < 0.135 - 1e-9 or xr > self.width - 0.135 + 1e-9:
            raise err("diffusion too close to the cell edge")
        self.add("diff", xl, nb, xr, nt)
        self.add("diff", xl, pb, xr, pt)
        for i, g in enumerate(isl.gates):
            gx = isl.gate_x(i)
            self.add("poly", gx - 0.075, nb - T.POLY_EXT, gx + 0.075, pt + T.POLY_EXT)
            if i + 1 < len(isl.gates) and isl.gates[i + 1] == g:   # join same-net gates in the gap
                self.add("poly", gx, T.POLY_PAD_Y[0], isl.gate_x(i + 1), T.POLY_PAD_Y[1])
        # cuts: non-rail strips are 0.33 wide (li.5 met in x), so they may start 0.17 above the li1 rails
        ncuts = self._cuts(max(nb + T.DIFF_ENC_SIDE, T.LI_RAIL_HALF + T.LI_SP), nt - 0.07, top_down=True)
        pcuts = self._cuts(pb + T.DIFF_ENC_SIDE, min(pt - T.DIFF_ENC_SIDE, T.ROW_H - T.LI_RAIL_HALF - T.LI_SP), top_down=False)
        if not ncuts or not pcuts:
            raise err("device too narrow for a diffusion contact")
        for i, (nn, pn) in enumerate(isl.cols):
            x = isl.col_x(i)
            for y0 in ncuts + pcuts:
                self.add("licon1", x - 0.085, y0, x + 0.085, y0 + T.CUT)
            n_lo, n_hi = ncuts[-1], ncuts[0] + T.CUT
            p_lo, p_hi = pcuts[0], pcuts[-1] + T.CUT
            wide = 0.085 + T.LI_ENC_DIR
            if nn == "VGND":
                self.add("li1", x - 0.085, 0, x + 0.085, n_hi + T.LI_ENC_DIR, nn)
            elif nn:
                self.access.setdefault(nn, []).append(self.add("li1", x - wide, n_lo, x + wide, n_hi, nn))
            if pn == "VPWR":
                self.add("li1", x - 0.085, p_lo - T.LI_ENC_DIR, x + 0.085, T.ROW_H, pn)
            elif pn:
                self.access.setdefault(pn, []).append(self.add("li1", x - wide, p_lo, x + wide, p_hi, pn))
            if nn == pn and nn not in RAILS:
                self.access.setdefault(nn, []).append(self.add("li1", x - 0.085, n_lo, x + 0.085, p_hi, nn))
                gap_feats.setdefault(nn, []).append((x - 0.085, x + 0.085))
                continue
            if nn and nn not in RAILS and self._needs_band(nn, isl, i):
                self.access.setdefault(nn, []).append(self.add("li1", x - 0.085, n_lo, x + 0.085, T.BAND_Y[1], nn))
                gap_feats.setdefault(nn, []).append((x - 0.085, x + 0.085))
            if pn and pn not in RAILS and self._needs_band(pn, isl, i):
                self.access.setdefault(pn, []).append(self.add("li1", x - 0.085, T.BAND_Y[0], x + 0.085, p_hi, pn))
                gap_feats.setdefault(pn, []).append((x - 0.085, x + 0.085))

    def _needs_band(self, net, isl, i):
        """A single-row column net joins the band when the net also appears elsewhere (a pad, another column)."""
        count = sum(1 for _, n, _ in self.pads if n == net)
        for j in self.islands:
            for k, (a, b) in enumerate(j.cols):
                if (j is not isl or k != i) and net in (a, b):
                    count += 1
        return count > 0

    @staticmethod
    def _cuts(lo, hi, top_down):
        n = int(math.floor((hi - lo + T.CUT_SP) / (T.CUT + T.CUT_SP) + 1e-9))
        if n <= 0:
            return []
        if top_down:
            return sorted(T.snap(hi - T.CUT - k * (T.CUT + T.CUT_SP)) for k in range(n))[::-1]
        return [T.snap(lo + k * (T.CUT + T.CUT_SP)) for k in range(n)]

    # ------------------------------------------------------------------ output
    def write_gds(self, path):
        import klayout.db as db
        ly = db.Layout()
        ly.dbu = 0.001
        top = ly.create_cell(self.name)
        for layer, rects in self.shapes.items():
            li = ly.layer(*T.L[layer])
            reg = db.Region()
            for r in rects:
                reg.insert(db.Box(*(int(round(v * 1000)) for v in r)))
            reg.merge()
            top.shapes(li).insert(reg)
        def text(layer, s, x, y):
            top.shapes(ly.layer(*T.L[layer])).insert(db.Text(s, db.Trans(int(round(x * 1000)), int(round(y * 1000)))))
        for n, rs in self.pin_rects.items():
            for r in rs:
                top.shapes(ly.layer(*T.L["li1.pin"])).insert(db.Box(*(int(round(v * 1000)) for v in r)))
        for n, x, y in self.labels:
            text("li1.label", n, x, y)
        for net, yc in self.rails():
            top.shapes(ly.layer(*T.L["met1.pin"])).insert(
                db.Box(0, int(round((yc - T.M1_RAIL_HALF) * 1000)), int(self.width * 1000), int(round((yc + T.M1_RAIL_HALF) * 1000))))
            text("met1.label", net, self.width / 2, yc)
        text("nwell.label", "VPB", self.width / 2, T.ROW_H)
        top.shapes(ly.layer(*T.L["nwell.pin"])).insert(db.Box(0, int(2.635 * 1000), int(self.width * 1000), int(2.805 * 1000)))
        for net, yc in self.rails():       # the p substrate under each VGND rail
            if net == "VGND":
                yi = int(round(yc * 1000))
                text("pwell.label", "VNB", self.width / 2, yc)
                top.shapes(ly.layer(*T.L["pwell.pin"])).insert(db.Box(0, yi - 85, int(self.width * 1000), yi + 85))
        opt = db.SaveLayoutOptions()
        opt.write_context_info = False
        ly.write(str(path), opt)
