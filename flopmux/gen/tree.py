"""Binary select-tree cells (issue 6): lut2 (C0..C3, S0, S1 -> Y), mux4 (A0..A3, S0, S1 -> X) and mux8 (A0..A7,
S0..S2 -> X), drawn by one generator: layout (GDS through flopmux.layout.Cell), transistor list and xschem schematic
from the same list.

Circuit (the kit mux4_1's style, full swing, every input pin on gates only):
  level 0   one tristate inverter per data input, two per shared node N:
            n: VGND -[D]- m -[S0B or S0]- N,  p: VPWR -[D]- q -[S0 or S0B]- N
  level 1.. CMOS transmission gates (S<j>B / S<j>)
  selects   one inverter per select
  output    one inverter: out = D[sel].   k = 2: 28 T (output inverter two fingers), k = 3: 52 T.  All L 0.15, nfet_01v8 / pfet_01v8_hvt.

Layout (double height; half coordinates, the upper half mirrored about the VPWR rail):
  gates on the contacted pitch (contact column to gate 0.27 / 0.34), uncontacted gate pairs 0.45 / 0.54 apart where
  a 0.33-wide gate-contact pad sits beside the neighbouring poly.  Split select gates ("X core", xcore()): columns
  L | M | R with the contacted node M 0.34 from both; n-L and p-R (net SB) are one poly with a jog in the gap,
  contacted on p-R in the upper pad row with li1 up to the p lane; n-R (lower pad row) and p-L (upper pad row) (net
  S) drop on li1 to the met1 line MM.
  The lower half holds the full stack (n 0.42 | licon.14 | pad | 0.21 | jog | 0.21 | pad | psdm | p 0.42); the two
  halves' p poly endcaps must stay 0.21 apart across the VPWR rail, so the upper half is 0.05 shorter and uses the
  bent core (tg(): n-R bent right above the n diffusion, its pad 0.45 right of the gate, the jog low).
  Rail via band (flopmux/checks/railband.py): no met2 within 0.38 of a rail (half y 0.38 .. 2.34). Nets cross the
  middle VPWR rail on poly only (poly_riser: a column free of diffusion in both halves, a gate pad in each half's
  upper pad row, li1 to an mcon / via1 at MV); met2 (internal, LEF OBS) runs at MV (1.555..1.875), L2 (2.03..2.30),
  LM1 (1.26..1.40), LM2 (0.98..1.12).
  k = 2  lower: two level-0 pairs | S0 inverter | risers N1, N0; upper: output inverter | TG | S1 inverter (16 sites)
  k = 3  lower (bent stack, level-0 p 0.555: pair_b): pair N1 | risers N1 N0 | pairs N0, N3 | risers N3 N2 | pair
         N2 | S0 inverter; upper: TG a | TG c | TG b | S2 / S1 inverters | output inverter (two fingers; 34 sites)
  met1 per half (levels WIDE or NARROW, below): n lane NL, ML, MM, MV via pads (1.555..1.875), p lane PL. Every half
  whose pins need the rows next to its lines draws NARROW: lines 0.14 wide on the track rows 0.51 / 0.85 / 1.19 /
  2.21 (pads 0.29 x 0.23 at the mcons), so pins reach the rows 1.53 / 1.87 and 0.85 between them; the upper half of
  k = 2 keeps WIDE. Pins get their second usable crossing from flopmux.layout (Cell._room) where the strips drawn
  here have one.
  k = 4 was drawn here once (build4, 44 sites, 104 T: too wide for poly rail crossings, failed ss); lut4 and mux16
  are pass-transistor trees drawn by nptree.py (cells/mux16/NOTES.md).
"""
from __future__ import annotations
import math
from pathlib import Path
from .. import cells, template as T
from . import onehot as O

