"""Release 1 report helpers (flopmux.release1): the clock-connected transistor counter on the tgff_1 schematic
netlist (the papers' 12), on a hand-written case and on damaged netlists; the energy bench's data pattern; the
PNG writer."""
import re
import struct
import zlib
from pathlib import Path
import pytest
from flopmux import cells, clocknets, pngplot, xschem
from flopmux.release1 import activity_toggles, ENERGY_CYCLES
from flopmux.tools import KIT_SPICE, ToolError

CASES = Path(__file__).parent / "cases" / "clocknets"


@pytest.fixture(scope="module")
def tgff_netlist(tmp_path_factory):
    s = cells.get("tgff_1")
    return xschem.netlist(s.sch, tmp_path_factory.mktemp("tgff"), s.short)


def test_tgff_schematic_has_twelve_clock_transistors(tgff_netlist):
    r = clocknets.count(tgff_netlist, "flopmux__tgff_1")
    assert (r["clocked"], r["total"]) == (12, 24)
    assert r["clock_nets"] == ["clk", "clkn", "clkp"]


def test_kit_dfxtp_counted_from_the_kit_netlist():
    r = clocknets.count(KIT_SPICE, "sky130_fd_sc_hd__dfxtp_1")
    assert r["total"] == 24 and r["clocked"] == 12 and len(r["clock_nets"]) == 3


def test_hand_written_case():
    r = clocknets.count(CASES / "clock_tree.spice", "clock_tree")
    # n8, the stack node inside the NAND of ckb and ck, is one too; g, x and the port Q2 are not
    assert r["clock_nets"] == ["ck", "ckb", "clk", "h", "hb", "n8"]
    assert (r["clocked"], r["total"]) == (17, 23)
    assert sorted(r["devices"]) == sorted(["XN1", "XP1", "XN2", "XP2", "XN3", "XP3", "XN6", "XP6", "XN8", "XN9",
                                           "XP8", "XP9", "XN10", "XP10", "XN11", "XN12", "XP12"])


def _drop(text, insts):
    return "\n".join(l for l in text.splitlines() if l.split()[:1] not in ([i] for i in insts)) + "\n"


def test_removed_clock_inverter_changes_the_count(tgff_netlist):
    text = Path(tgff_netlist).read_text()
    # without the CLK inverter clkn is undriven, so clkn and its inverter's output clkp are no clock nets
    r = clocknets.count(_drop(text, ["XMN0", "XMP0"]), "flopmux__tgff_1")
    assert r["clock_nets"] == ["clk"] and r["clocked"] == 0 and r["total"] == 22
    # without the second inverter only clkp goes: CLK's inverter (2) and the clkn gates (4) stay
    r = clocknets.count(_drop(text, ["XMN1", "XMP1"]), "flopmux__tgff_1")
    assert r["clock_nets"] == ["clk", "clkn"] and r["clocked"] == 2 + 4
    # the clock inverter's input moved from CLK to D: clkn, clkp now follow D
    r = clocknets.count(re.sub(r"^(XM[NP]0 \S+) CLK ", r"\1 D ", text, flags=re.M), "flopmux__tgff_1")
    assert r["clocked"] == 0


def test_not_flat_or_unknown_clock_is_an_error():
    text = (CASES / "clock_tree.spice").read_text()
    with pytest.raises(ToolError, match="clock-count"):
        clocknets.count(text, "clock_tree", clock="CK")
    with pytest.raises(ToolError, match="not a flat netlist"):
        clocknets.count(text.replace("XN1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42",
                                     "XN1 ckb CLK VGND VNB some_inverter"), "clock_tree")


def test_activity_pattern():
    assert activity_toggles(0.0) == []
    t = activity_toggles(0.1)
    assert len(t) == round(0.1 * ENERGY_CYCLES) and len(set(t)) == len(t)
    assert all(0 <= c < ENERGY_CYCLES for c in t)


def test_png_writer(tmp_path):
    p = tmp_path / "p.png"
    leg = pngplot.line_plot({"a": [(0.01, 0.2), (0.1, 0.3), (1.0, 0.5)], "b": [(0.01, 0.1), (1.0, 0.4)]}, p,
                            xlog=True, width=200, height=120)
    b = p.read_bytes()
    assert b[:8] == b"\x89PNG\r\n\x1a\n" and list(leg) == ["a", "b"]
    w, h = struct.unpack(">II", b[16:24])
    i = b.index(b"IDAT")
    n = struct.unpack(">I", b[i - 4:i])[0]
    raw = zlib.decompress(b[i + 4:i + 4 + n])
    assert (w, h) == (200, 120) and len(raw) == h * (1 + 3 * w)
    assert len(set(raw)) > 3                                   # something besides white was drawn
