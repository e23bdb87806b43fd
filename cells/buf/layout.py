"""buf_<drive>: an input inverter (fingers1) driving an output inverter (fingers2), separate islands."""
from flopmux import template as T


def _stage(n, out):
    return [("VGND", "VPWR") if i % 2 == 0 else (out, out) for i in range(n + 1)]


def build(cell, p):
    f1, f2 = p["fingers1"], p["fingers2"]
    x0 = 0.43
    cell.island(x0, _stage(f1, "n1"), ["A"] * f1, p["wn1"], p["wp1"])
    # stage 1 ends on a drain column when f1 is odd, on a rail column when even
    x1 = x0 + f1 * T.COL_PITCH + T.BREAK_PITCH
    cell.island(x1, _stage(f2, "X"), ["n1"] * f2, p["wn"], p["wp"])
    cell.pad(x0, "A")
    cell.pad(x1, "n1")
    cell.pin("A", "input")
    cell.pin("X", "output")