# ---------------------------------------------------------------------------------------------- vertical stack
NB = (0.235, 0.655)          # n diffusion (0.42; poly endcap 0.105 from the cell edge)
PB_LO = (2.09, 2.51)         # lower half p diffusion (0.42)
PB_HI = (2.04, 2.46)         # upper half p diffusion (0.42): the p poly endcaps of the halves 0.21 apart
NCUT = (0.335, 0.505)
NLI = (0.255, 0.585)
GCUT = (0.30, 0.47)          # VGND column cut (li1 0..0.55)
PCUT = (2.215, 2.385)
PLI = (2.135, 2.465)
LCUT = (0.845, 1.015)        # lower gate-contact row (licon.14: 0.19 from n diffusion)
UCUT_LO = (1.685, 1.855)     # lower half upper row (above the jog)
JOG_LO = (1.275, 1.425)      # lower half poly jog: 0.21 from the lower and upper pads
UCUT_HI = (1.50, 1.67)       # upper half upper row (bent n-R gate: jog low)
JOG_HI = (1.09, 1.24)
STUB = (0.73, 0.88)          # upper half: n-R poly bent right 0.075 above the n diffusion
# met1 levels (half y) of a half's lines: each the 0.23-tall extent of an mcon pad (0.03 above and below the mcon).
# WIDE: lines as tall as their pads, 0.14 apart (no grid). NARROW: pads centred on met1 track rows and the line
# between them M1_LINE tall about the same centre, so a line takes one track row and leaves the rows next to it to
# the router's via pads (flopmux/checks/pinroom.py) but near its own pads; a half whose pins need those rows
# draws NARROW (its lines on rows whose pads come no closer than 0.377 in x, or they break m1.2).
WIDE = {"NL": (0.38, 0.61), "ML": (0.815, 1.045), "MM": (1.185, 1.415), "PL": (2.11, 2.34)}
NARROW = {"NL": (0.395, 0.625), "ML": (0.735, 0.965), "MM": (1.075, 1.305), "PL": (2.095, 2.325)}   # tracks .51 .85 1.19 2.21
MV = (1.555, 1.875)          # via pad (met1), via 1.64..1.79, mcon 1.63..1.80
VIA_Y = (1.64, 1.79)
M1_LINE = 0.14               # met1 width (m1.1)
NPC = {False: (0.745, 1.955), True: (0.745, 1.77)}
PSDM_BOT = {False: 1.965, True: 1.78}   # upper-row cut top + licon.9 0.11; p diffusion enclosed by >= 0.125
W = 0.42
S0_WN = 0.655                # mux8 S0 inverter n width (gate contact in the upper row)
OUT_WP = 0.555               # mux8 output inverter p
TG_WP = 0.555                # upper-half TG p width (p diffusion down to 1.905: upper-row cut top + 0.235)


def mc_y(lv):
    return (round(lv[0] + 0.03, 3), round(lv[1] - 0.03, 3))


class H(O.Half):
    """Half drawing with the stack above (x absolute, y in half coordinates)."""

    def __init__(self, c, up, pins, net, bent=None, narrow=False):
        """bent: the stack of the bent X core (upper pad row UCUT_HI, jog JOG_HI, npc / psdm moved down with it),
        default in the upper half only; the p diffusion top stays the half's (PB_HI / PB_LO). narrow: met1 levels
        NARROW (else WIDE)."""
        super().__init__(c, up, pins, net)
        self.narrow = narrow
        for k, v in (NARROW if narrow else WIDE).items():
            setattr(self, k, v)
        self.bent = up if bent is None else bent
        self.PB = PB_HI if up else PB_LO
        self.m1lines, self.m1pads = [], []
        self.UCUT = UCUT_HI if self.bent else UCUT_LO
        self.JOG = JOG_HI if self.bent else JOG_LO

    def vli(self, net, x, y0, y1, pin=False, w=0.085):
        self.li(net, round(x - w, 3), y0, round(x + w, 3), y1, pin)

    def cut(self, x, y):
        self.r("licon1", round(x - 0.085, 3), y[0], round(x + 0.085, 3), y[1])

    def mc(self, x, lv, pad=True):
        """mcon at x on level lv; its met1 pad (0.29 x 0.23: m1.4 0.03 all round, m1.5 0.06 at the sides) is drawn
        by fill_m1."""
        y = mc_y(lv)
        self.r("mcon", round(x - 0.085, 3), y[0], round(x + 0.085, 3), y[1])
        if pad:
            self.m1pads.append((lv, round(x, 3)))

    def m1(self, x0, x1, lv):
        """A met1 line from pad to pad (x0, x1: mcon centres): NARROW M1_LINE tall about the level's centre."""
        yc = (lv[0] + lv[1]) / 2
        a, b = round(min(x0, x1) - 0.145, 3), round(max(x0, x1) + 0.145, 3)
        y0, y1 = (round(yc - M1_LINE / 2, 3), round(yc + M1_LINE / 2, 3)) if self.narrow else lv
        self.r("met1", a, y0, b, y1)
        self.m1lines.append((lv, a, b))

    def fill_m1(self):
        """The pads of the mcons; pads on one line closer than m1.2 (0.14) are joined at pad height, so no notch
        is left between them."""
        on = {}
        for lv, x in sorted(set(self.m1pads)):
            self.r("met1", round(x - 0.145, 3), lv[0], round(x + 0.145, 3), lv[1])
            line = next(((a, b) for l, a, b in self.m1lines if l == lv and a - 1e-9 <= x - 0.145
                         and x + 0.145 <= b + 1e-9), None)
            if line:
                on.setdefault((lv, line), []).append(x)
        for (lv, _), xs in on.items():
            for p, q in zip(xs, xs[1:]):
                if 0 < (q - 0.145) - (p + 0.145) < 0.14 - 1e-9:
                    self.r("met1", round(p, 3), lv[0], round(q, 3), lv[1])

    def col(self, x, nnet, pnet, join=False):
        """Contact column: n contact (VGND: li to the rail), p contact (VPWR: li to the rail); join: li through
        the gap."""
        if nnet == "VGND":
            self.cut(x, GCUT)
            self.vli(nnet, x, 0, round(GCUT[1] + 0.08, 3))
        elif nnet:
            self.cut(x, NCUT)
            if not join:
                self.vli(nnet, x, *NLI)
        if pnet:
            self.cut(x, PCUT)
            if pnet == "VPWR":
                self.vli(pnet, x, PLI[0], T.ROW_H)
            elif not join:
                self.vli(pnet, x, *PLI)
        if join:
            self.vli(nnet, x, NLI[0], PLI[1])

    def poly(self, x, y0, y1):
        self.r("poly", round(x - 0.075, 3), y0, round(x + 0.075, 3), y1)

    def full(self, x):
        self.poly(x, NB[0] - 0.13, self.PB[1] + 0.13)

    def pad(self, x, row, net, li=None):
        """Poly pad (0.33 x 0.27) with its contact in row 'lo' or 'up'; li1 from li[0] to li[1] (default the pad)."""
        c = LCUT if row == "lo" else self.UCUT
        self.r("poly", round(x - 0.165, 3), c[0] - 0.05, round(x + 0.165, 3), c[1] + 0.05)
        self.cut(x, c)
        lo, hi = li or (round(c[0] - 0.08, 3), round(c[1] + 0.08, 3))
        self.vli(net, x, min(lo, c[0] - 0.08), max(hi, c[1] + 0.08))

    def diff(self, x0, x1, nw=W, pw=W):
        self.r("diff", round(x0 - 0.145, 3), NB[0], round(x1 + 0.145, 3), round(NB[0] + nw, 3))
        self.r("diff", round(x0 - 0.145, 3), round(self.PB[1] - pw, 3), round(x1 + 0.145, 3), self.PB[1])

    def via(self, x):
        """mcon + met1 pad + via1 at MV on an li1 column at x; returns nothing (met2 drawn by the caller)."""
        self.r("mcon", round(x - 0.085, 3), 1.63, round(x + 0.085, 3), 1.80)
        self.r("met1", round(x - 0.145, 3), MV[0], round(x + 0.145, 3), MV[1])
        self.r("via", round(x - 0.075, 3), VIA_Y[0], round(x + 0.075, 3), VIA_Y[1])


