"""The characterisation cache key changes with everything a result depends on (netlist bytes, spec, corner),
so a changed layout or spec can never be served a stale result."""
import copy
from flopmux import cells
from flopmux.characterize import _key


def test_key_follows_netlist_spec_and_corner(tmp_path):
    s = cells.get("inv_1")
    a = tmp_path / "a.spice"
    a.write_text(".subckt x A Y\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n")
    k = _key(s, a, "tt_025C_1v80")
    assert k == _key(s, a, "tt_025C_1v80")
    assert k != _key(s, a, "ss_100C_1v60")
    b = tmp_path / "b.spice"
    b.write_text(a.read_text().replace("w=0.65", "w=0.64"))
    assert k != _key(s, b, "tt_025C_1v80")
    s2 = copy.deepcopy(s)
    s2.params["sites"] = int(s2.params["sites"]) + 1
    assert k != _key(s2, a, "tt_025C_1v80")
