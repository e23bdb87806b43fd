"""Is a library cell a copy of a kit cell? KLayout XOR against every sky130_fd_sc_hd cell.

kit_equal(gds_path, cell) -> [kit cell names equal to it]
Two cells are equal when the XOR of their merged (flattened) regions is empty on each of
diff 65/20, poly 66/20, li1 67/20 and met1 68/20. Only kit cells whose bounding box of those four
layers has the same size are compared (others cannot be equal); both cells are moved so that that
bounding box starts at the origin before the XOR, so a copy shifted in its own frame is still found.
"""
from __future__ import annotations
from functools import lru_cache
from pathlib import Path
from ..tools import KIT_GDS

LAYERS = ((65, 20), (66, 20), (67, 20), (68, 20))


def _cell_regions(ly, cell):
    import klayout.db as db
    regs = []
    for ln, dt in LAYERS:
        li = ly.find_layer(ln, dt)
        regs.append(db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region())
    bbox = db.Box()
    for r in regs:
        bbox += r.bbox()
    if bbox.empty():
        return None
    t = db.Trans(-bbox.left, -bbox.bottom)
    regs = [r.transformed(t) for r in regs]
    return (bbox.width(), bbox.height()), regs


@lru_cache(maxsize=4)
def _kit(path: str, mtime: float):
    import klayout.db as db
    ly = db.Layout()
    ly.read(path)
    if abs(ly.dbu - 0.001) > 1e-12:
        raise ValueError(f"{path}: dbu {ly.dbu}")
    by_size = {}
    for c in ly.each_cell():
        if not c.name.startswith("sky130_fd_sc_hd__"):
            continue
        r = _cell_regions(ly, c)
        if r is None:
            continue
        by_size.setdefault(r[0], []).append((c.name, r[1]))
    return by_size


def kit_cells(kit_gds=KIT_GDS):
    p = Path(kit_gds)
    return _kit(str(p), p.stat().st_mtime)


def kit_equal(gds_path, cell, kit_gds=KIT_GDS) -> list[str]:
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds_path))
    if abs(ly.dbu - 0.001) > 1e-12:
        raise ValueError(f"{gds_path}: dbu {ly.dbu}")
    c = ly.cell(cell)
    if c is None:
        raise ValueError(f"{gds_path}: no cell {cell}")
    mine = _cell_regions(ly, c)
    if mine is None:
        raise ValueError(f"{gds_path}: cell {cell} has no shapes on {LAYERS}")
    size, regs = mine
    out = []
    for name, kregs in kit_cells(kit_gds).get(size, []):
        if all((a ^ b).is_empty() for a, b in zip(regs, kregs)):
            out.append(name)
    return sorted(out)