def dev(net, kind, g, a, b, w=None):
    net.dev.append((kind, g, a, b, w or W))


# ---------------------------------------------------------------------------------------------- blocks
def xcore(h, xl, xm, xr, s, sb, nleft, nright, pleft, pright, mid, lvl_s=None, bent=False, pw=W, lvl_sb=None):
    """Split-select core: gates at xl, xr around the contacted column xm (net `mid`, li through the gap).
    n-L (sb) and p-R (sb) on one poly with a jog; n-R (s, lower pad) and p-L (s, upper pad) reach the met1 line
    lvl_s by li1; sb's contact: upper pad on p-R, li1 up to the p lane mcon. Devices: n: nleft -[sb]- mid -[s]-
    nright, p: pleft -[s]- mid -[sb]- pright."""
    lvl_s, lvl_sb = lvl_s or h.MM, lvl_sb or h.PL
    dev(h.net, "n", sb, nleft, mid)
    dev(h.net, "n", s, mid, nright)
    dev(h.net, "p", s, pleft, mid, pw)
    dev(h.net, "p", sb, mid, pright, pw)
    h.col(xm, mid, mid, join=True)
    J, U, top = h.JOG, h.UCUT, h.PB[1] + 0.13
    h.poly(xl, NB[0] - 0.13, J[1])                         # n-L up to the jog
    h.r("poly", round(xl - 0.075, 3), J[0], round(xr + 0.075, 3), J[1])
    h.poly(xr, J[0], top)                                  # p-R from the jog
    h.poly(xl, U[0] - 0.05, top)                           # p-L from its pad
    ys = mc_y(lvl_s)
    if bent:        # n-R bent right above the n diffusion, its pad 0.45 right of the gate (below the jog level)
        xp = round(xr + 0.45, 3)
        h.poly(xr, NB[0] - 0.13, STUB[1])
        h.r("poly", round(xr - 0.075, 3), STUB[0], xp, STUB[1])
        h.pad(xp, "lo", s, (LCUT[0] - 0.08, max(ys[1], LCUT[1] + 0.08)))
        h.mc(xp, lvl_s)
    else:
        h.poly(xr, NB[0] - 0.13, LCUT[1] + 0.05)           # n-R to its pad
        h.pad(xr, "lo", s, (LCUT[0] - 0.08, ys[1]))
        h.mc(xr, lvl_s)
    h.pad(xl, "up", s, (ys[0], U[1] + 0.08))
    h.mc(xl, lvl_s)
    yb = mc_y(lvl_sb)
    h.pad(xr, "up", sb, (min(yb[0], U[0] - 0.08), max(yb[1], U[1] + 0.08)))
    h.mc(xr, lvl_sb)


def pin_li(h, net, x, row, xt=None):
    """Pin strip of a gate contact at x: li1 over the two met1 tracks of the row (lo: y 0.85/1.19; up: 1.53/1.87)
    at the met1 x-track nearest x (the strip widened to cover both the cut and the track)."""
    if xt is None:
        xt = round(T.M1_X0 + round((x - T.M1_X0) / T.M1_PITCH) * T.M1_PITCH, 3)
    x0, x1 = round(min(x, xt) - 0.085, 3), round(max(x, xt) + 0.085, 3)
    y = (0.765, 1.275) if row == "lo" else (1.445, 1.955)
    h.li(net, x0, y[0], x1, y[1], pin=True)
    return xt


