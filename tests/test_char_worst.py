"""The Liberty stores the worst case wherever it keeps one number (definitions.py): re-simulated apart from the
characterisation's own decks, in every side state of the arc (logic.arc_side_states: all of them, not only those
the characterisation screened into full tables), the written value is the largest of them; and damaged copies
of the Liberty that keep a better-than-worst value fail the same check:
- a binary mux's select arc in both senses (the kit's positive_unate / negative_unate pair); damaged: the
  negative_unate tables replaced by the positive_unate ones (the other side's values, as the library stored
  them before);
- one-hot select arcs over the data inputs' states;
- input pin capacitance over every side state.
"""
import copy
import pytest
from liberty.parser import parse_liberty
from flopmux import cells
from flopmux.characterize import logic, resim
from flopmux.views import liberty
from char_support import netlists, char_data, TMP  # noqa: F401 (fixtures)

CORNER = "tt_025C_1v80"
# the written value may sit below the re-simulated worst by the screening tolerance and the numerical difference
# of a deck of other instances: at most WORST_BELOW (relative) + WORST_ABS (ns, pF x 1e-3); above it by at most
# the re-simulation's 10 % (resim.agrees)
WORST_BELOW, WORST_ABS = 0.03, 0.002
TWO_SENSE = [s.short for s in cells.all_specs()
             if {("S0", x) for x in logic.SENSES} <= {c[1:3] for c in logic.arc_cases(s)}]
ONEHOT = [s.short for s in cells.all_specs() if logic.onehot(s)]


def _s(x):
    return str(x).strip('"')


def _timing(lib, cell, pin, related, sense):
    c = next(g for g in lib.get_groups("cell") if _s(g.args[0]) == cell)
    p = next(g for g in c.get_groups("pin") if _s(g.args[0]) == pin)
    return [g for g in p.get_groups("timing") if _s(g["related_pin"]) == related and _s(g["timing_sense"]) == sense]


def _value(t, table, i, j):
    return float(t.get_groups(table)[0].get_array("values")[i][j])


def _out(spec, related):
    return next(c[0] for c in logic.arc_cases(spec) if c[1] == related)


def worst_problems(lib_text, spec, sims, tables, i, j):
    """[(related, sense, table, lib, worst)] where the Liberty's value at (i, j) is not the worst of `sims`
    {(related, sense): [values per side state]}."""
    lib = parse_liberty(lib_text)
    bad = []
    for (rel, sense), vals in sims.items():
        groups = _timing(lib, spec.name, _out(spec, rel), rel, sense)
        if len(groups) != 1:
            bad.append((rel, sense, "group", len(groups), 1))
            continue
        for table in tables:
            worst = max(v[table] for v in vals)
            got = _value(groups[0], table, i, j)
            if got < worst - WORST_BELOW * abs(worst) - WORST_ABS or not resim.agrees(got, worst):
                bad.append((rel, sense, table, got, worst))
    return bad


@pytest.fixture(scope="module")
def lib_text(char_data, tmp_path_factory):
    return liberty.write(char_data[CORNER], CORNER, tmp_path_factory.mktemp("worst") / "x.lib").read_text()


@pytest.mark.parametrize("short", TWO_SENSE)
def test_select_arcs_both_senses_worst(char_data, lib_text, netlists, short):
    """Select S0 at the fastest input and smallest load (where the sense made the largest difference, x1.95 on
    mux4_1) and at an inner point that the screening did not simulate: both timing groups, cell_rise / cell_fall /
    transitions the worst of all their side states. Damaged: the negative_unate group holding the positive_unate
    values fails."""
    s = cells.get(short)
    tables = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    for i, j in ((4, 2), (0, 0)):          # (4, 2) is no screening point (definitions.SCREEN_POINTS)
        sims = {}
        for sense in logic.SENSES:
            case = resim.case_of(s, _out(s, "S0"), "S0", sense)
            sims[("S0", sense)] = resim.state_values(s, netlists[short], CORNER, TMP / "worst" / short, case, i, j)
        assert worst_problems(lib_text, s, sims, tables, i, j) == [], (i, j)
    # the damaged copy: negative_unate tables := positive_unate tables, in this cell only
    data = copy.deepcopy(char_data[CORNER])
    tm = data[s.name]["pins"][_out(s, "S0")]["timing"]
    for table in tables:
        tm["S0:negative_unate"][table] = tm["S0:positive_unate"][table]
    damaged = worst_problems(liberty.text(data, CORNER), s, sims, tables, 0, 0)
    assert any(d[1] == "negative_unate" for d in damaged), damaged


