"""Exact device sizes in LVS (flopmux/devsizes.py): netgen's kit setup allows 1 % on W, so a finger one 5 nm
grid step off passes netgen; netgen.lvs's `match` must still fail it, on either side. Every cell's exact match
is tests/test_physical.py::test_lvs."""
import re
import pytest
from flopmux import devsizes, magic, netgen
from flopmux.checks import damage
from flopmux.tools import ToolError

FET = "sky130_fd_pr__pfet_01v8_hvt"


def _net(tmp_path, name, body, ports="A Y VPWR VPB"):
    p = tmp_path / f"{name}.spice"
    p.write_text(f"* test\n.subckt c {ports}\n{body}\n.ends\n")
    return p


def _cmp(tmp_path, lay, sch):
    return devsizes.compare(_net(tmp_path, "lay", lay), "c", _net(tmp_path, "sch", sch), "c", "t")


def test_parallel_fingers_merge_and_series_do_not(tmp_path):
    one = f"XP1 VPWR A Y VPB {FET} L=0.15 W=1.0 nf=1 m=1"
    # two fingers of 0.5 (drain and source exchanged in one) are one device of 1.0
    two = f"X0 VPWR A Y VPB {FET} w=0.5 l=0.15\nX1 Y A VPWR VPB {FET} w=0.5 l=0.15"
    assert _cmp(tmp_path, two, one)["sizes_match"]
    # W is the total over nf fingers; m multiplies; kit-style units, upper-case parameters, continuation lines
    for same in (f"XP1 VPWR A Y VPB {FET} L=0.15 W=1.0 nf=2 m=1", f"XP1 VPWR A Y VPB {FET} L=0.15 W=0.5 m=2",
                 f"XP1 VPWR A Y VPB {FET}\n+ W=1e+06u L=150000u"):
        assert _cmp(tmp_path, two, same)["sizes_match"], same
    # a series pair (VPWR - n1 - Y) stays two devices of 1.0, neither one of 2.0 nor the parallel one of 1.0
    series = f"X0 VPWR A n1 VPB {FET} w=1 l=0.15\nX1 n1 A Y VPB {FET} w=1 l=0.15"
    ports, devs = devsizes.subckt(_net(tmp_path, "s", series), "c", "t")
    assert devsizes.merged(ports, devs) == {(FET, 150, 1000, "A", "VPB", ("*", "VPWR")): 1,
                                            (FET, 150, 1000, "A", "VPB", ("*", "Y")): 1}
    for other in (one, f"XP1 VPWR A Y VPB {FET} L=0.15 W=2.0"):
        assert not _cmp(tmp_path, series, other)["sizes_match"], other
    # one finger 5 nm wider, or 5 nm longer, is a mismatch
    r = _cmp(tmp_path, two.replace("w=0.5", "w=0.505", 1), one)
    assert [(e["W"], e["L"]) for e in r["layout_only"]] == [(1.005, 0.15)]
    assert [(e["W"], e["L"]) for e in r["schematic_only"]] == [(1.0, 0.15)]
    r = _cmp(tmp_path, one, one.replace("L=0.15", "L=0.155"))
    assert [(e["W"], e["L"]) for e in r["schematic_only"]] == [(1.0, 0.155)]


def test_unreadable_netlist_is_a_tool_error(tmp_path):
    good = _net(tmp_path, "good", f"XP1 VPWR A Y VPB {FET} L=0.15 W=1.0")
    with pytest.raises(ToolError, match=r"\[t\] lvs-sizes: .*no complete .subckt other"):
        devsizes.compare(good, "other", good, "c", "t")
    bad = _net(tmp_path, "bad", f"XP1 VPWR A Y VPB {FET} L=0.15 nf=1")
    with pytest.raises(ToolError, match=r"\[t\] lvs-sizes: bad.spice: XP1 .*no w= or l="):
        devsizes.compare(bad, "c", good, "c", "t")


def _one_step_off(r, lay_nm, sch_nm):
    """netgen alone matches; the size check finds exactly one merged device, lay_nm against sch_nm wide."""
    assert r["netgen_match"], r
    assert not r["match"]
    lo, so = r["sizes"]["layout_only"], r["sizes"]["schematic_only"]
    assert [round(e["W"] * 1000) for e in lo] == [lay_nm] and [round(e["W"] * 1000) for e in so] == [sch_nm], r["sizes"]
    assert [dict(e, W=0) for e in lo] == [dict(e, W=0) for e in so]


@pytest.mark.parametrize("delta", [0.005, -0.005])
def test_schematic_finger_one_step_off(artifacts, delta, tmp_path):
    """tcff_1's XP2a/b/c: three parallel W=1.0 pfets (3.0 um); XP2b at 1.0 +- 0.005 (0.17 % of the total)."""
    a = artifacts["tcff_1"]
    text, n = re.subn(r"^(XP2b .* W=)1\.0 ", rf"\g<1>{1.0 + delta:.3f} ", a.sch_spice.read_text(), flags=re.M)
    assert n == 1
    bad = tmp_path / "bad.spice"
    bad.write_text(text)
    r = netgen.lvs(a.lvs_spice, a.spec.name, bad, a.spec.name, tmp_path / "lvs", "tcff_1")
    _one_step_off(r, 3000, round(3000 + delta * 1000))


@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("delta", [0.005, -0.005])
def test_layout_finger_one_step_off(artifacts, delta, which, tmp_path):
    """inv_4's leftmost channels, a finger of the 2.6 um nfet (which=0) and of the 4.0 um pfet (which=1):
    diffusion moved 0.005 along the width, re-extracted by Magic."""
    a = artifacts["inv_4"]
    bad, ch = damage.resize_channel(a.gds, tmp_path / "bad.gds", delta, which)
    finger, total = {0: (650, 2600), 1: (1000, 4000)}[which]
    assert round(ch.height() * 1000) == finger
    ex = magic.extract(bad, a.spec.name, tmp_path / "ext", "inv_4")
    r = netgen.lvs(ex, a.spec.name, a.sch_spice, a.spec.name, tmp_path / "lvs", "inv_4")
    _one_step_off(r, round(total + delta * 1000), total)
