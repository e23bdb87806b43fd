"""The committed Liberty against the independent bench (flopmux.checks.libcheck: own decks and measurements,
sharing only the definitions with the characteriser): every cell at every Liberty corner, every kind of entry at
a seeded sample of table points, tolerances from libcheck/limits.py; and damaged Liberty copies, just past those
tolerances on both sides and of each sort, that must fail."""
import functools
import pytest
from flopmux import cells
from flopmux.checks import libcheck
from flopmux.checks.libcheck import limits, rows as R
from flopmux.library import LIB
from flopmux.names import LIB_CORNERS
from char_support import netlists, TMP  # noqa: F401 (fixtures)


def lib_path(corner):
    return LIB / f"flopmux__{corner}.lib"


@functools.lru_cache(maxsize=None)
def good_rows(short, corner, netlist):
    s = cells.get(short)
    return tuple(libcheck.check_cell(s, netlist, corner, lib_path(corner), TMP / "libcheck"))


def test_every_kind_is_planned():
    """Over the library every kind of entry limits.KINDS names is compared."""
    assert set().union(*(libcheck.planned_kinds(s) for s in cells.all_specs())) == set(limits.KINDS)


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_liberty_agrees_with_independent_bench(netlists, cell, corner):
    rows = good_rows(cell, corner, netlists[cell])
    kinds = {r["kind"] for r in rows}
    missing = libcheck.planned_kinds(cells.get(cell)) - kinds
    assert not missing, f"no row of {sorted(missing)}"
    bad = R.failed(rows)
    assert not bad, "\n".join(R.fmt(r) for r in bad)


# ---------------------------------------------------------------- damaged Liberty copies
def recheck(short, corner, netlist, text):
    return libcheck.check_cell(cells.get(short), netlist, corner, text, TMP / "libcheck")


def pick(rows, kind, table=None):
    """The first compared row of `kind` (optionally at that table / attribute)."""
    for r in rows:
        if r["kind"] == kind and r["at"] and isinstance(r["sim"], float) and (table is None or table in r["at"]):
            return r
    raise AssertionError(f"no {kind} row {table or ''}")


def row_at(rows, at):
    got = [r for r in rows if r["at"] == at]
    assert got, f"no row at {at}"
    return got[0]


# (cell, corner) per kind: every kind at one of the corners, the corners in turn
PLACES = {"delay": ("mux4_1", "tt_025C_1v80"), "transition": ("inv_2", "ss_100C_1v60"),
          "internal_power": ("muxoh4_1", "ff_n40C_1v95"), "capacitance": ("buf_1", "ss_100C_1v60"),
          "leakage": ("tcff_1", "tt_025C_1v80"), "three_state_enable": ("rbtri_1", "ss_100C_1v60"),
          "three_state_disable": ("trkbuf_1", "ff_n40C_1v95")}
# stored cells' entries of the kinds above: their rows come from stored.py
PLACES_STORED = {"delay": ("tcff_1", "ss_100C_1v60"), "transition": ("tgff_1", "ff_n40C_1v95"),
                 "internal_power": ("tcffr_1", "tt_025C_1v80"), "capacitance": ("cfglat_1", "ff_n40C_1v95")}


CASES = [(k, p) for k, p in sorted(PLACES.items())] + [(k, p) for k, p in sorted(PLACES_STORED.items())]


@pytest.mark.parametrize("factor", [1.1, -1.1, 0.9, -0.9])
@pytest.mark.parametrize("kind,place", CASES, ids=[f"{k}-{p[0]}" for k, p in CASES])
def test_value_just_past_tolerance_fails(netlists, kind, place, factor):
    """The Liberty value moved to sim + factor x tol: past the tolerance (|factor| 1.1) the row fails, inside it
    (0.9) it passes: the gate sits where limits.py says, on both sides."""
    short, corner = place
    good = good_rows(short, corner, netlists[short])
    r = pick(good, kind)
    text = libcheck.damage.edit(libcheck.damage.cell_text(lib_path(corner), cells.get(short).name), r["at"],
                                lambda v: r["sim"] + factor * r["tol"])
    got = row_at(recheck(short, corner, netlists[short], text), r["at"])
    assert got["ok"] == (abs(factor) < 1), R.fmt(got)


@pytest.mark.parametrize("kind,place", CASES, ids=[f"{k}-{p[0]}" for k, p in CASES])
def test_value_doubled_fails(netlists, kind, place):
    short, corner = place
    r = pick(good_rows(short, corner, netlists[short]), kind)
    text = libcheck.damage.edit(libcheck.damage.cell_text(lib_path(corner), cells.get(short).name), r["at"],
                                lambda v: 2 * v)
    assert not row_at(recheck(short, corner, netlists[short], text), r["at"])["ok"]