def pair(h, x0, a, b, s, sb, node, tracks=(None, None), tail=0.27):
    """Level-0 pair from the VGND/VPWR column at x0 to the one at x0 + 2.13: a (x0+0.23, lower pad, pin) |
    L x0+0.68 | node x0+1.02 | R x0+1.36 | b (x0+1.90, lower pad, pin). Returns {x: ...}."""
    xa, xl, xm, xr, xb, xe = (round(x0 + d, 3) for d in (0.27, 0.72, 1.06, 1.40, 1.94, 1.94 + tail))
    m1, m2, q1, q2 = (h.net.fresh(t) for t in ("m", "m", "q", "q"))
    dev(h.net, "n", a, "VGND", m1)
    dev(h.net, "p", a, "VPWR", q1)
    dev(h.net, "n", b, m2, "VGND")
    dev(h.net, "p", b, q2, "VPWR")
    h.diff(x0, xe)
    h.col(x0, "VGND", "VPWR")
    h.col(xe, "VGND", "VPWR")
    xcore(h, xl, xm, xr, s, sb, m1, m2, q1, q2, node)
    for x, n, xt in ((xa, a, tracks[0]), (xb, b, tracks[1])):
        h.full(x)
        h.pad(x, "lo", n)
        pin_li(h, n, x, "lo", xt)
    return {"l": xl, "m": xm, "r": xr, "end": xe}


def pair_b(h, x0, a, b, s, sb, node, prev_right, pw=TG_WP):
    """Level-0 pair on the bent X core (a half drawn with bent=True: p up to `pw`): rail x0 | a +0.27 (lower pad,
    pin) | L +0.72 | node +1.06 | R +1.40 | n-R pad +1.85 | b +2.30 (upper pad, pin) | rail +2.57. S taps on MM, SB
    on the p lane. Pin strips on the met1 x-track nearest the gate that keeps li spacing (a: to prev_right, the
    previous strip's right edge in the lower row, and the node column; b: to the n-R pad's li, which reaches MM)."""
    xa, xl, xm, xr, xb, xe = (round(x0 + d, 3) for d in (0.27, 0.72, 1.06, 1.40, 2.30, 2.57))
    m1, m2, q1, q2 = (h.net.fresh(t) for t in ("m", "m", "q", "q"))
    dev(h.net, "n", a, "VGND", m1)
    dev(h.net, "p", a, "VPWR", q1, pw)
    dev(h.net, "n", b, m2, "VGND")
    dev(h.net, "p", b, q2, "VPWR", pw)
    h.diff(x0, xe, W, pw)
    h.col(x0, "VGND", "VPWR")
    h.col(xe, "VGND", "VPWR")
    xcore(h, xl, xm, xr, s, sb, m1, m2, q1, q2, node, bent=True, pw=pw)
    tr = [round(T.M1_X0 + i * T.M1_PITCH, 3) for i in range(int(x0 / T.M1_PITCH) - 3, int(x0 / T.M1_PITCH) + 12)]
    ta = min((t for t in tr if min(xa, t) - 0.085 >= max(prev_right, x0 - 0.635) + 0.17 - 1e-9 and max(xa, t) + 0.085 <= xm - 0.255 + 1e-9),
             key=lambda t: abs(t - xa))
    tb = min((t for t in tr if min(xb, t) - 0.085 >= xr + 0.45 + 0.255 - 1e-9 and max(xb, t) + 0.085 <= xe + 0.165 + 1e-9),
             key=lambda t: abs(t - xb))
    h.full(xa)
    h.pad(xa, "lo", a)
    pin_li(h, a, xa, "lo", ta)
    h.full(xb)
    h.pad(xb, "up", b)
    pin_li(h, b, xb, "up", tb)
    return {"l": xl, "m": xm, "r": xr, "end": xe, "right": round(max(xa, ta) + 0.085, 3)}


def tg(h, x0, s, sb, d0, d1, t, lvl_s=None, lvl_sb=None):
    """Level-1 transmission-gate mux on columns d0 x0 | L +0.34 | t +0.68 | R +1.02 | n-R pad +1.47 | d1 +1.81 (the
    bent X core: n-R's contact right of the gate, so the jog sits low)."""
    xl, xm, xr, xe = (round(x0 + d, 3) for d in (0.34, 0.68, 1.02, 1.81))
    h.diff(x0, xe, W, TG_WP)
    h.col(x0, d0, d0, join=True)
    h.col(xe, d1, d1, join=True)
    xcore(h, xl, xm, xr, s, sb, d0, d1, d0, d1, t, bent=True, pw=TG_WP, lvl_s=lvl_s, lvl_sb=lvl_sb)
    return {"l": xl, "m": xm, "r": xr, "end": xe, "s": round(xr + 0.45, 3)}


