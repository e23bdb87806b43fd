"""An inverter whose gate contact sits on the drain band: the li1 band segments collide."""
def build(cell, p):
    cell.island(0.43, [("VGND", "VPWR"), ("Y", "Y")], ["A"], p["wn"], p["wp"])
    cell.pad(0.43, "A")
    cell.li("A", 0.43, 1.065, 0.95, 1.275)
    cell.pin("A", "input")
    cell.pin("Y", "output")
