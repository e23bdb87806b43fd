"""Liberty table points re-simulated one at a time (the worst over every side state of the arc, in a deck of its
own): within 10 % of the written Liberty, and a Liberty value halved is caught."""
import pytest
from liberty.parser import parse_liberty
from flopmux import cells
from flopmux.characterize import logic, resim
from flopmux.views import liberty
from char_support import netlists, char_data, TMP  # noqa: F401 (fixtures)

ARC_CELLS = [s.short for s in cells.all_specs() if logic.combinational_arcs(s)]
POINTS = {"tt_025C_1v80": ("cell_rise", 3, 4), "ss_100C_1v60": ("cell_fall", 5, 2), "ff_n40C_1v95": ("cell_rise", 1, 5)}


def _s(x):
    return str(x).strip('"')


def _lib_value(path, cell, pin, related, table, i, j, sense):
    lib = parse_liberty(path.read_text())
    c = next(g for g in lib.get_groups("cell") if _s(g.args[0]) == cell)
    p = next(g for g in c.get_groups("pin") if _s(g.args[0]) == pin)
    t = next(g for g in p.get_groups("timing") if _s(g["related_pin"]) == related and _s(g["timing_sense"]) == sense)
    return float(t.get_groups(table)[0].get_array("values")[i][j])


@pytest.mark.parametrize("corner", sorted(POINTS))
@pytest.mark.parametrize("arc_cell", ARC_CELLS)
def test_resim_agrees_and_halved_is_caught(char_data, netlists, arc_cell, corner, tmp_path):
    cell = arc_cell
    s = cells.get(cell)
    out, inp, sense, _ = logic.arc_cases(s)[0]
    table, i, j = POINTS[corner]
    path = liberty.write(char_data[corner], corner, tmp_path / f"flopmux__{corner}.lib")
    lib = _lib_value(path, s.name, out, inp, table, i, j, sense)
    sim = resim.arc_value(s, netlists[cell], corner, tmp_path / "resim", out, inp, table, i, j, sense)
    assert sim > 0
    assert resim.agrees(lib, sim), (lib, sim)
    assert not resim.agrees(lib / 2, sim)
