"""Functional check of every extracted netlist against its Verilog model (Icarus) at the Liberty corners, with
the static supply current of every held state against the Liberty leakage, and damaged netlists (made here by
editing the extracted text) that must fail it: logic levels (DAMAGE), a transistor stuck on that leaves every
level right (STUCK_ON), and a resistor between the rails just above / just below the supply limit."""
import re
import pytest
from flopmux import cells
from flopmux.characterize import functional, logic
from flopmux.names import CORNERS, LIB_CORNERS
from char_support import netlists, char_data, TMP  # noqa: F401 (fixtures)


def _check(spec, netlist, corner, char_data, workdir):
    """functional.check with the cell's Liberty leakage at `corner` (from the characterisation data)."""
    return functional.check(spec, netlist, corner, workdir, functional.liberty_leakage(char_data[corner][spec.name]))


def _kinds(r, kind):
    return [m for m in r["mismatches"] if m["kind"] == kind]


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_extracted_netlist_matches_verilog(netlists, char_data, cell, corner):
    s = cells.get(cell)
    r = _check(s, netlists[cell], corner, char_data, TMP / "func" / corner / cell)
    assert r["passed"], r["mismatches"]
    n_in = sum(d == "input" for d in s.pins.values())
    seq = logic.describe(s)
    if seq:                                        # stored cells: the walk of functional.vectors + retention
        assert r["vectors"] == len(functional.vectors(s)) and r["unchecked"] <= 2
        assert r["retention"] == len(functional.retention_cases(s)) >= 2
    elif logic.inouts(s):                          # bidirectional: legal states x testbench drives, up and down
        assert r["vectors"] == 2 * len(functional.inout_vectors(s)) - 1 and r["unchecked"] == 0
    elif logic.onehot(s) or logic.binsel(s):        # one-hot / binary-select cells: structured states
        assert r["vectors"] == len(logic.check_states(s)) and r["unchecked"] == 0
    else:
        assert r["vectors"] == (2 ** (n_in + 1) - 1 if n_in else 1) and r["unchecked"] == 0
    # supply: every Liberty leakage state is compared in some held vector; a stored cell's walk asserts its clear /
    # preset with one data value only, so there: every state with them released and some with them asserted
    leak = {frozenset(logic.parse_when(k).items()) for k in functional.liberty_leakage(char_data[corner][s.name])}
    got = {frozenset(logic.parse_when(e["state"]).items()) for e in r["supply"]["entries"]}
    assert got <= leak and r["supply"]["compared"] >= len(got) == r["supply"]["states"]
    forced = [pl for pl in ((seq.clear, seq.preset) if seq else ()) if pl]
    asserted = lambda st: any(dict(st).get(pin) == lvl for pin, lvl in forced)
    assert {st for st in leak if not asserted(st)} <= got, sorted(map(sorted, leak - got))
    assert not forced or any(asserted(st) for st in got)
    if seq:                                        # and every retention hold
        assert sum(str(e["vector"]).startswith("retention") for e in r["supply"]["entries"]) == r["retention"]
    assert all(e["measured"] <= e["limit"] == functional.leak_limit(e["liberty"]) for e in r["supply"]["entries"])


def _swap(text, a, b):
    """Swap nets a and b on device lines only (the .subckt port list is kept)."""
    swap = {a: b, b: a}
    return "\n".join(l if l.lower().startswith((".subckt", "*")) else " ".join(swap.get(w, w) for w in l.split(" "))
                     for l in text.splitlines()) + "\n"


def _drop_first(text, model):
    lines = text.splitlines()
    i = next(k for k, l in enumerate(lines) if l.startswith("X") and model in l)
    return "\n".join(lines[:i] + lines[i + 1:]) + "\n"


def _gate_on_rail(text, pick):
    """The first device line (X<n> drain gate source bulk model ...) that pick(words) selects gets its gate on the
    rail that turns it on: a pfet's on VGND, an nfet's on VPWR."""
    lines = text.splitlines()
    for k, l in enumerate(lines):
        w = l.split()
        if l.startswith("X") and pick(w):
            w[2] = "VGND" if "pfet" in w[5] else "VPWR"
            lines[k] = " ".join(w)
            return "\n".join(lines) + "\n"
    raise AssertionError("no such device")


def _stuck_on(text, en):
    """The n device of the tri-state stack switched by `en` (gate en, its other terminal not a gate anywhere,
    unlike the enable inverter's output) gets its gate on VPWR: that side's pull-down is never released."""
    gates = {l.split()[2] for l in text.splitlines() if l.startswith("X")}
    return _gate_on_rail(text, lambda w: "nfet" in w[5] and w[2] == en and not ({w[1], w[3]} - {"VGND"}) & gates)


DAMAGE = {
    "inv_1 nfet removed": ("inv_1", lambda t: _drop_first(t, "nfet_01v8")),
    "inv_1 pfet removed": ("inv_1", lambda t: _drop_first(t, "pfet_01v8_hvt")),
    "inv_2 A and Y swapped": ("inv_2", lambda t: _swap(t, "A", "Y")),
    "buf_1 A and X swapped": ("buf_1", lambda t: _swap(t, "A", "X")),
    "tie_1 HI and LO swapped": ("tie_1", lambda t: _swap(t, "HI", "LO")),
    "trkbuf_1 ENAB and ENBA swapped": ("trkbuf_1", lambda t: _swap(t, "ENAB", "ENBA")),
    "trkbuf_1 A pull-down never released": ("trkbuf_1", lambda t: _stuck_on(t, "ENBA")),
    # select-tree cells: two select pins exchanged inside the cell (the structured / exhaustive vectors apply
    # each select alone with data that the output must follow)
    "lut2_1 S0 and S1 swapped": ("lut2_1", lambda t: _swap(t, "S0", "S1")),
    "mux4_1 A1 and A2 swapped": ("mux4_1", lambda t: _swap(t, "A1", "A2")),
    # the binary-select cells (cell.yaml `select`) run the structured check states, not every input state
    "mux8_1 S0 and S2 swapped": ("mux8_1", lambda t: _swap(t, "S0", "S2")),
    "mux8_1 A0 and A7 swapped": ("mux8_1", lambda t: _swap(t, "A0", "A7")),
    "lut4_1 S0 and S3 swapped": ("lut4_1", lambda t: _swap(t, "S0", "S3")),
}


