"""lut2_1: 2-input LUT read mux Y = C[S1 S0]. Double height (template: double), hand-drawn.

Lower half (upright row), first tree level and the S0 inverter:
    island I1 (pitch .51)   n row  C0 -[S0B]- A -[S0 ]- C1        p row  C0 -[S0 ]- A -[S0B]- C1
    island I2 (pitch .51)   n row  C3 -[S0 ]- B -[S0B]- C2        p row  C3 -[S0B]- B -[S0 ]- C2
    inverter                S0B -[S0]- rail
  The split gates are joined in the gap on poly: one horizontal S0 bar (mid level) takes the p part of the
  first I1 gate, the n part of the second, the n part of the first I2 gate, the p part of the second and the
  S0 inverter gate (S0 pin contact beside it). The S0B parts escape on poly under the data strips: I1 left
  (low, contact at the left edge), I1 right + I2 left (one high poly line, contact between the islands),
  I2 right (low, contact beside the S0B column). The three S0B contacts are joined by a met1 strap.
  A and B leave their islands on met1 to poly risers at the cell edges (x .27 and x 5.18) which cross the
  VPWR rail under it into the upper half.
Upper half (flipped row, drawn mirrored about y = 2.72), second level and the output buffer:
    island U (pitch .46)    n row  A -[S1B]- Z -[S1 ]- B          p row  A -[S1 ]- Z -[S1B]- B
    island M1               S1B -[S1]- rail -[Z]- ZB              (S1 inverter, Z -> ZB inverter)
    island M2               rail -[ZB]- Y                         (output inverter)
  Same scheme: S1 bar at mid level, S1B parts escape left (low, contact at the left edge) and right (high,
  contact on the S1B strip); met1 straps: S1B, Z (U -> Z gate contact), B (riser -> U).
psdm starts 0.125 below the p diffusions (not the template band) so the high poly contacts keep licon.9.
"""
from flopmux import template as T

H = T.DBL_H
SQ = 0.17
NB, PT = 0.235, 2.485

# gap levels (drawing coordinates of a half: n row at the bottom, p row at the top)
L1 = (0.82, 0.99)         # low poly-contact cut
L1P = (0.83, 0.98)        # low escape poly line
BAR = (1.25, 1.40)        # select bar
L3 = (1.66, 1.83)         # high poly-contact cut
L3P = (1.69, 1.84)        # high escape poly line
MID = (1.24, 1.41)        # pin contact cut on the bar


class D:
    """Drawing in half coordinates; the upper half is mirrored about y = ROW_H."""

    def __init__(self, c, up, pins):
        self.c, self.up, self.pins = c, up, pins

    def y(self, y0, y1):
        return (H - y1, H - y0) if self.up else (y0, y1)

    def r(self, layer, x0, y0, x1, y1, net=None):
        a, b = self.y(y0, y1)
        if layer == "li1" and net in self.pins:
            self.c.pin_shape(net, x0, a, x1, b)
        else:
            self.c.rect(layer, x0, a, x1, b, net=net)

    def li(self, net, x0, y0, x1, y1):
        self.r("li1", x0, y0, x1, y1, net)

    def cut(self, x, y):
        self.r("licon1", x - 0.085, y, x + 0.085, y + SQ)

    def mcon(self, x, y):
        self.r("mcon", x - 0.085, y, x + 0.085, y + SQ)

    def m1(self, x0, y0, x1, y1):
        self.r("met1", x0, y0, x1, y1)

    def poly(self, x0, y0, x1, y1):
        self.r("poly", x0, y0, x1, y1)

    def gate(self, x, y0, y1):
        self.poly(x - 0.075, y0, x + 0.075, y1)

    def pcon(self, x, cut, xenc=0.08):
        """poly contact: cut at x, cut y range; pad enclosure xenc in x, .13-xenc in y."""
        self.cut(x, cut[0])
        ye = 0.13 - xenc
        self.poly(x - 0.085 - xenc, cut[0] - ye, x + 0.085 + xenc, cut[1] + ye)

    def diff(self, x0, x1, y0, y1):
        self.r("diff", x0, y0, x1, y1)

    # diffusion columns
    def ncol(self, x, nt, net, ncuts=1):
        """n-row contact column: cuts from the top of the n diffusion down; returns li (y0, y1)."""
        ys = [nt - 0.04 - SQ - k * 0.34 for k in range(ncuts)]
        for y in ys:
            self.cut(x, y)
        if net == "VGND":
            self.li(net, x - 0.085, 0, x + 0.085, ys[0] + SQ + 0.08)
            return None
        return (min(ys) - 0.08, ys[0] + SQ + 0.08)

    def pcol(self, x, pb, net, ncuts=1):
        ys = [pb + 0.04 + k * 0.34 for k in range(ncuts)]
        for y in ys:
            self.cut(x, y)
        if net == "VPWR":
            self.li(net, x - 0.085, ys[0] - 0.08, x + 0.085, T.ROW_H)
            return None
        return (ys[0] - 0.08, ys[-1] + SQ + 0.08)


