"""inv_<drive>: F fingers, source columns on the rails, drains joined in the gap band."""

def build(cell, p):
    f = p["fingers"]
    cols, gates = [], []
    for i in range(f + 1):
        cols.append(("VGND", "VPWR") if i % 2 == 0 else ("Y", "Y"))
    gates = ["A"] * f
    if f % 2:       # odd finger count ends on a drain column
        pass
    cell.island(0.43, cols, gates, p["wn"], p["wp"])
    cell.pad(0.43, "A")
    cell.pin("A", "input")
    cell.pin("Y", "output")
