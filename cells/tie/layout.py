"""tie_1: HI from a PMOS whose gate is held by a diode-connected NMOS (n1), LO from an NMOS whose gate
is held by a diode-connected PMOS (p1). No input, no gate on a signal pin."""
from flopmux import template as T


def build(cell, p):
    x0 = 0.43
    cell.island(x0, [("VGND", "VPWR"), ("n1", "HI")], ["n1"], p["wn"], p["wp"])
    x1 = x0 + T.COL_PITCH + T.BREAK_PITCH
    cell.island(x1, [("VGND", "VPWR"), ("LO", "p1")], ["p1"], p["wn"], p["wp"])
    cell.pad(x0, "n1")
    cell.pad(x1, "p1")
    xl = x1 + T.COL_PITCH
    # LO's drain strip holds one met1 track; widen it over the next track to the right
    cell.li("LO", xl - 0.165, 0.275, xl + 0.385, 0.815)
    cell.pin("HI", "output")
    cell.pin("LO", "output")
