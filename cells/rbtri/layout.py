"""rbtri_1: readback tri-state driver, Z = A while EN is high, released otherwise. Hand-drawn.

Island 1 (x .43 .. 1.81): EN inverter and the tri-state stack, sharing the rail column at x .89:
    cols   ENB  | EN |  rail | s  |  int | AN |  Z
    n row  ENB -[EN]- VGND -[EN ]- a  -[AN]- Z
    p row  ENB -[EN]- VPWR -[ENB]- b  -[AN]- Z
  The stack gate s is split: its n part joins EN (poly bridge + EN contact at the rail column, low in the
  gap), its p part is contacted high in the gap and joined to the ENB column on li1.
Island 2 (x 2.37 .. 2.83): the A inverter (AN | A | rail); A is contacted at the rail column (cell side).
AN reaches the stack gate by poly running under the Z strip. All routing on li1 and poly (no met1).
psdm starts 0.125 below the p diffusions (not at the template's 1.355): the high ENB contact keeps licon.9.
"""
from flopmux import template as T

NB = 0.235                      # n diffusion bottom
PT = 2.485                      # p diffusion top (p devices hang from the top: room for two gap levels)


def _d(cell, x0, x1, y0, y1):
    cell.rect("diff", x0, y0, x1, y1)


def _gate(cell, x, y0, y1):
    cell.rect("poly", x - 0.075, y0, x + 0.075, y1)


def _cut(cell, x, y):
    cell.rect("licon1", x - 0.085, y, x + 0.085, y + 0.17)


def pcon(cell, x, y, net, pad=None):
    """Poly contact: cut at (x, y..y+.17); poly pad (x-enc .08, y-enc .05 unless pad given)."""
    _cut(cell, x, y)
    px0, py0, px1, py1 = pad or (x - 0.165, y - 0.05, x + 0.165, y + 0.22)
    cell.rect("poly", px0, py0, px1, py1)


def li(cell, net, x0, y0, x1, y1, pins=()):
    if net in pins:
        cell.pin_shape(net, x0, y0, x1, y1)
    else:
        cell.rect("li1", x0, y0, x1, y1, net=net)


