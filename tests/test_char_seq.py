"""Stored and three-state cells, on the kit's own dfxtp_1 / dfrtp_1 / dlxtp_1 / ebufn_1 (tests/kit_cells.py):
characterisation shape and physics, Liberty ff / latch / three_state groups (liberty-parser, OpenSTA without
warnings), byte-identical writes, the setup / hold definition re-simulated, sanity against the kit's Liberty."""
import copy
import re
import shutil
import subprocess
from pathlib import Path
import pytest
from liberty.parser import parse_liberty
from flopmux import ngspice
from flopmux.characterize import definitions as D, logic, sequential
from flopmux.characterize.benches import Ctx
from flopmux.tools import KIT_LIB, MODELS
from flopmux.views import liberty
import kit_cells as K

CORNER = "tt_025C_1v80"
FAMILIES = ("dfxtp", "dfrtp", "dlxtp", "ebufn")


def _s(x):
    return str(x).strip('"')


@pytest.fixture(scope="module")
def kit_data():
    return {K.spec(f).name: K.characterized(f, CORNER) for f in FAMILIES}


@pytest.fixture(scope="module")
def kit_lib(kit_data, tmp_path_factory):
    p = liberty.write(kit_data, CORNER, tmp_path_factory.mktemp("kitlib") / f"flopmux__{CORNER}.lib")
    return p, parse_liberty(p.read_text())


def _cell(lib, name):
    return next(g for g in lib.get_groups("cell") if _s(g.args[0]) == name)


def _pin(cell, name):
    return next(g for g in cell.get_groups("pin") if _s(g.args[0]) == name)


def _kit(name):
    text = (KIT_LIB / f"sky130_fd_sc_hd__{CORNER}.lib").read_text()
    s = text.index(f'cell ("{name}")')
    e = text.find("\n    cell (", s + 1)
    return parse_liberty("library (k) {\n" + text[s:e if e > 0 else len(text)] + "\n}\n").get_groups("cell")[0]


def _values(g):
    return [[float(v) for v in row] for row in g.get_array("values")]


# ------------------------------------------------------------------ models
def test_trimmed_models_cover_the_kit_cells_and_give_identical_results(tmp_path):
    """special_nfet_01v8 (kit latch pass gates) is not in models_fet.spice: the trimmed file takes it from the
    corner's legacy files, and a deck gives the same numbers as with the full .lib."""
    s = K.spec("dfxtp")
    nl = K.netlist(s, tmp_path)
    assert "sky130_fd_pr__special_nfet_01v8" in ngspice.devices_of([nl])
    ctx = Ctx(s, nl, "ss_100C_1v60")
    job, parse, *_ = sequential._edge_arc_job(ctx, "CLK", [(0, 0), (6, 6)], "_models", "edge")
    assert re.search(r"^\.include \S+/build/models/ss-\w+\.spice$", job.deck, re.M)
    trimmed = ngspice.run_job(job, tmp_path)
    job.deck = re.sub(r"^\.include \S+/build/models/\S+$", f".lib {MODELS} ss", job.deck, flags=re.M)
    job.name += "_full"
    full = ngspice.run_job(job, tmp_path)
    assert trimmed == full and len(full) >= len(job.expect)
    assert parse(full)[(6, 6)]["cell_rise"] > parse(full)[(0, 0)]["cell_rise"] > 0


# ------------------------------------------------------------------ characterisation
def test_shape_and_physics(kit_data):
    for f in FAMILIES:
        s = K.spec(f)
        r = kit_data[s.name]
        seq = logic.describe(s)
        n_states = len(logic.storage_states(s)) if seq else 2 ** len(logic.inputs(s))
        assert len(r["leakage"]) == n_states == {"dfxtp": 8, "dfrtp": 12, "dlxtp": 6, "ebufn": 4}[f]
        assert all(0 < v < 1 for v in r["leakage"].values()), r["leakage"]          # nW: pA-level leakage
        for p in logic.inputs(s):
            assert 0.0005 < r["pins"][p]["capacitance"] < 0.005, (f, p)
        for out, pin in ((o, r["pins"][o]) for o in logic.outputs(s)):
            for key, t in pin["timing"].items():
                for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    if not isinstance(t.get(k), list):
                        continue
                    for row in t[k]:
                        if t["timing_type"] == "three_state_disable":
                            assert all(abs(x) < 0.5 for x in row)          # load-independent turn-off
                            assert max(row) - min(row) < 0.02
                        else:                                             # delay and slew grow with load
                            assert all(b > a for a, b in zip(row, row[1:])), (f, key, k, row)
    q = kit_data["sky130_fd_sc_hd__dfrtp_1"]["pins"]["Q"]["timing"]
    assert q["CLK"]["timing_type"] == "rising_edge" and q["CLK"]["timing_sense"] == "non_unate"
    assert q["RESET_B"]["timing_type"] == "clear" and q["RESET_B"]["timing_sense"] == "positive_unate"
    assert set(q["RESET_B"]) >= {"cell_fall", "fall_transition"} and "cell_rise" not in q["RESET_B"]
    lat = kit_data["sky130_fd_sc_hd__dlxtp_1"]["pins"]["Q"]["timing"]
    assert lat["D"]["timing_type"] == "combinational" and lat["GATE"]["timing_type"] == "rising_edge"


