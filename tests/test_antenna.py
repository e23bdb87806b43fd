"""LEF antenna figures of every pin against Magic's extraction of the GDS; damaged copies must be caught."""
import re
import pytest
from flopmux import build, cells, template as T
from flopmux.checks import antenna, lefcheck

LIB_LEF = cells.ROOT / "lib" / "flopmux.lef"
GATE, DIFF = antenna.FIGURES


@pytest.fixture(scope="session")
def lef_text():
    assert LIB_LEF.is_file(), f"{LIB_LEF} missing: run `make lib`"
    return LIB_LEF.read_text()


@pytest.fixture(scope="session")
def lef_macros(lef_text):
    return lefcheck.parse(lef_text)["macros"]


def test_lef_antenna_matches_magic(cell, artifacts, lef_macros):
    a = artifacts[cell]
    exp = antenna.expected(a)
    assert set(exp) == set(a.spec.pins)
    assert antenna.problems(lef_macros[a.spec.name], exp) == []
    # something real is compared: gate area where the cell has inputs, diffusion on every output
    if any(d == "input" for d in a.spec.pins.values()):
        assert any(g > 0 for g, _ in exp.values()), exp
    assert all(exp[p][1] > 0 for p, d in a.spec.pins.items() if d == "output"), exp


def test_expected_inv_1_by_hand(artifacts):
    """inv_1 from the drawn shapes: A drives one n (wn) and one p (wp) gate of L 0.15 (0.2475 um2); Y's diffusion
    is the part of each device's diff right of the gate stripe; no diffusion on A, no gate on Y."""
    a = artifacts["inv_1"]
    p = a.spec.params
    poly_x1 = max(r[2] for r in a.layout.shapes["poly"] if r[3] - r[1] > 1.0)
    drain = sum((d[2] - poly_x1) * (d[3] - d[1]) for d in a.layout.shapes["diff"])
    exp = antenna.expected(a)
    assert exp["A"] == pytest.approx(((p["wn"] + p["wp"]) * T.GATE_L, 0.0), abs=1e-9)
    assert exp["A"][0] == pytest.approx(0.2475, abs=1e-9)
    assert exp["Y"] == pytest.approx((0.0, drain), abs=1e-9)


def test_shared_diffusion_counted_once(artifacts):
    """inv_4: four fingers share two Y drains per device type; the node area equals the drawn drain columns,
    and the devices' own terminal areas (split between the fingers) add up to the same figure."""
    a = artifacts["inv_4"]
    ext = antenna.read_ext(antenna.ext_path(a))
    text = antenna.ext_path(a).read_text()
    terms = [float(v) for v in re.findall(r'"Y" \d+ (\d+),\d+', text)]
    assert sum(terms) * ext["unit"] ** 2 == pytest.approx(antenna.expected(a)["Y"][1], abs=1e-9)
    assert antenna.expected(a)["Y"][1] == pytest.approx(1.023, abs=1e-9)


def test_wrong_ext_unit_caught(artifacts, tmp_path):
    """A .ext whose scale line is off (or an extraction not matching its netlist) is refused, not compared."""
    a = artifacts["inv_1"]
    ext = antenna.ext_path(a).read_text()
    lvs = tmp_path / a.lvs_spice.name
    lvs.write_text(a.lvs_spice.read_text())
    (tmp_path / antenna.ext_path(a).name).write_text(ext.replace("scale 1000 1 500000", "scale 1000 1 1000000"))
    bad = build.Artifacts(a.spec, a.gds, a.sch_spice, lvs, a.pex_spice)
    with pytest.raises(ValueError, match="differ from ext2spice"):
        antenna.expected(bad)


# ------------------------------------------------------------------------------------- damage
def _set_prop(text, cell, pin, fig, value):
    """Damaged LEF text: `fig` of PIN `pin` of `cell` set to `value` (a float), or removed (None)."""
    i = text.index(f"MACRO {cell}\n")
    a = text.index(f"  PIN {pin}\n", i)
    b = text.index(f"  END {pin}\n", a)
    body = text[a:b]
    line = f"    {fig} {value:.6f} ;\n" if value is not None else ""
    if f"    {fig} " in body:
        new = re.sub(rf"    {fig} \S+ ;\n", line, body, count=1)
    else:
        assert value is not None
        k = body.index("    USE SIGNAL ;\n") + len("    USE SIGNAL ;\n")
        new = body[:k] + line + body[k:]
    assert new != body
    return text[:a] + new + text[b:]


def _step(v, k):
    """v moved by k units of the LEF's last decimal."""
    return (round(v / 1e-6) + k) / 1e6


DAMAGED = ["inv_1", "tcff_1", "mux4_1"]


def _cases(exp, spec):
    """(label, pin, figure, new value or None, must fail) on the first input with gate area and the first output."""
    pi = next(p for p, d in spec.pins.items() if d == "input" and exp[p][0] > 0)
    po = next(p for p, d in spec.pins.items() if d == "output")
    g, d = exp[pi][0], exp[po][1]
    assert exp[po][0] == 0, "the output must have no gate for the 'added' case"
    out = [("gate x2", pi, GATE, 2 * g, True), ("gate x0.5", pi, GATE, 0.5 * g, True),
           ("diff x2", po, DIFF, 2 * d, True), ("diff x0.5", po, DIFF, 0.5 * d, True),
           ("diff missing", po, DIFF, None, True), ("gate missing", pi, GATE, None, True),
           ("gate added to output", po, GATE, g, True), ("diff added to input", pi, DIFF, d, True)]
    for k, fails in ((2, True), (1, False)):
        for sign in (1, -1):
            out += [(f"gate {sign * k:+d}e-6", pi, GATE, _step(g, sign * k), fails),
                    (f"diff {sign * k:+d}e-6", po, DIFF, _step(d, sign * k), fails)]
    return out


@pytest.mark.parametrize("short", DAMAGED)
def test_damaged_antenna_caught(short, artifacts, lef_text):
    a = artifacts[short]
    exp = antenna.expected(a)
    missed = []
    cases = _cases(exp, a.spec)
    assert len(cases) == 16
    for label, pin, fig, value, fails in cases:
        m = lefcheck.parse(_set_prop(lef_text, a.spec.name, pin, fig, value))["macros"][a.spec.name]
        got = antenna.problems(m, exp)
        want = 1 if fails else 0
        if len(got) != want or (fails and not got[0].startswith(f"{a.spec.name} {pin} {fig}: LEF ")):
            missed.append((label, got))
    assert not missed