def inv(h, xr, xg, xo, a, out, nw=W, pw=W, row="lo", li=None, diff=True):
    """Inverter: rail column xr, gate xg (pad in `row`), output column xo (li through the gap)."""
    dev(h.net, "n", a, "VGND", out, nw)
    dev(h.net, "p", a, "VPWR", out, pw)
    if diff:
        h.diff(min(xr, xo), max(xr, xo), nw, pw)
        h.col(xr, "VGND", "VPWR")
    h.col(xo, out, out, join=True)
    h.full(xg)
    h.pad(xg, row, a, li)


# ---------------------------------------------------------------------------------------------- cells
def names(p):
    """(data pins, select pins, output) of a cell: lut: C*, S*, Y; mux: A*, S*, X."""
    k = int(p["k"])
    d = "C" if p["kind"] == "lut" else "A"
    return [f"{d}{i}" for i in range(2 ** k)], [f"S{j}" for j in range(k)], "Y" if p["kind"] == "lut" else "X"


def min_sites(k, rows=2):
    return {(2, 2): 16, (3, 2): 34}[(k, rows)]


def riser(c, x, ylo, yhi):
    """met2 strip (0.26 wide) from ylo to yhi (absolute) at x."""
    c.rect("met2", round(x - 0.13, 3), ylo, round(x + 0.13, 3), yhi)


# ---------------------------------------------------------------------------------------------- rail crossings
L2 = (2.03, 2.30)            # met2 levels (half y) besides MV: L2's top 2.30 stays out of the rail via band (2.34);
LM1 = (1.26, 1.40)           # LM1 / LM2 below MV (above the outer rail's band, 0.38)
LM2 = (0.98, 1.12)
M2MV = (1.555, 1.875)        # met2 over a via at MV (via.5a: 0.085 at the ends)


def poly_riser(c, lo, hi, x, net):
    """A net crossing the VPWR rail on poly at x (a column free of diffusion in both halves): a gate pad in each
    half's upper pad row (lower UCUT_LO, upper UCUT_HI: inside npc, licon.9 to psdm), poly 0.15 between them under
    the rails, li1 from each pad to an mcon / met1 pad / via1 / met2 pad at MV. No met2 comes near the rail."""
    c.rect("poly", round(x - 0.075, 3), round(lo.UCUT[0] - 0.05, 3), round(x + 0.075, 3),
           round(T.DBL_H - UCUT_HI[0] + 0.05, 3))
    for h in (lo, hi):
        h.pad(x, "up", net, (h.UCUT[0] - 0.08, max(h.UCUT[1] + 0.08, 1.88)))
        mv_via(h, x)


def m2_hop(h, xa, xb, level=None):
    """met2 between the MV vias at xa and xb (half coordinates): straight at MV, or to `level` (L2, LM1, LM2) and across."""
    if level is None:
        h.r("met2", round(min(xa, xb) - 0.13, 3), M2MV[0], round(max(xa, xb) + 0.13, 3), M2MV[1])
        return
    for x in (xa, xb):
        h.r("met2", round(x - 0.13, 3), min(M2MV[0], level[0]), round(x + 0.13, 3), max(M2MV[1], level[1]))
    h.r("met2", round(min(xa, xb) - 0.13, 3), level[0], round(max(xa, xb) + 0.13, 3), level[1])


