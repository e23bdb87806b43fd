"""cfglat_1: write-enabled configuration latch (Q follows D while WE is high, holds otherwise). Hand-drawn.

Island M (x .40 .. 3.27), 7 diffusion columns, 6 gates:
    cols   X  | D |  a  | s1 | rail | WE | WEB | WE | rail | s2 |  c  | Q |  X
    n row  X -[D]- na -[WE ]- VGND -[WE]- WEB -[WE]- VGND -[WEB]- nc -[Q]- X
    p row  X -[D]- pa -[WEB]- VPWR -[WE]- WEB -[WE]- VPWR -[WE ]- pc -[Q]- X
  input clocked inverter (D -> X), a two-finger WE inverter in the middle, feedback clocked inverter
  (Q -> X). The split gates s1/s2 take their WE part by poly from the WE fingers (a low bar for s1, a high
  bar for s2) and their WEB part by a poly contact and an li1 band to the WEB column (high for s1, low for s2).
Island F (x 3.83 .. 4.29): the output inverter X -> Q. Between the islands the Q gate (poly under the X
  column, low contact) and the X gate (poly under the Q column, high contact) are contacted.
The two X columns are joined by one met1 strap over the p rows (the only met1).
psdm starts 0.125 below the p diffusion (not at the template's 1.355): the high contacts keep licon.9.
"""
from flopmux import template as T

NB, PT = 0.235, 2.485
SQ = 0.17


def _gate(c, x, y0, y1):
    c.rect("poly", x - 0.075, y0, x + 0.075, y1)


def _cut(c, x, y):
    c.rect("licon1", x - 0.085, y, x + 0.085, y + SQ)


def _pcon(c, x, y, xenc=0.08):
    """Poly contact, cut at (x, y..y+.17); pad enclosure xenc in x and (.13 - xenc) in y."""
    _cut(c, x, y)
    yenc = 0.13 - xenc
    c.rect("poly", x - 0.085 - xenc, y - yenc, x + 0.085 + xenc, y + SQ + yenc)


def _li(c, net, x0, y0, x1, y1, pins):
    if net in pins:
        c.pin_shape(net, x0, y0, x1, y1)
    else:
        c.rect("li1", x0, y0, x1, y1, net=net)