def tg_pair(d, x0, pitch, nets, gn, gp, nt, pb):
    """Three-column TG island: columns x0, x0+pitch, x0+2*pitch with nets (l, m, r); gn/gp gate nets of
    the n and p parts of both gates. Draws diffusion, columns with full straps, and the gate parts as
    vertical poly down/up to the levels given later by the caller. Returns column and gate x."""
    xs = [round(x0 + i * pitch, 3) for i in range(3)]
    gs = [round(x0 + pitch / 2 + i * pitch, 3) for i in range(2)]
    d.diff(xs[0] - 0.145, xs[2] + 0.145, NB, nt)
    d.diff(xs[0] - 0.145, xs[2] + 0.145, pb, PT)
    for x, n in zip(xs, nets):
        a = d.ncol(x, nt, n)
        b = d.pcol(x, pb, n)
        d.li(n, x - 0.085, a[0], x + 0.085, b[1])
    return xs, gs


def lower(c, d, W):
    nt, pb = NB + 0.42, PT - 0.42          # TG rows 0.42 / 0.42
    # ---- islands I1, I2
    xs1, g1 = tg_pair(d, 0.85, 0.51, ("C0", "A", "C1"), None, None, nt, pb)
    xs2, g2 = tg_pair(d, 2.55, 0.51, ("C3", "B", "C2"), None, None, nt, pb)
    # gate parts.  I1: g1[0] n S0B (stub low), p S0 (to bar); g1[1] n S0 (to bar), p S0B (stub high)
    #              I2: g2[0] n S0 (to bar), p S0B (stub high); g2[1] n S0B (stub low), p S0 (to bar)
    ylo, yhi = NB - 0.13, PT + 0.13
    d.gate(g1[0], ylo, L1P[1]); d.gate(g1[0], BAR[0], yhi)
    d.gate(g1[1], ylo, BAR[1]); d.gate(g1[1], L3P[0], yhi)
    d.gate(g2[0], ylo, BAR[1]); d.gate(g2[0], L3P[0], yhi)
    d.gate(g2[1], ylo, L1P[1]); d.gate(g2[1], BAR[0], yhi)
    # ---- S0 inverter: S0B col, gate, rail col (n .42, p .64)
    xsb, xg, xr = 4.25, 4.48, 4.71
    ntI, pbI = NB + 0.42, PT - 0.64
    d.diff(xsb - 0.145, xr + 0.145, NB, ntI)
    d.diff(xsb - 0.145, xr + 0.145, pbI, PT)
    d.gate(xg, ylo, yhi)
    a = d.ncol(xsb, ntI, "S0B"); b = d.pcol(xsb, pbI, "S0B")
    d.li("S0B", xsb - 0.085, a[0], xsb + 0.085, b[1])
    d.ncol(xr, ntI, "VGND"); d.pcol(xr, pbI, "VPWR", 2)
    # ---- S0 bar: I1 g1[0] .. inverter gate; S0 pin contact right of the gate
    d.poly(g1[0] - 0.075, BAR[0], xg + 0.075, BAR[1])
    xp = 4.605
    d.pcon(xp, MID, xenc=0.05)
    d.poly(xg, BAR[0], xp, BAR[1])
    d.li("S0", 4.505, 0.865, 4.69, 1.635)
    # ---- S0B escapes and contacts
    xl = 0.27                                    # left edge contact column (S0B low, A riser high)
    d.poly(xl - 0.135, L1P[0], g1[0] + 0.075, L1P[1])
    d.pcon(xl, L1, xenc=0.05)
    d.li("S0B", xl - 0.085, L1[0] - 0.08, xl + 0.085, L1[1] + 0.08)
    xm = 2.21                                    # between the islands: I1 g1[1] p + I2 g2[0] p, high
    d.poly(g1[1] - 0.075, L3P[0], g2[0] + 0.075, L3P[1])
    d.pcon(xm, L3)
    d.li("S0B", xm - 0.085, L1[0] - 0.08, xm + 0.085, L3[1] + 0.08)
    xc = 3.91                                    # right of I2: I2 g2[1] n, low, joined to the S0B column
    d.poly(g2[1] - 0.075, L1P[0], xc + 0.085, L1P[1])
    d.pcon(xc, L1)
    d.li("S0B", xc - 0.085, L1[0] - 0.08, xsb, L1[1] + 0.08)
    # met1 S0B strap at the low level
    for x in (xl, xm, xsb):
        d.mcon(x, L1[0])
    d.m1(xl - 0.145, L1[0] - 0.03, xsb + 0.145, L1[1] + 0.03)
    # ---- A and B to the risers (met1 at the high level)
    xrb = 5.18
    d.pcon(xl, L3, xenc=0.05)
    d.li("A", xl - 0.085, L3[0] - 0.08, xl + 0.085, L3[1] + 0.08)
    d.pcon(xrb, L3, xenc=0.05)
    d.li("B", xrb - 0.085, L3[0] - 0.08, xrb + 0.085, L3[1] + 0.08)
    for x in (xl, xs1[1]):
        d.mcon(x, L3[0])
    d.m1(xl - 0.145, L3[0] - 0.03, xs1[1] + 0.145, L3[1] + 0.03)
    for x in (xs2[1], xrb):
        d.mcon(x, L3[0])
    d.m1(xs2[1] - 0.145, L3[0] - 0.03, xrb + 0.145, L3[1] + 0.03)
    # risers: from the high contacts up through the VPWR rail to the upper half's high contacts
    for x in (xl, xrb):
        c.rect("poly", x - 0.075, L3[0], x + 0.075, H - L3[0])
    # ---- pin widenings for track hits: none needed (C columns on the met1 grid at .85 1.87 2.55 3.57)
    # ---- implants
    d.r("npc", 0, 0.72, W, 1.59)
    d.r("npc", 0, 1.59, 3.98, 1.93)
    d.r("npc", 4.99, 1.59, W, 1.93)
    return xl, xrb