def build2(c, p, data, sel, out):
    """k = 2 (lut2, mux4), double height, 16 sites.
        lower  pairs (D0,D1) (D2,D3) on S0 / S0B | S0 inverter (as in k = 3) | poly risers N1, N0
        upper  output inverter | TG (N0, N1 -> t, S1) | S1 inverter
    N0 / N1 cross the VPWR rail on poly (poly_riser) at the right end, where neither half has diffusion; met2
    (OBS) joins pair node -> riser (lower) and riser -> TG column (upper): N1 straight at MV, N0 over it at L2."""
    net = O.Net()
    pins = [*data, *sel, out]
    lo, hi = H(c, False, pins, net, narrow=True), H(c, True, pins, net)
    S0, S1 = sel
    # ---- lower half: two level-0 pairs on S0 / S0B, the S0 inverter
    p0 = pair(lo, 0.28, data[0], data[1], S0, "S0B", "N0", (0.51, 2.21), tail=0.33)
    p1 = pair(lo, 2.55, data[2], data[3], S0, "S0B", "N1", (2.89, 4.59))
    xb0 = round(p1["end"] + 0.68, 3)             # S0B | S0 | rail (S0's pin strip reaches the track 0.17 right)
    xg0, xr0 = round(xb0 + 0.34, 3), round(xb0 + 0.61, 3)
    inv(lo, xr0, xg0, xb0, S0, "S0B", nw=S0_WN, row="up", diff=False, li=(mc_y(lo.MM)[0], UCUT_LO[1] + 0.08))
    lo.diff(xb0, xr0, S0_WN)
    lo.col(xr0, "VGND", "VPWR")
    pin_li(lo, S0, xg0, "up", round(xg0 + 0.17, 3))
    lo.mc(xg0, lo.MM)
    lo.m1(p0["l"], xg0, lo.MM)                      # S0
    lo.mc(xb0, lo.PL)
    lo.m1(p0["r"], xb0, lo.PL)                      # S0B
    # ---- upper half: output inverter | TG | S1 inverter
    xo_r0, xo_g0, xo_x, xo_g1, xo_r1 = 0.28, 0.51, 0.85, 1.19, 1.42
    hi.diff(xo_r0, xo_r1)
    hi.col(xo_r0, "VGND", "VPWR")
    hi.col(xo_r1, "VGND", "VPWR")
    dev(net, "n", "t", "VGND", out)
    dev(net, "p", "t", "VPWR", out)
    dev(net, "n", "t", out, "VGND")
    dev(net, "p", "t", out, "VPWR")
    hi.col(xo_x, out, out, join=True)
    hi.li(out, round(xo_x - 0.085, 3), 0.765, round(xo_x + 0.085, 3), 1.955, pin=True)
    hi.full(xo_g0)
    hi.full(xo_g1)
    hi.r("poly", round(xo_g0 - 0.075, 3), JOG_LO[0], round(xo_g1 + 0.075, 3), JOG_LO[1])
    hi.pad(xo_g1, "lo", "t")
    hi.mc(xo_g1, hi.ML)
    t1 = tg(hi, 1.98, S1, "S1B", "N0", "N1", "t")
    hi.mc(t1["m"], hi.ML)
    hi.m1(xo_g1, t1["m"], hi.ML)
    xb1, xg1, xr = 4.35, 4.69, 4.96              # S1 inverter (S1B column on the left)
    inv(hi, xr, xg1, xb1, S1, "S1B", p["inv_wn"], p["inv_wp"], li=(LCUT[0] - 0.08, mc_y(hi.MM)[1]))
    pin_li(hi, S1, xg1, "lo", 4.93)
    hi.mc(xg1, hi.MM)
    hi.m1(t1["l"], xg1, hi.MM)                      # S1
    hi.mc(xb1, hi.PL)
    hi.m1(t1["r"], xb1, hi.PL)                      # S1B p lane
    # ---- N1 / N0 across the rail on poly, right of the S0 inverter: the riser 0.075 from its diffusion (poly.4), its
    # pad cut in the upper pad row, 0.235 below the p diffusion (licon.14 0.19); N0's pad and its npc (licon.15)
    # stay out of the cell's npc edge band (template.NPC_EDGE)
    xn1 = round(xr0 + 0.145 + 0.075 + 0.075, 3)
    xn0 = round(xn1 + 0.54, 3)
    poly_riser(c, lo, hi, xn1, "N1")
    poly_riser(c, lo, hi, xn0, "N0")
    for h, xa in ((lo, p1["m"]), (hi, t1["end"])):
        mv_via(h, xa)
        m2_hop(h, xa, xn1)
    for h, xa in ((lo, p0["m"]), (hi, 1.98)):
        mv_via(h, xa)
        m2_hop(h, xa, xn0, L2)
    return net, [lo, hi]