# ---------------------------------------------------------------- damaged netlists against the committed Liberty
def _scale_caps(text, node, factor):
    """Every parasitic capacitor on `node` x factor (Magic's `C<n> a b <value>f` lines)."""
    out = []
    for line in text.splitlines():
        w = line.split()
        if w and w[0].startswith("C") and node in w[1:3] and w[3].endswith("f"):
            w[3] = f"{float(w[3][:-1]) * factor:.6g}f"
            line = " ".join(w)
        out.append(line)
    return "\n".join(out) + "\n"


def _halve_driver(text, out_pin):
    """Every second finger of each device type whose drain or source is `out_pin` left out: the output stage at half
    its width (each finger keeps its own width: a halved width would fall below the narrowest model bin)."""
    lines, seen = [], {}
    for line in text.splitlines():
        w = line.split()
        if w and w[0].startswith("X") and out_pin in (w[1], w[3]):
            seen[w[5]] = seen.get(w[5], 0) + 1
            if seen[w[5]] % 2 == 0:
                continue
        lines.append(line)
    assert seen and all(n % 2 == 0 for n in seen.values()), seen
    return "\n".join(lines) + "\n"


def _damaged_netlist(netlists, short, edit, tmp_path):
    good = netlists[short].read_text()
    bad = edit(good)
    assert bad != good
    p = tmp_path / netlists[short].name
    p.write_text(bad)
    return p


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_internal_cap_x10_caught(netlists, corner, tmp_path):
    """buf_1's node between its stages (a_147_47#) with every parasitic capacitor x10: the sampled arc's delay
    leaves the tolerance, the logic is still right."""
    p = _damaged_netlist(netlists, "buf_1", lambda t: _scale_caps(t, "a_147_47#", 10), tmp_path)
    rows = libcheck.check_cell(cells.get("buf_1"), p, corner, lib_path(corner), tmp_path / "lc")
    assert all(r["ok"] for r in rows if r["kind"] == "function")
    assert any(not r["ok"] for r in rows if r["kind"] == "delay"), "\n".join(R.fmt(r) for r in rows)


# a driver with half its fingers changes little at a light load (the wiring and the remaining diffusion load it as
# before): the cases are points of the seeded sample at a heavy load (index 4 or more of 7), asserted below
HALF = [("inv_4", "Y"), ("buf_6", "X")]


@pytest.mark.parametrize("short,out", HALF)
def test_half_width_driver_caught(netlists, short, out, tmp_path):
    corners = [c for c in LIB_CORNERS if any(r["kind"] == "delay" and r["at"][-1] >= 4
                                              for r in good_rows(short, c, netlists[short]))]
    assert corners, f"the sample of {short} has no delay at a heavy load at any corner: choose another cell"
    p = _damaged_netlist(netlists, short, lambda t: _halve_driver(t, out), tmp_path)
    rows = libcheck.check_cell(cells.get(short), p, corners[0], lib_path(corners[0]), tmp_path / "lc")
    assert all(r["ok"] for r in rows if r["kind"] == "function")
    assert any(not r["ok"] for r in rows if r["kind"] in ("delay", "transition")), "\n".join(R.fmt(r) for r in rows)


def test_rise_and_fall_swapped_fails(netlists):
    """inv_1 at ss: cell_rise <-> cell_fall, rise_transition <-> fall_transition, rise_power <-> fall_power of its
    arc (the two differ by more than the tolerance: asserted)."""
    short, corner = "inv_1", "ss_100C_1v60"
    good = good_rows(short, corner, netlists[short])
    base = libcheck.damage.cell_text(lib_path(corner), cells.get(short).name)
    for a, b, kind in (("cell_rise", "cell_fall", "delay"), ("rise_transition", "fall_transition", "transition"),
                       ("rise_power", "fall_power", "internal_power")):
        ra, rb = pick(good, kind, a), pick(good, kind, b)
        assert abs(ra["sim"] - rb["sim"]) > ra["tol"] + rb["tol"], (ra, rb)
        text = libcheck.damage.swap_tables(base, ra["at"], a, b)
        got = recheck(short, corner, netlists[short], text)
        assert not row_at(got, ra["at"])["ok"] and not row_at(got, rb["at"])["ok"], kind


