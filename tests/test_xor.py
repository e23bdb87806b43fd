"""No library cell is a copy of a kit cell (KLayout XOR on diff, poly, li1, met1 against every kit cell)."""
import pytest
from flopmux.checks import xor
from flopmux.tools import KIT_GDS


def test_kit_loaded():
    k = xor.kit_cells()
    names = [n for v in k.values() for n, _ in v]
    assert len(names) > 400 and "sky130_fd_sc_hd__inv_1" in names


def test_no_cell_equals_a_kit_cell(artifacts):
    found = {a.spec.name: xor.kit_equal(a.gds, a.spec.name) for a in artifacts.values()}
    assert all(v == [] for v in found.values()), found


def test_same_size_kit_cells_were_compared(artifacts):
    """The size filter leaves candidates for our cells (the XOR is exercised, not skipped)."""
    k = xor.kit_cells()
    import klayout.db as db
    compared = 0
    for a in artifacts.values():
        ly = db.Layout()
        ly.read(str(a.gds))
        size, _ = xor._cell_regions(ly, ly.cell(a.spec.name))
        compared += len(k.get(size, []))
    assert compared > 0


def _copy_kit_cell(kit_name, new_name, out, dx=0, dy=0, drop=None):
    """A fake library cell: every shape of a kit cell (flattened) under another name, optionally moved
    by (dx, dy) dbu, optionally with one shape of layer `drop` removed."""
    import klayout.db as db
    src = db.Layout()
    src.read(str(KIT_GDS))
    c = src.cell(kit_name)
    ly = db.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(new_name)
    for li in src.layer_indexes():
        info = src.get_info(li)
        reg = db.Region(c.begin_shapes_rec(li))
        if reg.is_empty():
            continue
        polys = list(reg.each())
        if drop == (info.layer, info.datatype):
            polys = polys[1:]
        dst = ly.layer(info.layer, info.datatype)
        for p in polys:
            top.shapes(dst).insert(p.moved(dx, dy))
    ly.write(str(out))
    return out


def test_copied_kit_cell_is_caught(tmp_path):
    g = _copy_kit_cell("sky130_fd_sc_hd__inv_1", "flopmux__fake_1", tmp_path / "fake.gds")
    assert "sky130_fd_sc_hd__inv_1" in xor.kit_equal(g, "flopmux__fake_1")


def test_moved_kit_copy_is_caught(tmp_path):
    g = _copy_kit_cell("sky130_fd_sc_hd__nand2_1", "flopmux__fake_2", tmp_path / "fake2.gds", dx=460, dy=2720)
    assert "sky130_fd_sc_hd__nand2_1" in xor.kit_equal(g, "flopmux__fake_2")


def test_altered_kit_copy_is_not_equal(tmp_path):
    """One li1 shape removed: the XOR sees it and no kit cell is reported equal."""
    g = _copy_kit_cell("sky130_fd_sc_hd__inv_1", "flopmux__fake_3", tmp_path / "fake3.gds", drop=(67, 20))
    assert "sky130_fd_sc_hd__inv_1" not in xor.kit_equal(g, "flopmux__fake_3")