def build3(c, p, data, sel, out):
    """k = 3 (mux8), double height, 29 sites.
        lower  pair (A0,A1) | gap A: risers N1, N0 | pairs (A2,A3) (A4,A5) | gap B: risers N2, N3 | pair (A6,A7) |
               S0 inverter on pair 3's right rail (n 0.655)
        upper  TG a (N0, N1 -> t0, S1) | gap A | TG c (t0, t1 -> u, S2) | TG b (N2, N3 -> t1, S1) | gap B |
               S2B | S2 | rail | S1 | S1B | output inverter u -> out (n 0.655 / p 0.555, gate contact upper row)
    N0..N3 cross the VPWR rail on poly (poly_riser) in the two gaps, where neither half has diffusion, each next to
    its pair and its TG, so the level-0 nodes stay short (the ss functional check is sensitive to their C).
    met1 upper: S1 on MM, S1B on the p lane (a, b); S2 on ML, S2B on the n lane (c). met2 (OBS, half y 0.98..2.30,
    outside the rail via bands): N0..N3, t0, t1, u."""
    net = O.Net()
    pins = [*data, *sel, out]
    hi = H(c, True, pins, net, narrow=True)
    S0, S1, S2 = sel
    gap = lambda xe: [round(xe + 0.42, 3), round(xe + 0.96, 3)]      # two risers right of a contact column xe
    # ---- lower half (bent stack: level-0 p 0.555, see pair_b); pairs in the order N1 N0 | N3 N2 so that each gap's
    # two nodes reach its two risers side by side
    lo = H(c, False, pins, net, bent=True, narrow=True)
    P, X0 = {}, [0.28]
    P[1] = pair_b(lo, X0[0], data[2], data[3], S0, "S0B", "N1", -1.0)
    rA = gap(P[1]["end"])
    X0.append(round(rA[1] + 0.44, 3))        # 0.44: the MV met1 pads of riser and TG c's d0 column 0.15 apart
    P[0] = pair_b(lo, X0[1], data[0], data[1], S0, "S0B", "N0", -1.0)
    P[3] = pair_b(lo, P[0]["end"], data[6], data[7], S0, "S0B", "N3", -1.0)
    rB = gap(P[3]["end"])
    X0.append(round(rB[1] + 0.42, 3))
    P[2] = pair_b(lo, X0[2], data[4], data[5], S0, "S0B", "N2", -1.0)
    xr0 = P[2]["end"]                            # S0 inverter on the last pair's right rail column: rail | S0 | S0B
    xg0, xb0 = round(xr0 + 0.38, 3), round(xr0 + 0.72, 3)
    inv(lo, xr0, xg0, xb0, S0, "S0B", nw=S0_WN, pw=TG_WP, row="up", diff=False, li=(mc_y(lo.MM)[0], lo.UCUT[1] + 0.08))
    lo.diff(xr0, xb0, W, TG_WP)
    lo.r("diff", round(xr0 + 0.055, 3), NB[0], round(xb0 + 0.145, 3), round(NB[0] + S0_WN, 3))
    pin_li(lo, S0, xg0, "up", round(T.M1_X0 + math.floor((xg0 - T.M1_X0) / T.M1_PITCH + 1e-9) * T.M1_PITCH, 3))
    lo.mc(xg0, lo.MM)
    lo.m1(P[1]["l"], xg0, lo.MM)                    # S0
    lo.mc(xb0, lo.PL)
    lo.m1(P[1]["r"], xb0, lo.PL)                    # S0B
    # ---- upper half: TGs
    ta = tg(hi, 0.28, S1, "S1B", "N0", "N1", "t0")
    tc = tg(hi, X0[1], S2, "S2B", "t0", "t1", "u", lvl_s=hi.ML, lvl_sb=hi.NL)
    tb = tg(hi, round(tc["end"] + 0.56, 3), S1, "S1B", "N2", "N3", "t1")
    # select inverters: S2B | S2 | shared rail | S1 | S1B. S2's gate 0.38 from S2B's column, so that their mcon pads
    # on the adjacent rows NL and ML are 0.38 apart (m1.2 corner to corner); S1B's column 0.72 from S1's gate, so
    # that S1's pin reaches the free rows (0.51, 1.87) on the track between them, 0.38 from S1B's pad on PL
    xs2b = round(T.M1_X0 + math.ceil((rB[1] + 0.42 - T.M1_X0) / T.M1_PITCH - 1e-9) * T.M1_PITCH, 3)   # on a track
    xs2, xr, xs1, xs1b = (round(xs2b + d, 3) for d in (0.38, 0.72, 1.02, 1.74))
    hi.diff(xs2b, xs1b)
    hi.col(xr, "VGND", "VPWR")
    inv(hi, xr, xs1, xs1b, S1, "S1B", li=(LCUT[0] - 0.08, mc_y(hi.MM)[1]), diff=False)
    inv(hi, xr, xs2, xs2b, S2, "S2B", diff=False)
    pin_li(hi, S1, xs1, "lo", round(xs1 + 0.34, 3))
    pin_li(hi, S2, xs2, "lo", xs2)
    hi.li(S2, round(xs2 - 0.085, 3), 1.275, round(xs2 + 0.085, 3), 1.955, pin=True)   # access from the upper row
    hi.mc(xs1, hi.MM)
    hi.m1(ta["l"], xs1, hi.MM)                      # S1
    hi.mc(xs1b, hi.PL)
    hi.m1(ta["r"], xs1b, hi.PL)                     # S1B
    hi.mc(xs2, hi.ML)
    hi.m1(tc["l"], xs2, hi.ML)                      # S2
    hi.mc(xs2b, hi.NL)
    hi.m1(tc["r"], xs2b, hi.NL)                     # S2B
    # output inverter: rail | gate (0.325 inside its tall diffusion) | out
    xro = round(xs1b + 0.56, 3)
    xgo, xx = round(xro + 0.33, 3), round(xro + 0.67, 3)
    # second finger (mirrored: out | gate | rail), gates joined by poly at the gate pad's height: the output
    # must settle at the kit mux2_1's max load (0.161 pF) in the characterisation window
    xg2, xr2 = round(xx + 0.34, 3), round(xx + 0.67, 3)
    hi.diff(xro, xr2)
    hi.r("diff", round(xgo - 0.325, 3), NB[0], round(xg2 + 0.325, 3), 0.89)            # output n 0.655
    hi.r("diff", round(xgo - 0.325, 3), round(hi.PB[1] - OUT_WP, 3), round(xg2 + 0.325, 3), hi.PB[1])   # p OUT_WP
    hi.col(xro, "VGND", "VPWR")
    hi.col(xr2, "VGND", "VPWR")
    for _ in range(2):
        dev(net, "n", "u", "VGND", out, 0.655)
        dev(net, "p", "u", "VPWR", out, OUT_WP)
    hi.col(xx, out, out, join=True)
    hi.full(xg2)
    hi.r("poly", round(xgo - 0.165, 3), hi.UCUT[0] - 0.05, round(xg2 + 0.075, 3), hi.UCUT[1] + 0.05)   # joins the gates
    xt = round(T.M1_X0 + math.ceil((xx - T.M1_X0) / T.M1_PITCH - 1e-9) * T.M1_PITCH, 3)   # track at or right of X
    hi.li(out, round(min(xx, xt) - 0.085, 3), 0.765, round(max(xx, xt) + 0.085, 3), 1.955, pin=True)
    hi.full(xgo)
    hi.pad(xgo, "up", "u", (hi.UCUT[0] - 0.08, mc_y(MV)[1]))
    # ---- rail crossings and met2
    for x, n in ((rA[0], "N1"), (rA[1], "N0"), (rB[0], "N3"), (rB[1], "N2")):
        poly_riser(c, lo, hi, x, n)
    # N1 and N3 dip to LM2: straight at MV their met2 lay over the A3 / A7 pins (upper-row tracks y 1.53 / 1.87),
    # and in the routed block the router shorted its via1 on those pins to them (ORFS block, session 5)
    routes = [(lo, P[1]["m"], rA[0], LM2), (lo, P[0]["m"], rA[1], None), (lo, P[3]["m"], rB[0], LM2),
              (lo, P[2]["m"], rB[1], None),
              (hi, 0.28, rA[1], L2), (hi, ta["end"], rA[0], None), (hi, round(tb["end"] - 1.81, 3), rB[1], LM1),
              (hi, tb["end"], rB[0], None),
              (hi, ta["m"], X0[1], LM2), (hi, tb["m"], tc["end"], L2), (hi, tc["m"], xgo, LM2)]   # t0, t1, u
    for h, xa, xb, lv in routes:
        mv_via(h, xa)
        mv_via(h, xb)
        m2_hop(h, xa, xb, lv)
    return net, [lo, hi]


