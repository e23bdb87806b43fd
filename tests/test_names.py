import pytest
from flopmux.names import parse_cell, parse_corner, NameError_, CORNERS


def test_cell_names_roundtrip():
    c = parse_cell("flopmux__tcff_2")
    assert (c.family, c.drive, c.full, c.short) == ("tcff", 2, "flopmux__tcff_2", "tcff_2")
    assert parse_cell("inv_1").full == "flopmux__inv_1"


@pytest.mark.parametrize("bad", ["flopmux__inv", "sky130_fd_sc_hd__inv_1", "Inv_1", "flopmux__inv_x", ""])
def test_bad_cell_names(bad):
    with pytest.raises(NameError_):
        parse_cell(bad)


def test_corners():
    assert parse_corner("ss_100C_1v60").vdd == 1.60
    assert parse_corner("ss_100C_1v60").temp == 100
    assert parse_corner("flopmux__ff_n40C_1v95.lib").temp == -40
    for name, c in CORNERS.items():
        assert c.name == name
    with pytest.raises(NameError_):
        parse_corner("typ_25C_1v8")


def test_every_cell_name_parses(specs):
    for s in specs:
        assert parse_cell(s.name).short == s.short
