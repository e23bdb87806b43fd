"""tcff_<drive>: topologically compressed flip-flop (21 transistors, three with the gate on CLK). Hand-drawn.

Drive 1: 26 sites; drive 2 (`out2`): the output inverter as two fingers sharing the Q column, 27 sites.
P2 is three p-only fingers (gP2c, gP2b, g1) joined by one poly bar; P4 is a narrow (0.42) island. See NOTES.md.

Columns (n net / p net) and gates (n device / p device) left to right; '|' a diffusion break:

  cA -/pm  gP2c m (-/P2c)  cB -/VPWR  gP2b m (-/P2b)  cC nc1/pm  g1 m (N4/P2a)  cD -/VPWR  | c2 dn/dn  g2 D (N1/P1)  c3 VGND/pm  |
  c3p -/sh  g3 dn (N2/P3)  c4 m/m  || cI2 mb/mb  gI m (N6/P4)  cI1 VGND/VPWR  || cM m/VPWR  g4 mb (N3/P5)
  c5 nc1/sh  g5 CLK (N5/P6)  c6 VGND/pm  g6 CLK (N9/-)  c7 nc2/-  g7 m (N8/-)  c8 s/s  g8 sb (N7/P8)
  c9 VGND/pm  | c9p -/sh  g9 s (N11/P7)  c10 sb/sb  g10 mb (N10/-)  c11 nc2/-  || c12 VGND/VPWR
  g12 s (N12/P9)  c13 Q/Q  [drive 2: g12b s (N12b/P9b)  c14 VGND/VPWR]

gP2b and g1 (m) are joined by a poly bar in the gap with the m contact on gP2b; g5 and g6 (CLK) by a poly bar
with the CLK contact over c6. The m -> mb inverter sits beside the master (mb short to g4).
li1: n strips 0.255..0.585, p strips 1.77..2.465, full strips where n and p nets agree; dn runs in the gap as
an li1 band (y 1.265..1.435) from c2 to the g3 contact, above the D contact, which sits low (cut y 0.845) with
the D pin li at y 0.765..0.935.
met1, six horizontal levels (centre y): A 0.495 nc1, nc2 | N2 0.845 mb (cI2..g7), s | G 1.175 mb (g7..c11)
| M 1.515 m, sb | P2 1.855 sh, m over the D region | P1 2.225 pm. Landings of adjacent levels are >= 0.43
apart in x. Pin access: D at y 0.85, CLK at y 1.19 (x 6.97 and 7.31), Q on its strip.
"""
from flopmux import template as T

SQ, H = 0.17, 0.085
NB = 0.235
PB, PT = 1.485, 2.485
NCUTS = (0.335,)
NCUTS_W = (0.335, 0.675)          # 0.65 n devices
PCUTS = (1.875, 2.215)
PCUTS_W = (1.535, 1.875, 2.215)   # output column
N_LI = (0.255, 0.585)
P_LI = (1.77, 2.465)
PCY = T.PC_Y[0]                   # 1.075
PAD = (0.995, 1.325)              # regular gate contact: li / poly y
LEV = dict(A=0.495, N2=0.845, G=1.175, M=1.515, P2=1.855, P1=2.225)
PINS = ("D", "CLK", "Q")


def xs(p):
    x = {}
    x["cA"] = 0.76                                  # third P2 finger (P2c), pm
    x["gP2c"] = x["cA"] + 0.23
    x["cB"] = x["gP2c"] + 0.28
    x["gP2b"] = x["cB"] + 0.28
    x["cC"] = x["cB"] + 0.56
    x["g1"] = x["cC"] + 0.23
    x["cD"] = x["g1"] + 0.23
    x["c2"] = 2.89                                  # on a met1 x track (D pin at c2 + 0.34, + 0.68)
    x["g2"] = x["c2"] + 0.23
    x["c3"] = x["g2"] + 0.23
    x["c3p"] = x["c3"] + 0.56
    x["g3"] = x["c3p"] + 0.23
    x["c4"] = x["g3"] + 0.23
    x["cI2"] = x["c4"] + 0.56                     # m -> mb inverter beside the master
    x["gI"] = x["cI2"] + 0.23
    x["cI1"] = x["gI"] + 0.23
    x["cM"] = x["cI1"] + 0.69
    x["g4"] = x["cM"] + 0.23
    x["c5"] = x["g4"] + 0.54                       # mb N2 landing on the g4 contact 0.43 from nc1's A landing
    x["g5"] = x["c5"] + 0.23
    x["c6"] = x["g5"] + 0.23                       # 7.31, on a track (CLK pin)
    x["g6"] = x["c6"] + 0.23
    x["c7"] = x["g6"] + 0.28
    x["g7"] = x["c7"] + 0.25
    x["c8"] = x["g7"] + 0.23
    x["g8"] = x["c8"] + 0.23
    x["c9"] = x["g8"] + 0.23
    x["c9p"] = x["c9"] + 0.56
    x["g9"] = x["c9p"] + 0.23
    x["c10"] = x["g9"] + 0.23
    x["g10"] = x["c10"] + 0.23
    x["c11"] = x["g10"] + 0.23
    x["c12"] = x["c11"] + 0.69
    x["g12"] = x["c12"] + 0.23
    x["c13"] = x["g12"] + 0.23                     # on a track (Q pin)
    x["g12b"] = x["c13"] + 0.23                    # drive 2: second output finger
    x["c14"] = x["g12b"] + 0.23
    x.update(p.get("x", {}))
    return {k: round(v, 3) for k, v in x.items()}