def mv_via(h, x):
    """mcon + met1 pad + via1 + met2 pad at MV on the li column at x; returns the via centre (half y)."""
    h.via(x)
    h.r("met2", round(x - 0.13, 3), MV[0], round(x + 0.13, 3), MV[1])
    return round((VIA_Y[0] + VIA_Y[1]) / 2, 3)


def build(c, p):
    """cells/<family>/layout.py: build(c, params) with params kind (lut/mux), k, sites and device widths."""
    k = int(p["k"])
    data, sel, out = names(p)
    if c.rows != 2:
        raise ValueError("the select trees are drawn double height (template: double)")
    if c.sites < min_sites(k, c.rows):
        raise ValueError(f"k={k} needs at least {min_sites(k, c.rows)} sites")
    if k not in (2, 3):
        raise ValueError(f"k={k}: not drawn")
    if not (p["inv_wn"] == W and p["inv_wp"] == W):
        raise ValueError(f"select inverter widths n {p['inv_wn']} p {p['inv_wp']}: the stack holds {W} only")
    net, halves = {2: build2, 3: build3}[k](c, p, data, sel, out)
    Wd = c.width
    for h in halves:
        h.fill_m1()
        h.r("npc", 0, NPC[h.bent][0], Wd, NPC[h.bent][1])
    c.set_psdm((0, PSDM_BOT[halves[0].bent], Wd, round(T.DBL_H - PSDM_BOT[halves[1].bent], 3)))
    for pn in [*data, *sel]:
        c.pin(pn, "input")
    c.pin(out, "output")
    c.devices = net.dev
    return net


# ---------------------------------------------------------------------------------------------- schematic
def schematic(ins, out, devices):
    """xschem schematic text (onehot's format) for input pins `ins` and output `out`."""
    return O.schematic_pins(ins, out, devices)


FAMILIES = ("lut2", "mux4", "mux8")


def spec_of(family):
    """The Spec of <family>_1 from its cell.yaml, or cell.yaml.wip while work in progress."""
    import yaml
    d = cells.CELLS / family
    f = d / "cell.yaml" if (d / "cell.yaml").exists() else d / "cell.yaml.wip"
    data = yaml.safe_load(f.read_text())
    return cells.Spec(data["family"], 1, data, data["drives"][1])


def write_schematics(families=FAMILIES, root=None, schematic_of=None, names_of=None):
    """Write cells/<family>/<cell>.sch from the layout's transistor list (nptree passes its own writer / names)."""
    schematic_of, names_of = schematic_of or schematic, names_of or names
    out = []
    for fam in families:
        d = cells.CELLS / fam
        if not ((d / "cell.yaml").exists() or (d / "cell.yaml.wip").exists()):
            continue
        spec = spec_of(fam)
        lay = cells.make_layout(spec)
        data, sel, o = names_of(spec.params)
        path = Path(root or cells.CELLS) / fam / f"{spec.name}.sch"
        path.write_text(schematic_of(data + sel, o, lay.devices))
        out.append(path)
    return out


if __name__ == "__main__":
    import sys
    for p in write_schematics(tuple(sys.argv[1:]) or FAMILIES):
        print(p)
