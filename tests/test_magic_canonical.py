"""magic.canonical: devices and capacitors sorted, wrapped (continued) lines kept with their instance."""
from pathlib import Path
from flopmux import magic

CASE = Path(__file__).parent / "cases" / "magic" / "wrapped.spice"


def test_wrapped_instance_kept_whole():
    out = magic.canonical(CASE.read_text())
    lines = out.splitlines()
    assert not any(l.startswith("+") for l in lines)
    sub = [l for l in lines if l.startswith(".subckt")]
    assert sub == [".subckt top VDD VSS a b"]
    inst = [l for l in lines if l.startswith("X")]
    assert inst == ["X0 VSS VDD VSS VDD a b flopmux__inv_1",
                    "X1 VSS VDD VSS VDD net_with_a_long_name/X net_with_another_long_name/Y net_three/Q flopmux__cfglat_1"]
    assert "C0 a b 0.1f" in lines
    assert magic.canonical(out) == out
