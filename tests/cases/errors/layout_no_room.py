"""inv_1 with internal met1 above and below its gap band, GAP from the flat via pads (0.23 tall) on the band's
track row y 1.19: with GAP 0.135 (m1.2 is 0.14) no via pad fits anywhere, so no pin can get room and the generator
must refuse the cell; with 0.14 the pads on that row fit."""
GAP = 0.135


def build(cell, p):
    cell.island(0.43, [("VGND", "VPWR"), ("Y", "Y")], ["A"], p["wn"], p["wp"])
    cell.pad(0.43, "A")
    cell.rect("met1", 0.07, 0.38, cell.width - 0.07, round(1.19 - 0.115 - GAP, 3))
    cell.rect("met1", 0.07, round(1.19 + 0.115 + GAP, 3), cell.width - 0.07, 2.34)
    cell.pin("A", "input")
    cell.pin("Y", "output")