def test_constraints_plausible(kit_data):
    """Setup + hold (the sampling window) is positive at every point; recovery + removal too; pulse widths are
    measured limits (definitions.MPW_*: a pulse may be narrower than its ramps, so the ramp is no floor): positive
    and below the full-swing ramp plus 0.5 ns."""
    for name, r in kit_data.items():
        for pin, p in r["pins"].items():
            cons = p.get("constraints", {})
            kinds = {t["timing_type"] for t in cons.values()}
            for a, b in (("setup_rising", "hold_rising"), ("setup_falling", "hold_falling"),
                         ("recovery_rising", "removal_rising")):
                if a in kinds:
                    ta, tb = (next(t for t in cons.values() if t["timing_type"] == x) for x in (a, b))
                    for k in ("rise_constraint", "fall_constraint"):
                        if k in ta:
                            for ra, rb in zip(ta[k], tb[k]):
                                assert all(x + y > 0 for x, y in zip(ra, rb)), (name, pin, a, k, ra, rb)
                                assert all(abs(x) < 1.5 for x in ra + rb)
            if "min_pulse_width" in cons:
                t = cons["min_pulse_width"]
                for k in ("rise_constraint", "fall_constraint"):
                    for s, w in zip(t["index_1"], t.get(k, [])):
                        assert 0 < w < D.ramp(s) + 0.5, (name, pin, k, s, w)
    d = kit_data["sky130_fd_sc_hd__dfrtp_1"]["pins"]
    assert {t["timing_type"] for t in d["D"]["constraints"].values()} == {"setup_rising", "hold_rising"}
    assert {t["timing_type"] for t in d["RESET_B"]["constraints"].values()} == {"recovery_rising", "removal_rising",
                                                                                "min_pulse_width"}
    assert set(d["CLK"]["constraints"]["min_pulse_width"]) >= {"rise_constraint", "fall_constraint"}
    lat = kit_data["sky130_fd_sc_hd__dlxtp_1"]["pins"]
    assert {t["timing_type"] for t in lat["D"]["constraints"].values()} == {"setup_falling", "hold_falling"}


@pytest.mark.parametrize("kind,dval,i,j", [("setup", 1, 1, 1), ("setup", 0, 0, 2), ("hold", 1, 0, 0),
                                           ("hold", 0, 2, 1)])
def test_setup_hold_definition_honoured(kit_data, kind, dval, i, j, tmp_path):
    """Re-simulated apart from the bisection: at the table value + 5 ps the flop stores the right value with
    CLK->Q at most 10 % over the relaxed one; at the table value - 20 ps it pushes out more than 10 % or fails."""
    s = K.spec("dfxtp")
    ctx = Ctx(s, K.netlist(s, tmp_path), CORNER)
    d = "rise" if dval else "fall"
    probes, _ = sequential.constraint_probes(ctx)
    pin, tt, _, _, _, probe = next(p for p in probes if p[1] == f"{kind}_rising" and p[2] == d and p[3:5] == (i, j))
    val = kit_data[s.name]["pins"]["D"]["constraints"][tt][f"{d}_constraint"][i][j]
    (o1, ok1, d1, ref), (o2, ok2, d2, _) = probe.verdicts(lambda job: ngspice.run_job(job, tmp_path),
                                                          [val + 0.005, val - 0.020])
    assert ok1 and d1 is not None and d1 <= (1 + D.SETUP_HOLD_PUSHOUT) * ref, (val, d1, ref)
    assert not ok2 and (d2 is None or d2 > (1 + D.SETUP_HOLD_PUSHOUT) * ref), (val, d2, ref)


