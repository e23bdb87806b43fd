"""tgff_1: transmission-gate master-slave D flip-flop (positive edge), hand-drawn.

Island 1 (one n and one p diffusion, same column order in both rows):
    cols  clkn | R | d1 | m  |     f1  | R |  mb | s  |     f2  | R  | Q
    gates   CLK   D   TG1  FB1c  FB1d  m  TG2  FB2c  FB2d  out
  TG1 / FB1c and TG2 / FB2c are split gates (n and p parts on different clocks). In each latch one
  clock crosses from the TG to the feedback gate by a poly "diagonal" under the storage-node column
  (master: clkp, TG1 p -> FB1 n; slave: clkn, TG2 p -> FB2 n); the other clock reaches its two parts by
  poly contacts and met1 stubs.
  Output inverter (n 0.65 / p 1.0) at the right end; its gate, FB2d and the slave-inverter output sb
  are one poly net (bridge over the rail column, jog under the Q column to a contact on the sb column).
Island C: sb | R | clkp with the slave inverter (s -> sb) and the second clock inverter (clkn -> clkp).
Clocks on met1: clkn on a line over the n row (y 0.5), clkp on a line over the p row (y 2.225), with
vertical stubs down/up to the poly contacts. s runs from its column to the slave inverter on met1 at
y 1.34. All other routing on li1 and poly. Three li walls are bent away from poly contacts of the next
gate (mb right above y 1.25, sb left above 0.92, clkp right).
Implants: the template psdm band (from y 1.355) is replaced by psdm from 1.94 (0.125 below the 0.42
p diffusions) plus a block over the output inverter, so that poly contacts up to y 1.83 keep 0.11 from
psdm (licon.9); npc covers every poly contact by 0.1.
"""
from flopmux import template as T

SQ = 0.17
H = 0.085
# vertical plan
NB, NT = 0.235, 0.655            # 0.42 n diffusion
PB, PT = 2.065, 2.485            # 0.42 p diffusion
NT_O, PB_O = 0.885, 1.485        # output inverter n 0.65 / p 1.0
NCUT = 0.335                     # n diffusion contact (strip 0.255 .. 0.585)
PCUT = 2.215                     # p diffusion contact (strip 2.135 .. 2.465)
L1 = 0.845                       # low poly contacts (cut bottom)
L2 = 1.255                       # bottom of the s li in island C (s mcon at y 1.255)
L3 = 1.66                        # high poly contacts (cut top 1.83 = p diff - 0.235)
LSB = 1.075                      # sb contact in the output inverter's gap
YB, YT = 0.5, 2.225              # met1 clock lines (centres)
YS = 1.34                        # met1 s line (centre)
PSDM_Y = 1.94


def _r(c, layer, x0, y0, x1, y1, net=None):
    c.rect(layer, round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3), net=net)


class Draw:
    def __init__(self, c, pins):
        self.c, self.pins = c, pins

    def li(self, net, x0, y0, x1, y1):
        if net in self.pins:
            self.c.pin_shape(net, round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))
        else:
            _r(self.c, "li1", x0, y0, x1, y1, net)

    def cut(self, x, y):
        _r(self.c, "licon1", x - H, y, x + H, y + SQ)

    def mcon(self, x, y):
        _r(self.c, "mcon", x - H, y, x + H, y + SQ)

    def poly(self, x0, y0, x1, y1):
        _r(self.c, "poly", x0, y0, x1, y1)

    def gate(self, x, y0=NB - 0.13, y1=PT + 0.13):
        self.poly(x - 0.075, y0, x + 0.075, y1)

    def pcon(self, x, y, wide_x):
        """poly contact, cut (x, y..y+.17): pad x-enc .08/y-enc .05 (wide_x) or x-enc .05/y-enc .08."""
        self.cut(x, y)
        if wide_x:
            self.poly(x - 0.165, y - 0.05, x + 0.165, y + SQ + 0.05)
        else:
            self.poly(x - 0.135, y - 0.08, x + 0.135, y + SQ + 0.08)

    def met1(self, x0, y0, x1, y1):
        _r(self.c, "met1", x0, y0, x1, y1)

    def stub(self, x, y_line, y_cut):
        """met1 from a clock line at y_line to an mcon at (x, y_cut..y_cut+.17): a 0.14 line and a
        0.23 x 0.29 landing."""
        self.mcon(x, y_cut)
        self.met1(x - 0.115, y_cut - 0.06, x + 0.115, y_cut + SQ + 0.06)
        lo, hi = min(y_line - 0.07, y_cut), max(y_line + 0.07, y_cut + SQ)
        self.met1(x - 0.07, lo, x + 0.07, hi)