def build(c, p):
    wn, wp = p["wn"], p["wp"]
    pins = ("D", "WE", "Q")
    nt, pb = NB + wn, PT - wp
    W = c.width
    x0 = p.get("x0", 0.40)
    cxa = x0
    gD = cxa + 0.34                      # D gate; contact at its own x (column X moved out by .11)
    ia = gD + 0.23
    s1 = ia + 0.23
    cr1 = s1 + 0.23
    gw1 = cr1 + 0.23
    cweb = gw1 + 0.23
    gw2 = cweb + 0.23
    cr2 = gw2 + 0.23
    s2 = cr2 + 0.23
    ib = s2 + 0.23
    gQ = ib + 0.23
    cxb = gQ + 0.23
    cq = cxb + 0.56                      # diffusion break
    gX = cq + 0.23
    crf = gX + 0.23
    # levels: low (L) and high (U) poly-contact cuts in the gap between the rows
    yl = nt + 0.19                       # licon to n diffusion .19
    yu = pb - 0.235 - SQ                 # licon to p diffusion .235 (licon.9 + psdm.5a)
    ncut = nt - 0.04 - SQ                # one n cut per column
    pc = [pb + 0.04]
    while pc[-1] + 0.34 + SQ <= min(PT - 0.04, 2.465) + 1e-9:
        pc.append(pc[-1] + 0.34)
    # ---- diffusion
    for a, b in ((cxa, cxb), (cq, crf)):
        c.rect("diff", a - 0.145, NB, b + 0.145, nt)
        c.rect("diff", a - 0.145, pb, b + 0.145, PT)
    ylo, yhi = NB - 0.13, PT + 0.13
    # ---- gates
    for g in (gD, gw1, gw2, gQ, gX):
        _gate(c, g, ylo, yhi)
    # s1: n part (WE) up to the low bar; p part (WEB) down from its high contact
    _gate(c, s1, ylo, yl + SQ + 0.05)
    _gate(c, s1, yu - 0.05, yhi)
    # s2: n part (WEB) up to its low contact; p part (WE) down to the high bar
    _gate(c, s2, ylo, yl + SQ + 0.05)
    _gate(c, s2, yu, yhi)
    # WE: low bar s1 -> gw2 with the WE pin contact at rail column 1; high bar gw2 -> s2
    c.rect("poly", s1 - 0.075, yl - 0.05, gw2 + 0.075, yl + SQ + 0.05)
    _pcon(c, cr1, yl)
    c.rect("poly", gw2 - 0.075, yu, s2 + 0.075, yu + 0.15)
    # WEB contacts: s1 high, s2 low
    _pcon(c, s1, yu)
    _pcon(c, s2, yl)
    # D contact at its gate, low
    _pcon(c, gD, yl)
    # Q: poly from gQ right under the X column to a low contact in the break
    qx = cxb + 0.34
    c.rect("poly", gQ - 0.075, yl - 0.03, qx, yl + SQ + 0.03)
    _pcon(c, qx, yl, xenc=0.05)
    # X: poly from gX left under the Q column to a high contact in the break
    xx = cq - 0.34
    c.rect("poly", xx, yu, gX + 0.075, yu + 0.15)
    _pcon(c, xx, yu, xenc=0.05)
    # ---- diffusion contacts and strips
    def narrow(net, x, n=True, pp=True, full=False):
        if n:
            _cut(c, x, ncut)
        if pp:
            _cut(c, x, pc[0])
        if full:
            _li(c, net, x - 0.085, ncut - 0.08, x + 0.085, pc[0] + SQ + 0.08, pins)

    def rail(x, wide):
        h = 0.165 if wide else 0.085
        _cut(c, x, ncut)
        for y in pc:
            _cut(c, x, y)
        if wide:
            c.rect("li1", x - h, ncut, x + h, ncut + SQ, net="VGND")
            c.rect("li1", x - 0.085, 0, x + 0.085, ncut + SQ, net="VGND")
            c.rect("li1", x - h, pc[0], x + h, pc[-1] + SQ, net="VPWR")
            c.rect("li1", x - 0.085, pc[0], x + 0.085, T.ROW_H, net="VPWR")
        else:
            c.rect("li1", x - 0.085, 0, x + 0.085, ncut + SQ + 0.08, net="VGND")
            c.rect("li1", x - 0.085, pc[0] - 0.08, x + 0.085, T.ROW_H, net="VPWR")

    narrow("X", cxa, full=True)
    rail(cr1, wide=True)
    narrow("WEB", cweb, full=True)
    rail(cr2, wide=True)
    narrow("X", cxb, full=True)
    rail(crf, wide=False)
    # Q column: wide strips (met1 track x 3.91 at y .51 and 2.21), narrow across the gap
    _cut(c, cq, ncut)
    for y in pc:
        _cut(c, cq, y)
    _li(c, "Q", cq - 0.165, 0.425, cq + 0.165, ncut + SQ, pins)
    _li(c, "Q", cq - 0.165, pc[0], cq + 0.165, pc[-1] + SQ, pins)
    _li(c, "Q", cq - 0.085, ncut, cq + 0.085, pc[0] + SQ, pins)
    # ---- gap li1
    _li(c, "D", gD - 0.085, 0.425, gD + 0.195, yl + SQ + 0.08, pins)
    _li(c, "WE", gD + 0.365, ncut + SQ + 0.17, cweb - 0.255, yu - 0.17, pins)
    _li(c, "WEB", s1 - 0.165, yu, cweb, yu + SQ, pins)                 # s1 contact -> WEB column
    _li(c, "WEB", cweb, yl, s2 + 0.165, yl + SQ, pins)                 # WEB column -> s2 contact
    _li(c, "Q", qx - 0.085, ncut, cq, yl + SQ + 0.08, pins)            # Q contact -> Q column
    _li(c, "X", cxb, yu - 0.08, xx + 0.085, yu + SQ + 0.08, pins)      # X column -> X contact
    # ---- met1 strap joining the two X columns over the p rows
    ym = pc[0]
    for x in (cxa, cxb):
        c.rect("mcon", x - 0.085, ym, x + 0.085, ym + SQ)
    c.rect("met1", cxa - 0.145, ym - 0.03, cxb + 0.145, ym + SQ + 0.03)
    # npc over every poly contact; psdm from 0.125 below the p diffusion (psdm.5a), i.e. 0.11 above the
    # high poly contacts (licon.9), instead of the template band (which would cover them)
    c.rect("npc", 0, yl - 0.1, W, yu + SQ + 0.1)
    c.set_psdm((0, pb - 0.125, W, T.PSDM_Y[1]))
    for n, d in (("D", "input"), ("WE", "input"), ("Q", "output")):
        c.pin(n, d)