def build(cell, p):
    wn, wp, wn2, wp2 = p["wn"], p["wp"], p["wn_in"], p["wp_in"]
    pins = ("A", "EN", "Z")
    nt, pb = NB + wn, PT - wp           # island 1 rows
    nt2, pb2 = NB + wn2, PT - wp2       # island 2 rows
    xs = [0.43 + 0.46 * i for i in range(4)]        # island 1 columns
    xe, xr, xz = xs[0], xs[1], xs[3]
    gEN, gS, gAN = xs[0] + 0.23, xs[1] + 0.23, xs[2] + 0.23
    x2 = [2.37, 2.83]                                # island 2 columns: AN, rail
    gA = 2.60
    W = cell.width
    # ---- diffusion
    _d(cell, xs[0] - 0.145, xz + 0.145, NB, nt)
    _d(cell, xs[0] - 0.145, xz + 0.145, pb, PT)
    _d(cell, x2[0] - 0.145, x2[1] + 0.145, NB, nt2)
    _d(cell, x2[0] - 0.145, x2[1] + 0.145, pb2, PT)
    # ---- gates
    _gate(cell, gEN, NB - 0.13, PT + 0.13)
    _gate(cell, gAN, NB - 0.13, PT + 0.13)
    _gate(cell, gA, NB - 0.13, PT + 0.13)
    # split stack gate: n part up to the EN contact, p part down to the ENB contact
    yen = nt + 0.19                                  # EN poly-contact cut bottom (licon to diff .19)
    yenb = pb - 0.235 - 0.17                         # ENB poly-contact cut bottom (licon.9 + psdm.5a: .235)
    _gate(cell, gS, NB - 0.13, yen + 0.22)
    cell.rect("poly", gEN, yen - 0.05, gS + 0.075, yen + 0.22)     # EN bridge gEN -> s(n)
    pcon(cell, xr, yen, "EN")
    pcon(cell, gS, yenb, "ENB")
    _gate(cell, gS, yenb - 0.05, PT + 0.13)
    # AN: poly from the AN gate under the Z strip to a contact beside the AN column of island 2
    yan = 1.075
    xanc = 2.15
    cell.rect("poly", gAN, yan - 0.005, xanc, yan + 0.175)
    pcon(cell, xanc, yan, "AN", pad=(xanc - 0.135, yan - 0.08, xanc + 0.135, yan + 0.25))
    # A: contact at the island-2 rail column
    ya = 1.075
    pcon(cell, x2[1], ya, "A")
    # ---- diffusion contacts
    ncut = nt - 0.04 - 0.17                          # one n cut per column (top aligned)
    ncut2 = nt2 - 0.04 - 0.17
    pcut = pb + 0.04                                 # lowest p cut

    def pcuts(pb_):
        ys = [pb_ + 0.04]
        while ys[-1] + 0.34 + 0.17 <= PT - 0.04 + 1e-9 and ys[-1] + 0.34 + 0.17 <= 2.465 + 1e-9:
            ys.append(ys[-1] + 0.34)
        return ys
    # ENB column (narrow strips: the rail column beside it is wide)
    _cut(cell, xe, ncut); _cut(cell, xe, pcut)
    li(cell, "ENB", xe - 0.085, ncut - 0.08, xe + 0.085, pcut + 0.25)
    # rail column of island 1 (wide at the cuts, narrow to the rails)
    _cut(cell, xr, ncut)
    li(cell, "VGND", xr - 0.165, ncut, xr + 0.165, ncut + 0.17)
    li(cell, "VGND", xr - 0.085, 0, xr + 0.085, ncut + 0.17)
    ys = pcuts(pb)
    for y in ys:
        _cut(cell, xr, y)
    li(cell, "VPWR", xr - 0.165, ys[0], xr + 0.165, ys[-1] + 0.17)
    li(cell, "VPWR", xr - 0.085, ys[0], xr + 0.085, T.ROW_H)
    # Z column: wide strips reaching the met1 tracks at y .51 and 2.21, narrow across the gap
    _cut(cell, xz, ncut)
    for y in ys:
        _cut(cell, xz, y)
    li(cell, "Z", xz - 0.165, 0.425, xz + 0.165, ncut + 0.17, pins)
    li(cell, "Z", xz - 0.165, ys[0], xz + 0.165, ys[-1] + 0.17, pins)
    li(cell, "Z", xz - 0.085, ncut, xz + 0.085, ys[0] + 0.17, pins)
    # island 2: AN column (wide at cuts), rail column (narrow)
    xa = x2[0]
    ys2 = pcuts(pb2)
    _cut(cell, xa, ncut2)
    for y in ys2:
        _cut(cell, xa, y)
    li(cell, "AN", xa - 0.165, ncut2, xa + 0.165, ncut2 + 0.17)
    li(cell, "AN", xa - 0.165, ys2[0], xa + 0.165, ys2[-1] + 0.17)
    li(cell, "AN", xa - 0.085, ncut2, xa + 0.085, ys2[0] + 0.17)
    xq = x2[1]
    _cut(cell, xq, ncut2)
    li(cell, "VGND", xq - 0.085, 0, xq + 0.085, ncut2 + 0.25)
    for y in ys2:
        _cut(cell, xq, y)
    li(cell, "VPWR", xq - 0.085, ys2[0] - 0.08, xq + 0.085, T.ROW_H)
    # ---- gap li: EN pin (contact at the rail column), ENB band, AN link, A pin
    li(cell, "EN", xr - 0.165, ncut + 0.17 + 0.17, 1.275, 1.275, pins)
    li(cell, "ENB", xe - 0.085, yenb, gS + 0.165, yenb + 0.17)
    li(cell, "AN", xanc - 0.085, yan - 0.08, xa + 0.085, yan + 0.25)
    li(cell, "A", xq - 0.085, ncut2 + 0.25 + 0.17, W - 0.085, ys2[0] - 0.08 - 0.17, pins)
    # npc over every poly contact, one shape across the gap (clear of the diffusion contacts)
    cell.rect("npc", 0, yen - 0.1, W, yenb + 0.27)
    # psdm 0.125 below each island's p diffusion (psdm.5a) instead of the template band, which would cover
    # the high ENB contact (licon.9: 0.11); island 2's wider p device takes a 0.02 step down from x 2.10
    cell.set_psdm((0, pb - 0.125, W, T.PSDM_Y[1]), (x2[0] - 0.27, pb2 - 0.125, W, T.PSDM_Y[1]))
    for n, d in (("A", "input"), ("EN", "input"), ("Z", "output")):
        cell.pin(n, d)