def build(c, p):
    W = c.width
    d = Draw(c, ("D", "CLK", "Q"))
    x = dict(c0=0.26, g0=0.49, c1=0.755, g1=1.02, c2=1.25, g2=1.59, c3=1.93, g3=2.27, g4=2.72,
             c5=2.95, g5=3.18, c6=3.41, g6=3.76, c7=4.10, g7=4.44, g8=4.89, c9=5.14, g9=5.37,
             c10=5.60, c11=6.14, g11=6.37, c12=6.60, g12=6.83, c13=7.06)
    x.update(p.get("x", {}))
    X = x
    e = 0.125                                   # diffusion past the outer contact columns
    # ------------------------------------------------------------------ diffusion
    xw = X["c9"] - 0.095                        # output inverter: wide part starts here
    xqr = X["c10"] + 0.145                      # Q column: x enclosure .06 (y enclosure is .04)
    _r(c, "diff", X["c0"] - e, NB, xqr, NT)
    _r(c, "diff", xw, NB, xqr, NT_O)
    _r(c, "diff", X["c0"] - e, PB, xqr, PT)
    _r(c, "diff", xw, PB_O, xqr, PT)
    _r(c, "diff", X["c11"] - e, NB, X["c13"] + e, NT)
    _r(c, "diff", X["c11"] - e, PB, X["c13"] + e, PT)
    # ------------------------------------------------------------------ diffusion contacts
    def rail(xc):
        d.cut(xc, NCUT); d.cut(xc, PCUT)
        d.li("VGND", xc - H, 0, xc + H, NCUT + SQ + 0.08)
        d.li("VPWR", xc - H, PCUT - 0.08, xc + H, T.ROW_H)

    def wall(xc, net):
        d.cut(xc, NCUT); d.cut(xc, PCUT)
        lo, hi = {"mb": (None, 1.42), "sb": (1.09, None), "clkp": (0.585, 2.135)}.get(net, (None, None))
        if lo is None and hi is None:
            d.li(net, xc - H, NCUT - 0.08, xc + H, PCUT + SQ + 0.08)
            return
        if net == "clkp":          # strips only, joined by the bent part
            d.li(net, xc - H, NCUT - 0.08, xc + H, NCUT + SQ + 0.08)
            d.li(net, xc - H, PCUT - 0.08, xc + H, PCUT + SQ + 0.08)
        elif net == "mb":          # straight up to 1.42, the rest bent
            d.li(net, xc - H, NCUT - 0.08, xc + H, hi)
            d.li(net, xc - H, PCUT - 0.08, xc + H, PCUT + SQ + 0.08)
        else:                      # sb: straight up to 1.09, the rest bent
            d.li(net, xc - H, NCUT - 0.08, xc + H, lo)
            d.li(net, xc - H, PCUT - 0.08, xc + H, PCUT + SQ + 0.08)

    for k in ("c1", "c5", "c9", "c12"):
        rail(X[k])
    for k, net in (("c0", "clkn"), ("c2", "d1"), ("c3", "m"), ("c6", "mb"), ("c7", "s"),
                   ("c11", "sb"), ("c13", "clkp")):
        wall(X[k], net)
    # walls bent away from neighbouring poly contacts: mb to the right above y 1.25 (m contact on g5),
    # sb to the left above y 0.92 (s contact on g11), clkp to the right (clkn contact on g12)
    c6, c11, c13 = X["c6"], X["c11"], X["c13"]
    d.li("mb", c6 - H, 1.25, c6 + 0.195, 1.42)
    d.li("mb", c6 + 0.025, 1.25, c6 + 0.195, PCUT + SQ + 0.08)
    d.li("sb", c11 - 0.195, 0.92, c11 + H, 1.09)
    d.li("sb", c11 - 0.195, 0.92, c11 - 0.025, PCUT + SQ + 0.08)
    d.li("clkp", c13 - H, NCUT, c13 + 0.155, NCUT + SQ)
    d.li("clkp", c13 - 0.015, NCUT, c13 + 0.155, PCUT + SQ)
    # Q: two n and three p contacts
    xq = X["c10"]
    for y in (NCUT, 0.675):
        d.cut(xq, y)
    for y in (1.525, 1.865, 2.205):
        d.cut(xq, y)
    d.li("Q", xq - H, NCUT - 0.08, max(xq + H, 5.695), 2.375 + 0.08)   # covers the x 5.61 track
    # ------------------------------------------------------------------ gates
    for k in ("g4", "g5", "g8", "g9", "g11", "g12"):
        d.gate(X[k])
    # CLK: gate g0, contact right of it (0.17 clear of the clkn column); pin li reaches the x 0.85 track
    d.gate(X["g0"])
    xclk, yclk = X["c0"] + 0.34, 1.025
    d.pcon(xclk, yclk, wide_x=False)
    d.li("CLK", xclk - H, yclk - 0.08, 0.935, 1.275)
    d.li("CLK", 0.765, 0.765, 0.935, 1.275)
    # D: gate g1, contact high left of it (0.21 from the CLK gate); pin li on the x 0.85 track above CLK
    d.gate(X["g1"])
    xd = X["g0"] + 0.075 + 0.21 + 0.135
    d.pcon(xd, L3, wide_x=False)
    d.poly(xd, L3 - 0.08, X["g1"], L3 + SQ + 0.08)
    d.li("D", 0.765, 1.445, xd + H, 1.955)
    # split gates with a diagonal: (left gate, right gate)
    def diagonal(gl, gr):
        d.poly(gl - 0.075, 1.275, gl + 0.40, 1.425)          # left block
        d.poly(gl + 0.28, 1.25, gr + 0.075, 1.40)            # right block
        d.gate(gl, 1.275, PT + 0.13)                         # left gate, p part (into the bar)
        d.gate(gr, NB - 0.13, 1.40)                          # right gate, n part (into the bar)
        d.gate(gl, NB - 0.13, L1 + SQ + 0.05)                # left gate, n part (own contact)
        d.pcon(gl, L1, wide_x=True)
        d.gate(gr, L3 - 0.05, PT + 0.13)                     # right gate, p part (own contact)
        d.pcon(gr, L3, wide_x=True)

    g2, g3, g6, g7 = X["g2"], X["g3"], X["g6"], X["g7"]
    # master: clkp diagonal TG1p -> FB1n; TG1n (clkn) low, FB1p (clkn) high, TG1p (clkp) high
    diagonal(g2, g3)
    d.pcon(g2, L3, wide_x=False)
    d.poly(g2 - 0.135, 1.425, g2 + 0.135, L3)                # fill the notch pad / left block
    d.li("clkn", g2 - H, L1 - 0.08, g2 + H, L1 + SQ + 0.08)
    d.li("clkp", g2 - H, L3 - 0.08, g2 + H, L3 + SQ + 0.08)
    d.li("clkn", g3 - H, L3 - 0.08, g3 + H, L3 + SQ + 0.08)
    # slave: clkn diagonal TG2p -> FB2n; TG2n (clkp) low, FB2p (clkp) high, FB2n (clkn) low
    diagonal(g6, g7)
    d.pcon(g7, L1, wide_x=False)
    d.poly(g7 - 0.135, L1, g7 + 0.135, 1.25)                 # fill the notch pad / right block
    d.li("clkp", g6 - H, L1 - 0.08, g6 + H, L1 + SQ + 0.08)
    d.li("clkn", g7 - H, L1 - 0.08, g7 + H, L1 + SQ + 0.08)
    d.li("clkp", g7 - H, L3 - 0.08, g7 + H, L3 + SQ + 0.08)
    # mb: contact low on g4, li at L1 to the mb column
    d.pcon(X["g4"], L1, wide_x=False)
    d.li("mb", X["g4"] - 0.165, L1, X["c6"], L1 + SQ)
    # m: contact high on g5; li at L2 from the m column over FB1 to the rail column, up, at L3 to g5
    c5, g5 = X["c5"], X["g5"]
    d.pcon(g5, L3, wide_x=False)
    d.li("m", X["c3"], 1.22, c5 + H, 1.39)
    d.li("m", c5 - H, 1.22, c5 + H, L3 + SQ)
    d.li("m", c5 - H, L3 - 0.08, g5 + H, L3 + SQ + 0.08)
    # sb: bridge g8 -> g9 over the rail column, jog under Q to a contact beside the sb column
    xs = max(X["c10"] + H, 5.695) + 0.255
    d.poly(X["g8"] - 0.075, 1.05, xs, 1.20)
    d.pcon(xs, LSB, wide_x=False)
    d.li("sb", xs - H, LSB - 0.08, X["c11"] - 0.025, LSB + SQ + 0.08)
    # island C: s contact high on g11, clkn contact low just left of g12
    xs2 = X["g11"]
    d.pcon(xs2, L3, wide_x=False)
    d.li("s", xs2 - H, L2, xs2 + H, L3 + SQ + 0.08)
    xk = X["g12"] - 0.04
    d.pcon(xk, L1, wide_x=False)
    d.li("clkn", xk - H, L1 - 0.08, xk + H, L1 + SQ + 0.08)
    # ------------------------------------------------------------------ met1
    # clkn line over the n row: from the clkn column (mcon on its n strip) to the island-C contact
    d.mcon(X["c0"], YB - H)
    d.met1(X["c0"] - 0.145, YB - 0.115, X["c0"] + 0.145, YB + 0.115)
    d.met1(X["c0"], YB - 0.07, xk, YB + 0.07)
    for xx, yc in ((g2, L1), (g3, L3), (g7, L1), (xk, L1)):
        d.stub(xx, YB, yc)
    # clkp line over the p row: from TG1p to the clkp column (mcon on its p strip)
    d.mcon(X["c13"], YT - H)
    d.met1(X["c13"] - 0.145, YT - 0.115, X["c13"] + 0.145, YT + 0.115)
    d.met1(g2, YT - 0.07, X["c13"], YT + 0.07)
    for xx, yc in ((g2, L3), (g6, L1), (g7, L3)):
        d.stub(xx, YT, yc)
    # s: met1 line from the s column to the island-C contact (landings 0.23 x 0.29)
    ys = YS - H
    for xx in (X["c7"], xs2):
        d.mcon(xx, ys)
        d.met1(xx - 0.115, ys - 0.06, xx + 0.115, ys + SQ + 0.06)
    d.met1(X["c7"], YS - 0.07, xs2, YS + 0.07)
    # ------------------------------------------------------------------ implants
    # npc: tall over island 1 up to the Q column and over island C, low band under the output
    _r(c, "npc", 0, 0.745, xq - 0.175, 1.93)
    _r(c, "npc", xq + 0.175, 0.745, W, 1.93)
    _r(c, "npc", 0, 0.935, W, 1.435)
    psdm_out = (xw - 0.125, 1.36, xqr + 0.125, 2.91)
    add = c.add

    def add_psdm(layer, x0, y0, x1, y1, net=None):
        if layer == "psdm" and abs(y0 - T.PSDM_Y[0]) < 1e-6:
            add("psdm", x0, PSDM_Y, x1, y1)
            return add("psdm", *psdm_out)
        return add(layer, x0, y0, x1, y1, net)
    c.add = add_psdm
    for n, dr in (("D", "input"), ("CLK", "input"), ("Q", "output")):
        c.pin(n, dr)