@pytest.mark.parametrize("short,corner", [("inv_1", "tt_025C_1v80"), ("mux4_1", "tt_025C_1v80")])
def test_sense_flipped_fails(netlists, short, corner):
    """inv_1: its negative_unate arc written positive_unate; mux4_1: S0's two groups' senses exchanged (at the
    sampled point the two senses' delays differ by more than the tolerance: asserted)."""
    base = libcheck.damage.cell_text(lib_path(corner), cells.get(short).name)
    if short == "mux4_1":
        d = {r["at"][4]: r for r in good_rows(short, corner, netlists[short])
             if r["kind"] == "delay" and r["at"][2] == "S0" and r["at"][5] == "cell_rise"}
        assert abs(d["positive_unate"]["sim"] - d["negative_unate"]["sim"]) > 1.1 * d["positive_unate"]["tol"], d
    if short == "inv_1":
        text = libcheck.damage.retype(base, ("timing", "Y", "A", "combinational", "negative_unate"),
                                      timing_sense="positive_unate")
    else:
        text = libcheck.damage.swap_senses(base, "X", "S0")
    got = recheck(short, corner, netlists[short], text)
    if short == "inv_1":           # a sense the function does not have
        assert any(not r["ok"] for r in got if r["kind"] == "timing_sense"), "\n".join(map(R.fmt, got))
    else:                          # both senses exist: each group now holds the other sense's tables
        assert any(not r["ok"] for r in got if r["kind"] in ("delay", "transition")), "\n".join(map(R.fmt, got))


def test_min_written_for_max_fails(netlists):
    """mux8_1 at tt: a select arc's value written as the smallest over the simulated side states instead of the
    largest (the states differ by more than the tolerance there: asserted)."""
    short, corner = "mux8_1", "tt_025C_1v80"
    good = good_rows(short, corner, netlists[short])
    spread = [r for r in good if r["kind"] == "delay" and r["sim_min"] is not None
              and r["sim"] - r["sim_min"] > 1.1 * r["tol"]]
    assert spread, "no sampled delay whose side states differ by more than the tolerance"
    r = spread[0]
    text = libcheck.damage.edit(libcheck.damage.cell_text(lib_path(corner), cells.get(short).name), r["at"],
                                lambda v: r["sim_min"])
    assert not row_at(recheck(short, corner, netlists[short], text), r["at"])["ok"]


def test_leakage_x10_fails(netlists):
    short, corner = "tcffr_1", "ss_100C_1v60"
    good = good_rows(short, corner, netlists[short])
    r = pick(good, "leakage")
    text = libcheck.damage.edit(libcheck.damage.cell_text(lib_path(corner), cells.get(short).name), r["at"],
                                lambda v: 10 * v)
    assert not row_at(recheck(short, corner, netlists[short], text), r["at"])["ok"]


# (cell, corner, what, value, kind of the row that must fail)
TEXT_DAMAGE = [
    ("inv_1", "tt_025C_1v80", ("pin", "Y", "function"), "(A)", "function"),
    ("mux4_1", "ss_100C_1v60", ("pin", "X", "function"), "((A0&!S1&!S0)|(A2&!S1&S0)|(A1&S1&!S0)|(A3&S1&S0))",
     "function"),
    ("rbtri_1", "ff_n40C_1v95", ("pin", "Z", "three_state"), "(EN)", "three_state"),
    ("trkbuf_1", "tt_025C_1v80", ("pin", "B", "three_state"), "(!ENBA)", "three_state"),
    ("tcff_1", "ss_100C_1v60", ("ff", "next_state"), "!D", "function"),
    ("tcffr_1", "tt_025C_1v80", ("ff", "clear"), "RESET_B", "function"),
    ("cfglat_1", "ff_n40C_1v95", ("latch", "enable"), "!WE", "function"),
]


@pytest.mark.parametrize("short,corner,where,value,kind", TEXT_DAMAGE,
                         ids=[f"{c}-{'-'.join(w[1:])}" for c, _, w, _, _ in TEXT_DAMAGE])
def test_function_damaged_fails(netlists, short, corner, where, value, kind):
    text = libcheck.damage.set_attr(libcheck.damage.cell_text(lib_path(corner), cells.get(short).name), where, value)
    got = recheck(short, corner, netlists[short], text)
    assert any(not r["ok"] for r in got if r["kind"] == kind), "\n".join(R.fmt(r) for r in got if r["kind"] == kind)


@pytest.mark.parametrize("short,corner,pin,rel,a,b", [
    ("tcff_1", "ff_n40C_1v95", "Q", "CLK", "rising_edge", "falling_edge"),
    ("cfglat_1", "tt_025C_1v80", "D", "WE", "setup_falling", "setup_rising"),
    ("tcffr_1", "ss_100C_1v60", "Q", "RESET_B", "clear", "preset"),
    ("rbtri_1", "tt_025C_1v80", "Z", "EN", "three_state_enable", "combinational")])
def test_timing_type_damaged_fails(netlists, short, corner, pin, rel, a, b):
    base = libcheck.damage.cell_text(lib_path(corner), cells.get(short).name)
    g = next(g for g in libcheck.libview.read(base)[cells.get(short).name]["pins"][pin]["timing"]
             if g["related_pin"] == rel and g["timing_type"] == a)
    text = libcheck.damage.retype(base, ("timing", pin, rel, a, g["timing_sense"]), timing_type=b)
    got = recheck(short, corner, netlists[short], text)
    assert any(not r["ok"] for r in got if r["kind"] in ("timing_type", "structure"))