# column -> (n net, p net, wide n?)
COLS = dict(cA=(None, "pm", 0), cB=(None, "VPWR", 0), cC=("nc1", "pm", 0), cD=(None, "VPWR", 0),
            c2=("dn", "dn", 0), c3=("VGND", "pm", 0), c3p=(None, "sh", 0), c4=("m", "m", 0),
            cI2=("mb", "mb", 1), cI1=("VGND", "VPWR", 1), cM=("m", "VPWR", 0), c5=("nc1", "sh", 0), c6=("VGND", "pm", 0), c7=("nc2", None, 0),
            c8=("s", "s", 0), c9=("VGND", "pm", 0), c9p=(None, "sh", 0), c10=("sb", "sb", 0),
            c11=("nc2", None, 0), c12=("VGND", "VPWR", 1), c13=("Q", "Q", 1))
# gates: name -> (n part, p part)
GATES = dict(gI=(1, 1), gP2c=(0, 1), gP2b=(0, 1), g1=(1, 1), g2=(1, 1), g3=(1, 1), g4=(1, 1), g5=(1, 1), g6=(1, 0),
             g7=(1, 0), g8=(1, 1), g9=(1, 1), g10=(1, 0), g12=(1, 1))
# n islands (first col, last col, top), p islands (first col, last col)
NISL = (("cC", "c4", 0.655), ("cI2", "cI1", 0.885), ("cM", "c11", 0.655), ("c12", "c13", 0.885))
PISL = (("cA", "cD"), ("c2", "c3"), ("c3p", "c4"), ("cI2", "cI1", "P4"), ("cM", "c6"), ("c8", "c9"), ("c9p", "c10"), ("c12", "c13"))
# regular gate contacts: gate -> (net, x offset from the gate, li y range)
PADS = dict(gP2b=("m", 0.0, (PAD[0], 1.60)), g3=("dn", -0.11, PAD), g4=("mb", 0.11, PAD), gI=("m", 0.11, (PAD[0], 1.60)),
            g5=("CLK", 0.23, PAD), g7=("m", -0.11, (PAD[0], 1.60)), g8=("sb", 0.11, (PAD[0], 1.60)),
            g9=("s", -0.11, (0.755, PAD[1])), g10=("mb", 0.11, PAD), g12=("s", -0.11, (0.755, PAD[1])))
# met1: net -> (level, [x of landings]) ; x given as column / pad names or numbers
ROUTES = dict(
    nc1=("A", ["cC", "c5"]), nc2=("A", ["c7", "c11"]),
    s=("N2", ["c8", "pad:g9", "pad:g12"]),
    mb=("G", ["c11"]),
    m=("M", ["pad:gP2b"]), sb=("M", ["pad:g8", "c10"]),
    sh=("P2", ["c3p", "c5", "c9p"]), pm=("P1", ["cA", "cC", "c3", "c6", "c9"]),
)