# ------------------------------------------------------------------ Liberty
def test_liberty_groups(kit_lib, kit_data):
    path, lib = kit_lib
    text = path.read_text()
    assert [_s(g.args[0]) for g in lib.get_groups("lu_table_template")] == [
        "constraint_3_0_1", "del_1_7_7", "driver_waveform_template", "vio_3_3_1"]
    ff = _cell(lib, "sky130_fd_sc_hd__dfrtp_1").get_groups("ff")[0]
    assert [_s(a) for a in ff.args] == ["IQ", "IQ_N"]
    assert (_s(ff["clocked_on"]), _s(ff["next_state"]), _s(ff["clear"])) == ("CLK", "D", "!RESET_B")
    la = _cell(lib, "sky130_fd_sc_hd__dlxtp_1").get_groups("latch")[0]
    assert (_s(la["enable"]), _s(la["data_in"])) == ("GATE", "D")
    dff = _cell(lib, "sky130_fd_sc_hd__dfxtp_1")
    assert _s(_pin(dff, "CLK")["clock"]) == "true" and _s(_pin(dff, "D")["clock"]) == "false"
    assert _s(_pin(dff, "Q")["function"]) == "IQ"
    d = _pin(dff, "D")
    types = [_s(t["timing_type"]) for t in d.get_groups("timing")]
    assert types == ["setup_rising", "hold_rising"]
    for t in d.get_groups("timing"):
        assert float(t["violation_delay_degrade_pct"]) == 10.0 and _s(t["related_pin"]) == "CLK"
        assert _s(t.get_groups("rise_constraint")[0].args[0]) == "vio_3_3_1"
        assert len(_values(t.get_groups("fall_constraint")[0])) == 3
    want = kit_data["sky130_fd_sc_hd__dfxtp_1"]["pins"]["D"]["constraints"]["setup_rising"]["rise_constraint"]
    assert sum(_values(d.get_groups("timing")[0].get_groups("rise_constraint")[0]), []) == pytest.approx(
        sum(want, []), abs=1e-9)
    mpw = next(t for t in _pin(dff, "CLK").get_groups("timing") if _s(t["timing_type"]) == "min_pulse_width")
    assert _s(mpw["related_output_pin"]) == "Q"
    z = _pin(_cell(lib, "sky130_fd_sc_hd__ebufn_1"), "Z")
    assert _s(z["three_state"]) == "(TE_B)" and _s(z["function"]) == "(A)"
    zt = {(_s(t["related_pin"]), _s(t["timing_type"])) for t in z.get_groups("timing")}
    assert zt == {("A", "combinational"), ("TE_B", "three_state_enable"), ("TE_B", "three_state_disable")}
    assert {_s(g["when"]) for g in z.get_groups("internal_power") if g["when"] is not None} == {"A", "!A"}
    assert 'rise_transition ("scalar")' in text


def _reordered(d):
    if isinstance(d, dict):
        return {k: _reordered(d[k]) for k in reversed(list(d))}
    return copy.deepcopy(d)


def test_liberty_deterministic(kit_data, tmp_path):
    a = liberty.write(kit_data, CORNER, tmp_path / "a.lib").read_bytes()
    b = liberty.write(_reordered(kit_data), CORNER, tmp_path / "b.lib").read_bytes()
    assert a == b


def test_opensta_reads_without_warnings(kit_lib):
    if not shutil.which("sta"):
        pytest.skip("OpenSTA not installed")
    path, _ = kit_lib
    tcl = path.parent / "r.tcl"
    lib = f"flopmux__{CORNER}"
    tcl.write_text(f"read_liberty {path}\n" + "".join(f"report_lib_cell {lib}/{K.spec(f).name}\n" for f in FAMILIES)
                   + "puts DONE\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert "DONE" in out and not re.search(r"warning|error", out, re.I), out
    for arc in ("setup", "hold", "recovery", "removal", "width", "Reg Clk to Q", "Reg Set/Clr", "tristate enable",
                "tristate disable"):
        assert arc in out, arc
    assert "Z tristate enable=!TE_B function=A" in out


# ------------------------------------------------------------------ sanity against the kit's Liberty
# The kit netlists are schematic-level (no parasitics) while the kit's Liberty comes from extracted layout,
# so ours are faster and lighter: the bounds bracket what that gives (ratios 0.57-0.73 for CLK->Q here), not
# of a calibration.
def test_against_kit_liberty(kit_data):
    ours = kit_data["sky130_fd_sc_hd__dfxtp_1"]["pins"]
    kit = _kit("sky130_fd_sc_hd__dfxtp_1")
    kq = next(t for t in _pin(kit, "Q").get_groups("timing") if _s(t["related_pin"]) == "CLK")
    for k in ("cell_rise", "cell_fall"):
        a, b = ours["Q"]["timing"]["CLK"][k][0][3], _values(kq.get_groups(k)[0])[0][3]
        assert 0.5 * b < a < 1.0 * b, (k, a, b)                 # faster without parasitics, not absurdly
    assert ours["CLK"]["capacitance"] == pytest.approx(float(_pin(kit, "CLK")["capacitance"]), rel=0.35)
    kd = next(t for t in _pin(kit, "D").get_groups("timing") if _s(t["timing_type"]) == "setup_rising")
    for k in ("rise_constraint", "fall_constraint"):
        a = sum(ours["D"]["constraints"]["setup_rising"][k], [])
        b = sum(_values(kd.get_groups(k)[0]), [])
        assert all(abs(x - y) < 0.15 for x, y in zip(a, b)), (k, a, b)
    lat = kit_data["sky130_fd_sc_hd__dlxtp_1"]["pins"]["D"]["constraints"]["setup_falling"]["fall_constraint"]
    kl = next(t for t in _pin(_kit("sky130_fd_sc_hd__dlxtp_1"), "D").get_groups("timing")
              if _s(t["timing_type"]) == "setup_falling")
    assert sum(lat, []) == pytest.approx(sum(_values(kl.get_groups("fall_constraint")[0]), []), abs=0.04)