# ---------------------------------------------------------------- constraints: bracketed at the Liberty value
# (cell, corner, kind, table) of sampled constraint entries whose limit lies well above the absolute floor
CONSTRAINTS = [("tcff_1", "tt_025C_1v80", "setup", "rise_constraint"), ("tcff_1", "tt_025C_1v80", "hold", "fall_constraint"),
               ("tcffr_1", "ss_100C_1v60", "recovery", "rise_constraint"),
               ("tcffr_1", "ss_100C_1v60", "removal", "rise_constraint"),
               ("tgff_1", "ff_n40C_1v95", "min_pulse_width", "rise_constraint"),
               ("cfglat_1", "tt_025C_1v80", "setup", "fall_constraint")]


def _constraint_row(good, kind, table):
    return next(r for r in good if r["kind"] == kind and r["at"] and r["at"][5] == table)


@functools.lru_cache(maxsize=None)
def _limit(short, corner, netlist, at):
    from flopmux.checks.libcheck import stored
    s = cells.get(short)
    cell = libcheck.libview.read(lib_path(corner))[s.name]
    return stored.limit(s, netlist, corner, cell, at, TMP / "libcheck")


@pytest.mark.parametrize("factor", [1 + 1.1 * limits.TOL["setup"][0], 1 - 1.1 * limits.TOL["setup"][0],
                                    1 + 0.9 * limits.TOL["setup"][0], 1 - 0.9 * limits.TOL["setup"][0], 2.0])
@pytest.mark.parametrize("short,corner,kind,table", CONSTRAINTS, ids=[f"{c[0]}-{c[2]}-{c[3]}" for c in CONSTRAINTS])
def test_constraint_past_tolerance_fails(netlists, short, corner, kind, table, factor):
    """The bench's own limit (stored.limit, bisected to 0.5 ps) x 1.11 / 0.89 (past the 10 % tolerance) and x2
    fail, x 1.09 / 0.91 pass. The limit is at most 10 ps from the Liberty's (asserted) and above the absolute floor."""
    good = good_rows(short, corner, netlists[short])
    r = _constraint_row(good, kind, table)
    assert r["ok"], R.fmt(r)
    lim, _ = _limit(short, corner, netlists[short], r["at"])
    assert abs(lim - r["lib"]) < 0.010 and abs(lim) * limits.TOL[kind][0] * 0.9 > limits.TOL[kind][1], (lim, r["lib"])
    text = libcheck.damage.edit(libcheck.damage.cell_text(lib_path(corner), cells.get(short).name), r["at"],
                                lambda v: lim * factor)
    got = row_at(recheck(short, corner, netlists[short], text), r["at"])
    assert got["ok"] == (abs(factor - 1) < limits.TOL[kind][0]), R.fmt(got)


def test_setup_and_hold_swapped_fails(netlists):
    short, corner = "tcff_1", "ff_n40C_1v95"
    text = libcheck.damage.swap_types(libcheck.damage.cell_text(lib_path(corner), cells.get(short).name),
                                      "D", "CLK", "setup_rising", "hold_rising")
    got = recheck(short, corner, netlists[short], text)
    assert any(not r["ok"] for r in got if r["kind"] == "setup")
    assert any(not r["ok"] for r in got if r["kind"] == "hold")


def test_pulse_width_min_for_max_fails(netlists):
    """tcff_1 at tt: the clock's high pulse written as the smaller of the two data values' limits."""
    short, corner = "tcff_1", "tt_025C_1v80"
    good = good_rows(short, corner, netlists[short])
    r = _constraint_row(good, "min_pulse_width", "rise_constraint")
    lim, per = _limit(short, corner, netlists[short], r["at"])
    lo, hi = min(per.values()), max(per.values())
    assert hi - lo > 1.1 * limits.tol("min_pulse_width", hi), per
    text = libcheck.damage.edit(libcheck.damage.cell_text(lib_path(corner), cells.get(short).name), r["at"],
                                lambda v: lo)
    assert not row_at(recheck(short, corner, netlists[short], text), r["at"])["ok"]


def test_capacitance_min_for_max_fails(netlists):
    """mux8_1 at ss: a select's capacitance written as the smallest over the states scanned, not the largest."""
    short, corner = "mux8_1", "ss_100C_1v60"
    good = good_rows(short, corner, netlists[short])
    r = next(r for r in good if r["kind"] == "capacitance" and r["sim_min"] is not None
             and r["sim"] - r["sim_min"] > 1.1 * r["tol"])
    text = libcheck.damage.edit(libcheck.damage.cell_text(lib_path(corner), cells.get(short).name), r["at"],
                                lambda v: r["sim_min"])
    assert not row_at(recheck(short, corner, netlists[short], text), r["at"])["ok"]