@pytest.mark.parametrize("short", ONEHOT)
def test_onehot_select_arcs_worst_over_data(lib_text, netlists, short):
    """The last select (its own data high, every other data input low or high): the Liberty holds the worst."""
    s = cells.get(short)
    sel = logic.onehot(s)[-1]
    case = resim.case_of(s, "X", sel)
    assert len(case[3]) == 2
    vals = resim.state_values(s, netlists[short], CORNER, TMP / "worst" / short, case, 2, 3)
    assert worst_problems(lib_text, s, {(sel, case[2]): vals},
                          ("cell_rise", "cell_fall", "rise_transition", "fall_transition"), 2, 3) == []


@pytest.mark.parametrize("short", TWO_SENSE[:1] + ONEHOT[:1])
def test_pin_capacitance_worst_over_states(char_data, netlists, short):
    """S0's rise / fall capacitance in the library is the largest over every side state of each of its arcs
    (at the capacitance point); a value 11 % under it would fail the same comparison."""
    from flopmux.characterize import definitions as D
    s = cells.get(short)
    pin = char_data[CORNER][s.name]["pins"]["S0"]
    vals = [v for c in logic.arc_cases(s) if c[1] == "S0"
            for v in resim.state_values(s, netlists[short], CORNER, TMP / "worst" / short, c, *D.CAP_POINT, "_cap")]
    for k in ("rise_capacitance", "fall_capacitance"):
        worst = max(v[k] for v in vals)
        ok = lambda got: worst * (1 - WORST_BELOW) <= got <= worst * 1.10
        assert ok(pin[k]), (k, pin[k], worst)
        assert not ok(worst * 0.89)


# ------------------------------------------------------------------ storage cells
from pathlib import Path  # noqa: E402
from flopmux import ngspice  # noqa: E402
from flopmux.characterize import definitions as D, sequential  # noqa: E402
from flopmux.characterize.benches import Ctx, arc_job  # noqa: E402

# (cell, pin, 'rise' = high pulse | 'fall' = low pulse, slew index, damaged copy): at the fastest slew the pulses
# whose two data values needed different widths (cfglat_1 WE 0.105 / 0.196 ns, tcff_1 CLK low 0.437 / 0.506 ns at
# tt), damaged to the smaller data value's width as the library stored it before; at the slowest slew (1.5 ns)
# damaged to the full 0-100 % ramp, the floor of the former stimulus that the library stored as the limit
MPW = [("cfglat_1", "WE", "rise", 0, "smaller"), ("tcff_1", "CLK", "fall", 0, "smaller"),
       ("tcff_1", "CLK", "rise", 2, "ramp")]


def mpw_problems(width, probes, sim):
    """Pulses of `width` + 5 ps must write both data values (min_pulse_width_mode max); at `width` - 20 ps at
    least one of them must fail (the stored width is the tight max, not a padded one)."""
    bad, below = [], []
    for dval, probe in probes:
        (_, ok_hi, _, _), (_, ok_lo, _, _) = probe.verdicts(sim, [width + 0.005, width - 0.020], tag=f"chk{width:.4f}")
        if not ok_hi:
            bad.append((dval, "does not write at", width + 0.005))
        below.append(ok_lo)
    if all(below):
        bad.append(("both", "write already at", width - 0.020))
    return bad


@pytest.mark.parametrize("short, pin, d, i, damage", MPW)
def test_min_pulse_width_is_the_max_over_data(char_data, netlists, short, pin, d, i, damage, tmp_path):
    """The stored min_pulse_width writes either data value and is the measured limit (20 ps less fails one of
    them); the damaged copy (the smaller data value's width, or the ramp floor) fails the same check."""
    s = cells.get(short)
    ctx = Ctx(s, Path(netlists[short]), CORNER)
    _, mpw = sequential.constraint_probes(ctx)
    probes = [(dv, p) for (pn, dd, ii, dv, p) in mpw if pn == pin and dd == d and ii == i]
    assert sorted(dv for dv, _ in probes) == [0, 1]
    sim = lambda job: ngspice.run_job(job, tmp_path)
    width = char_data[CORNER][s.name]["pins"][pin]["constraints"]["min_pulse_width"][f"{d}_constraint"][i]
    assert mpw_problems(width, probes, sim) == []
    if damage == "smaller":
        each = {dv: p.run(sim)[0] for dv, p in probes}
        assert width == pytest.approx(max(each.values()), abs=1e-9), each
        damaged = min(each.values())
        assert max(each.values()) - damaged > 0.025, each            # the two data values differ on these pulses
    else:
        damaged = D.ramp(D.CONSTRAINT_AXIS[i])
        assert damaged - width > 0.025, (damaged, width)
    assert mpw_problems(damaged, probes, sim), (damaged, width)