def upper(c, d, W, xl, xrb):
    nt, pb = NB + 0.42, PT - 0.42
    ylo, yhi = NB - 0.13, PT + 0.13
    xs, g = tg_pair(d, 0.61, 0.46, ("A", "Z", "B"), None, None, nt, pb)
    # g[0]: n S1B (stub low, escape left), p S1 (to bar); g[1]: n S1 (to bar), p S1B (stub high, escape right)
    d.gate(g[0], ylo, L1P[1]); d.gate(g[0], BAR[0], yhi)
    d.gate(g[1], ylo, BAR[1]); d.gate(g[1], L3P[0], yhi)
    # ---- M1: S1B | S1 | rail | Z | ZB   (n .42, p .64)
    ntI, pbI = NB + 0.42, PT - 0.64
    m = [2.335, 2.565, 2.795, 3.025, 3.255]
    d.diff(m[0] - 0.145, m[4] + 0.145, NB, ntI)
    d.diff(m[0] - 0.145, m[4] + 0.145, pbI, PT)
    d.gate(m[1], ylo, yhi)
    d.gate(m[3], ylo, yhi)
    a = d.ncol(m[0], ntI, "S1B"); b = d.pcol(m[0], pbI, "S1B")
    xj = 1.87                                    # S1B strip runs at x 1.87 across the gap
    d.li("S1B", m[0] - 0.085, a[0], m[0] + 0.085, a[1])
    d.li("S1B", xj - 0.085, a[1] - 0.17, m[0] + 0.085, a[1])
    d.li("S1B", xj - 0.085, a[1] - 0.17, xj + 0.085, b[0] + 0.17)
    d.li("S1B", xj - 0.085, b[0], m[0] + 0.085, b[0] + 0.17)
    d.li("S1B", m[0] - 0.085, b[0], m[0] + 0.085, b[1])
    d.ncol(m[2], ntI, "VGND"); d.pcol(m[2], pbI, "VPWR", 2)
    a = d.ncol(m[4], ntI, "ZB"); b = d.pcol(m[4], pbI, "ZB")
    xzb = 3.365
    d.li("ZB", m[4] - 0.085, a[0], m[4] + 0.085, a[1])
    d.li("ZB", m[4] - 0.085, a[1] - 0.17, xzb + 0.085, a[1])
    d.li("ZB", xzb - 0.085, a[1] - 0.17, xzb + 0.085, b[0] + 0.17)
    d.li("ZB", m[4] - 0.085, b[0], xzb + 0.085, b[0] + 0.17)
    d.li("ZB", m[4] - 0.085, b[0], m[4] + 0.085, b[1])
    # ---- M2: rail | ZB | Y   (n .65, p 1.0)
    nt2, pb2 = NB + 0.65, PT - 1.0
    r2, gz, xy = 3.815, 4.165, 4.505
    d.diff(r2 - 0.145, xy + 0.145, NB, nt2)
    d.diff(r2 - 0.145, xy + 0.145, pb2, PT)
    d.gate(gz, ylo, yhi)
    d.ncol(r2, nt2, "VGND", 2); d.pcol(r2, pb2, "VPWR", 3)
    a = d.ncol(xy, nt2, "Y", 2); b = d.pcol(xy, pb2, "Y", 2)
    d.li("Y", xy - 0.085, a[0], 4.675, a[1])
    d.li("Y", xy - 0.085, b[0], 4.675, b[1])
    d.li("Y", xy - 0.085, a[0], xy + 0.085, b[1])
    # ZB gate contact and the ZB link
    zc = (1.075, 1.245)
    d.pcon(gz, zc, xenc=0.05)
    d.li("ZB", gz - 0.085, zc[0] - 0.08, gz + 0.085, zc[1] + 0.08)
    d.li("ZB", xzb - 0.085, 1.095, gz + 0.085, 1.265)
    # ---- S1 bar, S1 pin contact (left of... on the S1 gate)
    d.poly(g[0] - 0.075, BAR[0], m[1] + 0.075, BAR[1])
    xp = 2.535
    d.pcon(xp, MID, xenc=0.05)
    d.li("S1", 2.45, 0.865, 2.65, 1.635)
    # ---- Z gate contact
    zz = (1.10, 1.27)
    d.pcon(m[3], zz, xenc=0.05)
    d.li("Z", m[3] - 0.085, zz[0] - 0.08, m[3] + 0.085, zz[1] + 0.08)
    # ---- S1B escapes: left low (contact at xl), right high (contact on the S1B strip at xj)
    d.poly(xl - 0.135, L1P[0], g[0] + 0.075, L1P[1])
    d.pcon(xl, L1, xenc=0.05)
    d.li("S1B", xl - 0.085, L1[0] - 0.08, xl + 0.085, L1[1] + 0.08)
    d.poly(g[1] - 0.075, L3P[0], xj, L3P[1])
    d.pcon(xj, L3)
    d.li("S1B", xj - 0.085, L3[0] - 0.08, xj + 0.085, L3[1] + 0.08)
    for x in (xl, xj):
        d.mcon(x, L1[0])
    d.m1(xl - 0.145, L1[0] - 0.03, xj + 0.145, L1[1] + 0.03)
    # ---- A riser contact -> A column (li at the high level); B riser contact -> met1 -> B column
    d.pcon(xl, L3, xenc=0.05)
    d.li("A", xl - 0.085, L3[0] - 0.08, xs[0] + 0.085, L3[1] + 0.08)
    d.pcon(xrb, L3, xenc=0.05)
    d.li("B", xrb - 0.085, L3[0] - 0.08, xrb + 0.085, L3[1] + 0.08)
    yb = pb + 0.04                               # B p cut
    d.mcon(xs[2], yb)
    d.mcon(xrb, L3[0])
    d.m1(xs[2] - 0.145, yb - 0.03, xrb + 0.145, yb + SQ + 0.03)
    d.m1(xrb - 0.145, L3[0] - 0.03, xrb + 0.145, yb + SQ + 0.03)
    # ---- Z: met1 from the Z n cut to the Z gate contact
    yz = nt - 0.04 - SQ
    d.mcon(xs[1], yz)
    d.mcon(m[3], zz[0])
    d.m1(xs[1] - 0.145, yz - 0.03, m[3] + 0.145, yz + SQ + 0.03)
    d.m1(m[3] - 0.115, yz - 0.03, m[3] + 0.115, zz[1] + 0.06)
    # ---- implants
    d.r("npc", 0, 0.72, 2.065, 1.93)
    d.r("npc", 2.065, 0.72, 3.545, 1.59)
    d.r("npc", 4.9, 0.72, W, 1.93)


def build(c, p):
    W = c.width
    pins = ("C0", "C1", "C2", "C3", "S0", "S1", "Y")
    lo = D(c, False, pins)
    hi = D(c, True, pins)
    xl, xrb = lower(c, lo, W)
    upper(c, hi, W, xl, xrb)
    # psdm: 0.125 below the p diffusions (TG rows 2.065 -> 1.94; .64 inverters 1.845 -> 1.72; .1 1.485 -> 1.36)
    c.set_psdm((0, 1.94, W, H - 1.94),
               (3.98, 1.72, 4.98, T.ROW_H),
               (2.065, T.ROW_H, 3.545, H - 1.72),
               (3.545, T.ROW_H, 4.775, H - 1.36))
    for n in ("C0", "C1", "C2", "C3", "S0", "S1"):
        c.pin(n, "input")
    c.pin("Y", "output")