# entries of a cell parked as cell.yaml.wip (not built) run again once it is a library cell
DAMAGE = {k: v for k, v in DAMAGE.items() if v[0] in {s.short for s in cells.all_specs()}}


@pytest.mark.parametrize("corner", LIB_CORNERS)
@pytest.mark.parametrize("damage", sorted(DAMAGE))
def test_damaged_netlist_fails(netlists, damage, corner, tmp_path):
    short, edit = DAMAGE[damage]
    good = netlists[short].read_text()
    bad = edit(good)
    assert bad != good
    p = tmp_path / netlists[short].name
    p.write_text(bad)
    r = functional.check(cells.get(short), p, corner, tmp_path / "func")
    assert not r["passed"] and r["mismatches"]


# ------------------------------------------------------------------ static supply current
# a transistor stuck on whose crowbar current leaves every output level right at every Liberty corner (measured:
# 7.7e4 to 3.1e5 nW in the states that fail, against a limit of ~60 nW): the single inverter's pfet (its output low
# against it: 0.65 um nfet, 1 um hvt pfet), the input stage's pfet of buf_2 (the output stage restores the level),
# the output inverter's pfet of the stored cells (Q low against it)
STUCK_ON = {
    "inv_1 pfet": ("inv_1", lambda w: "pfet" in w[5]),
    "buf_2 input-stage pfet": ("buf_2", lambda w: "pfet" in w[5] and w[2] == "A"),
    "tcff_1 output pfet": ("tcff_1", lambda w: "pfet" in w[5] and "Q" in (w[1], w[3])),
    "cfglat_1 output pfet": ("cfglat_1", lambda w: "pfet" in w[5] and "Q" in (w[1], w[3])),
}


@pytest.mark.parametrize("corner", LIB_CORNERS)
@pytest.mark.parametrize("damage", sorted(STUCK_ON))
def test_stuck_on_transistor_fails_on_supply_current(netlists, char_data, damage, corner, tmp_path):
    """Every logic level right (the level check alone passes), the supply current over its limit."""
    short, pick = STUCK_ON[damage]
    good = netlists[short].read_text()
    bad = _gate_on_rail(good, pick)
    assert bad != good
    p = tmp_path / netlists[short].name
    p.write_text(bad)
    r = _check(cells.get(short), p, corner, char_data, tmp_path / "func")
    assert not _kinds(r, "level"), _kinds(r, "level")
    sup = _kinds(r, "supply")
    assert not r["passed"] and sup and len(sup) == len(r["mismatches"])
    assert all(m["measured"] > m["limit"] == functional.leak_limit(m["liberty"]) for m in sup)


def _with_resistor(text, ohm):
    """The netlist with a resistor between VPWR and VGND inside the cell's subcircuit."""
    new, n = re.subn(r"^\.ends\b", f"Rrail VPWR VGND {ohm:.6g}\n.ends", text, count=1, flags=re.M | re.I)
    assert n == 1
    return new


# a resistor whose own power VDD^2 / R is 1.1 and 0.9 times the lowest limit of the cell's compared states: the
# cell's own current is at most 0.06 % (inv_1) and 6 % (tcff_1: the 1/t settling tail, 3.6 nW) of that limit, so
# the 0.9 case passes on its margin, the 1.1 case fails in the state of that limit
RAIL_CELLS = ("inv_1", "tcff_1")


@pytest.mark.parametrize("corner", LIB_CORNERS)
@pytest.mark.parametrize("short", RAIL_CELLS)
@pytest.mark.parametrize("factor", (1.1, 0.9))
def test_rail_resistor_at_the_supply_limit(netlists, char_data, short, corner, factor, tmp_path):
    s = cells.get(short)
    leak = functional.liberty_leakage(char_data[corner][s.name])
    low = min(leak, key=leak.get)                   # the state of the lowest limit (every state is compared)
    lim = functional.leak_limit(leak[low])
    p = tmp_path / netlists[short].name
    p.write_text(_with_resistor(netlists[short].read_text(), CORNERS[corner].vdd ** 2 / (factor * lim * 1e-9)))
    r = _check(s, p, corner, char_data, tmp_path / "func")
    assert not _kinds(r, "level"), _kinds(r, "level")
    at_low = [e for e in r["supply"]["entries"] if logic.parse_when(e["state"]) == logic.parse_when(low)]
    assert at_low and all(e["limit"] == lim for e in at_low)
    worst = r["supply"]["worst_of_limit"]
    if factor > 1:
        assert not r["passed"] and _kinds(r, "supply") and all(e["measured"] > lim for e in at_low)
        assert len(_kinds(r, "supply")) == len(r["mismatches"]) and worst >= 0.99 * factor
    else:
        assert r["passed"], r["mismatches"]
        assert 0.99 * factor <= worst <= 1            # the resistor's power is measured, under the limit