def shapes(p):
    X = xs(p)
    out = []
    cols, gates, nisl, pisl = dict(COLS), dict(GATES), list(NISL), list(PISL)
    if p.get("out2"):                               # drive 2: output inverter as two fingers sharing Q
        cols["c14"] = ("VGND", "VPWR", 1)
        gates["g12b"] = (1, 1)
        nisl[-1] = ("c12", "c14", 0.885)
        pisl[-1] = ("c12", "c14")

    def r(layer, x0, y0, x1, y1, net=None):
        out.append((layer, tuple(T.snap(v) for v in (x0, y0, x1, y1)), net))

    def cut(x, y):
        r("licon1", x - H, y, x + H, y + SQ)

    # diffusion
    for a, b, top in nisl:
        r("diff", X[a] - 0.145, NB, X[b] + 0.145, top)
    narrow = {}                                     # p islands of one narrow device: bottom at PT - W
    for isl in pisl:
        a, b = isl[:2]
        y0 = PB
        if len(isl) > 2 and p["wp"].get(isl[2], p["wp_def"]) < PT - PB:
            y0 = T.snap(PT - p["wp"][isl[2]])
            narrow[a] = narrow[b] = y0
        r("diff", X[a] - 0.145, y0, X[b] + 0.145, PT)
    # columns
    for k, (nn, pn, wide) in cols.items():
        x = X[k]
        if nn:
            for y in (NCUTS_W if wide and nn not in ("VGND",) else NCUTS):
                cut(x, y)
            if nn == "VGND":
                r("li1", x - H, 0, x + H, N_LI[1], nn)
            elif nn != pn:
                r("li1", x - H, N_LI[0], x + H, N_LI[1], nn)
        if pn:
            for y in (PCUTS_W if k == "c13" else PCUTS):
                if y >= narrow.get(k, PB) + 0.06 - 1e-9:
                    cut(x, y)
            if pn == "VPWR":
                r("li1", x - H, P_LI[0], x + H, T.ROW_H, pn)
            elif pn != nn:
                r("li1", x - H, P_LI[0], x + H, P_LI[1], pn)
        if nn and nn == pn:
            r("li1", x - H, N_LI[0], x + H, P_LI[1], nn)
    # gates
    for k, (hn, hp) in gates.items():
        g = X[k]
        y0 = NB - 0.13 if hn else PAD[0]
        y1 = PT + 0.13 if hp else PAD[1]
        r("poly", g - 0.075, y0, g + 0.075, y1)
    # poly bars: m (gA - gP2b - g1), CLK (g5 - g6)
    r("poly", X["gP2c"] - 0.075, PAD[0], X["g1"] + 0.075, PAD[1])
    r("poly", X["g5"] - 0.075, PAD[0], X["g6"] + 0.075, PAD[1])
    if p.get("out2"):                               # s: g12 - g12b under the Q strip, between the diffusions
        r("poly", X["g12"] - 0.075, PAD[0], X["g12b"] + 0.075, PAD[1])
    # regular gate contacts
    pads = {}
    for g, (net, off, (ly0, ly1)) in PADS.items():
        xp = X[g] + off
        pads[g] = xp
        r("poly", xp - 0.135, PAD[0], xp + 0.135, PAD[1])
        cut(xp, PCY)
        r("li1", xp - H, ly0, xp + H, ly1, net)
    # mb: g10 contact li extended right over c11 (landing there)
    r("li1", pads["g10"] - H, PAD[0], X["c11"] + H, PAD[1], "mb")
    # mb: g4 contact li down to the N2 landing
    r("li1", pads["g4"] - H, 0.755, pads["g4"] + H, PAD[1], "mb")
    # m: the cM n strip rises to 1.60 (M landing); the gI contact has its own M landing
    r("li1", X["cM"] - H, N_LI[0], X["cM"] + H, 1.60, "m")
    # dn band from the c2 strip to the g3 contact
    r("li1", X["c2"] - H, 1.265, pads["g3"] + H, 1.435, "dn")
    r("li1", pads["g3"] - H, PAD[0], pads["g3"] + H, 1.435, "dn")
    # D: low contact right of g2, pin li over two tracks at y 0.765..0.935
    xd = X["c2"] + 0.34
    r("poly", xd - 0.135, 0.765, xd + 0.135, 1.095)
    r("poly", X["g2"] - 0.075, 0.765, xd, 1.095)
    cut(xd, 0.845)
    r("npc", X["g2"] - 0.1, 0.745, xd + 0.185, 1.115)
    r("li1", xd - H, 0.765, xd + H, 1.095, "D")
    r("li1", X["c2"] + 0.255, 0.765, X["c2"] + 0.765, 0.935, "D")
    # CLK: the g5 contact over c6 (a track) and an li1 stub to the left onto the next met1 x track, both at y 1.19
    # (mb's N2 line covers the y 0.85 track points)
    xc = pads["g5"]
    r("li1", xc - 0.34 - H, 1.19 - H, xc - H, 1.19 + H, "CLK")
    # met1
    for net, (lev, pts) in ROUTES.items():
        y = LEV[lev]
        xx = [pads[t[4:]] if t.startswith("pad:") else X[t] for t in pts]
        for x in xx:
            r("mcon", x - H, y - H, x + H, y + H)
            r("met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)
        r("met1", min(xx), y - 0.07, max(xx), y + 0.07)
    # m: M from the gP2b contact, P2 over the D region (away from mb), M from before c3p over c4 and cM to the
    # g7 contact.
    yM, yP2 = LEV["M"], LEV["P2"]

    def land(x, y):
        r("mcon", x - H, y - H, x + H, y + H)
        r("met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)

    def path(pts):
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            r("met1", min(xa, xb) - 0.07, min(ya, yb) - 0.07, max(xa, xb) + 0.07, max(ya, yb) + 0.07)

    for x in (X["c4"], pads["gI"], X["cM"], pads["g7"]):
        land(x, yM)
    # mb: N2 (below m, with G empty between) from cI2 over the g4 contact to before c8, then G to c11
    yN, yG = LEV["N2"], LEV["G"]
    for x in (X["cI2"], pads["g4"]):
        land(x, yN)
    xj = X["g7"] - 0.15
    path([(X["cI2"], yN), (xj, yN), (xj, yG), (X["c11"], yG)])
    k1, k2 = X["g1"], X["c3p"] - 0.42
    path([(pads["gP2b"], yM), (k1, yM), (k1, yP2), (k2, yP2), (k2, yM), (pads["g7"], yM)])
    return out


def build(c, p):
    for layer, rect, net in shapes(p):
        if layer == "li1" and net in PINS:
            c.pin_shape(net, *rect)
        else:
            c.rect(layer, *rect, net=net)
    for n, d in (("D", "input"), ("CLK", "input"), ("Q", "output")):
        c.pin(n, d)