def test_latch_data_capacitance_is_the_transparent_one(char_data, netlists):
    """cfglat_1 D: the larger of the closed latch (seq_pins' quiet states) and the transparent latch (the D -> Q
    arc at CAP_POINT); the closed value alone (the damaged copy, 1.31 fF before) is more than 10 % under it."""
    s = cells.get("cfglat_1")
    seq = logic.describe(s)
    ctx = Ctx(s, Path(netlists["cfglat_1"]), CORNER)
    side = {**logic.inactive(seq), seq.clock: int(seq.clock_high)}
    job, parse, *_ = arc_job(ctx, (seq.out, seq.data, side, "positive_unate"), [D.CAP_POINT], "_worstcap", True)
    transparent = parse(ngspice.run_job(job, TMP / "worst" / "cfglat"))[D.CAP_POINT]
    jobs, collect = next((js, col) for js, col in sequential.seq_pins(ctx) if any("pins_D_" in j.name for j in js))
    closed = collect(ngspice.run_many(jobs, [TMP / "worst" / "cfglat"] * len(jobs), 2))["pins"]["D"]
    lib = char_data[CORNER][s.name]["pins"]["D"]
    for k in ("rise_capacitance", "fall_capacitance"):
        worst = max(transparent[k], closed[k])
        ok = lambda got: worst * (1 - WORST_BELOW) <= got <= worst * 1.10
        assert ok(lib[k]), (k, lib[k], transparent[k], closed[k])
        assert transparent[k] > 1.10 * closed[k] and not ok(closed[k]), (k, transparent[k], closed[k])


CLKQ = [(c, corner) for c in ("tcff_1", "tcff_2", "tcffr_1") for corner in ("tt_025C_1v80", "ss_100C_1v60")]
SETTLED_LEAD = 20.0         # ns from D (50 %) to CLK (50 %): far outside any setup window


def settled_clk_to_q(spec, netlist, corner, workdir):
    """{cell_rise, cell_fall} (ns) CLK -> Q at the fastest slew and smallest load of the Liberty tables, each
    capture with D changed SETTLED_LEAD before the clock edge: a deck of its own (sequential.Deck, Wave)."""
    ctx = Ctx(spec, Path(netlist), corner)
    seq, ins, v = logic.describe(spec), logic.inputs(spec), ctx.vdd
    slew, load = D.slew_axis()[0], D.load_axis(D.max_capacitance(spec, seq.out, corner))[0]
    dk = sequential.Deck(ctx)
    tstop = 0
    for k, q in enumerate((1, 0)):
        waves, t = sequential.programmed(seq, ins, 1 - q)
        waves[seq.data].to(t + 0.5, q, D.PROG_SLEW)
        tc = t + 0.5 + SETTLED_LEAD
        waves[seq.clock].to(tc, int(seq.clock_high), slew)
        nets = dk.instance(k, waves, load=load)
        d = "rise" if q else "fall"
        dk.meas(f"trig v({nets[seq.clock]}) val={v / 2:g} rise=1 td={tc - 1:g}n "
                f"targ v({nets[seq.out]}) val={v / 2:g} {d}=1 td={tc - 1:g}n", f"q{k}")
        tstop = max(tstop, tc + 10)
    res = ngspice.run_job(dk.job("clkq_settled", tstop), workdir)
    return {"cell_rise": res["q0"] * 1e9, "cell_fall": res["q1"] * 1e9}


@pytest.mark.parametrize("short, corner", CLKQ)
def test_clk_to_q_with_data_settled(char_data, netlists, short, corner, tmp_path):
    """CLK -> Q at (slew 0.01, smallest load) within 3 % of a capture whose D settled 20 ns before the edge; the
    value measured with D 0.64 ns before the edge at ss_100C_1v60 (tcff_1 0.502 ns against 0.372) is not."""
    s = cells.get(short)
    got = settled_clk_to_q(s, netlists[short], corner, tmp_path)
    t = char_data[corner][s.name]["pins"]["Q"]["timing"]["CLK"]
    for k in ("cell_rise", "cell_fall"):
        assert t[k][0][0] == pytest.approx(got[k], rel=0.03), (k, t[k][0][0], got[k])
    if (short, corner) == ("tcff_1", "ss_100C_1v60"):
        assert got["cell_fall"] != pytest.approx(0.502, rel=0.03)
