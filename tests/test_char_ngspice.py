"""ngspice runner: trimmed model file equivalent to the full .lib; each failure mode raises a ToolError
naming cell and step. Characterisation results: shape, axes, physics sanity, kit comparison of pin caps."""
import functools
import json
import re
from pathlib import Path
import pytest
from flopmux import cells, ngspice
from flopmux.characterize import definitions as D, logic, sequential
from flopmux.characterize.benches import Ctx, arc_job
from flopmux.names import LIB_CORNERS, parse_corner
from flopmux.tools import ToolError, MODELS
from char_support import netlists, char_data, TMP  # noqa: F401 (fixtures)

CASES = Path(__file__).parent / "cases" / "char"


def _three_ways(job, ctx, wd):
    """Results of `job` (a deck from the default header: compiled models and netlist) and of the same deck on the
    trimmed model file and on the full .lib with the extracted netlist."""
    head, body = job.deck.split(".temp", 1)
    out = {}
    for kind, kw in (("compiled", {}), ("trimmed", {"compile": False}), ("full", {"full_models": True})):
        h = ngspice.header(ctx.corner, [ctx.netlist], "x", **kw).split(".temp", 1)[0]
        assert kind != "compiled" or h.split("\n", 1)[1] == head.split("\n", 1)[1]
        j = ngspice.Job(f"{job.name}_{kind}", h + ".temp" + body, job.cell, job.step, job.expect)
        out[kind] = ngspice.run_job(j, wd)
        assert len(out[kind]) >= len(job.expect)
    return out


def test_compiled_models_give_identical_results(netlists):
    """Compiled models (one card per geometry, ngspice.compiled) and trimmed models (ngspice.models) print the
    same numbers as the full .lib, on a combinational arc deck at ss and a flip-flop CLK->Q deck at tt."""
    s = cells.get("buf_1")
    ctx = Ctx(s, netlists["buf_1"], "ss_100C_1v60")
    job, *_ = arc_job(ctx, logic.combinational_arcs(s)[0], [(0, 0), (6, 6)])
    assert re.search(r"^\.include \S+/build/models/ss-c-\w+/models\.spice$", job.deck, re.M)
    r = _three_ways(job, ctx, TMP / "models")
    assert r["compiled"] == r["full"] and r["trimmed"] == r["full"]
    s = cells.get("tgff_1")
    ctx = Ctx(s, netlists["tgff_1"], "tt_025C_1v80")
    job, *_ = sequential._edge_arc_job(ctx, logic.describe(s).clock, [(0, 0), (6, 6)], "_t", "edge")
    r = _three_ways(job, ctx, TMP / "models")
    assert r["compiled"] == r["full"] and r["trimmed"] == r["full"]


def test_compiled_models_structure(netlists):
    """Every device instance points at a per-geometry copy holding exactly one .model card; Monte Carlo sections
    (per-instance AGAUSS) are not compiled."""
    net = netlists["tgff_1"]
    lib, (cnet,) = ngspice.compiled("tt", [net])
    text = lib.read_text()
    subs = re.findall(r"^\.subckt\s+(sky130_fd_pr__\w+__g\d+)\s.*?^\.ends", text, re.M | re.S)
    assert subs
    for b in re.findall(r"^\.subckt\s+sky130_fd_pr__\w+\s.*?^\.ends", text, re.M | re.S):
        assert re.match(r"\.subckt\s+sky130_fd_pr__\w+__g\d+\s", b), b[:80]
        assert len(re.findall(r"^\.model\s", b, re.M)) == 1
    devs = re.findall(r"^x\S*(?:\s+\S+)+?\s+(sky130_fd_pr__\w+)", cnet.read_text(), re.M | re.I)
    assert devs and set(devs) <= set(subs)
    assert len(devs) == len(re.findall(r"^x.*sky130_fd_pr__", net.read_text(), re.M | re.I))
    assert ngspice.compiled("tt_mm", [net]) is None


# time-step criterion of definitions.ARC_TRAN_STEP / ARC_TRAN_OPTIONS (their comment): against the same deck at
# the reference settings REF_TRAN_STEP / REF_TRAN_OPTIONS
STEP_TOL = {"delay": (0.03, 0.0015), "transition": (0.03, 0.0015), "power": (0.03, 0.0005), "capacitance": (0.03, 0.0)}


def step_violations(ref, got):
    """Table values of `got` outside the criterion around `ref` ({point: {cell_rise: ns, ...}} of arc_job)."""
    bad = []
    for pt, vals in ref.items():
        for k, r in vals.items():
            q = "delay" if k.startswith("cell_") else k.split("_")[-1]
            rel, floor = STEP_TOL[q]
            if abs(got[pt][k] - r) > max(rel * abs(r), floor):
                bad.append((pt, k, r, got[pt][k]))
    return bad


def with_settings(job, step, options):
    """`job` (an arc deck at ARC_TRAN_STEP / ARC_TRAN_OPTIONS) at another maximum step and options."""
    assert re.search(rf"^tran {D.ARC_TRAN_STEP} ", job.deck, re.M) and f".option {D.ARC_TRAN_OPTIONS}\n" in job.deck
    deck = re.sub(r"^tran \S+", f"tran {step}", job.deck, count=1, flags=re.M)
    deck = deck.replace(f".option {D.ARC_TRAN_OPTIONS}\n", f".option {options}\n", 1)
    tag = re.sub(r"\W", "", f"{step}_{options}")
    return ngspice.Job(f"{job.name}_{tag}", deck, job.cell, job.step, job.expect, job.timeout)


@functools.lru_cache(maxsize=None)
def _row(net, cell, inp, row, step, options):
    """Arc `inp` -> output of `cell`, input slew row `row`, all 7 loads, tt, at `step` / `options`."""
    s = cells.get(cell)
    arc = next(a for a in logic.combinational_arcs(s) if a[1] == inp)
    job, parse, *_ = arc_job(Ctx(s, Path(net), "tt_025C_1v80"), arc, [(row, j) for j in range(D.N_AXIS)],
                             tag=f"_s{row}")
    return parse(ngspice.run_job(with_settings(job, step, options), TMP / "step"))


FORMER = ("20p", "trtol=1 reltol=1e-4")       # the arc settings before chgtol (ARC_TRAN_STEP's comment)


@pytest.mark.parametrize("cname, inp, row, settings, meets", [
    ("inv_4", "A", 0, (D.ARC_TRAN_STEP, D.ARC_TRAN_OPTIONS), True),       # the fastest output: ~12 ps edges
    ("muxoh4_1", "S1", 5, (D.ARC_TRAN_STEP, D.ARC_TRAN_OPTIONS), True),   # ~47 ps edges in a 1.1 ns input ramp
    ("muxoh4_1", "S1", 5, FORMER, False)])                         # ... which the former settings drew 3 ps long
def test_tran_step_accuracy(netlists, cname, inp, row, settings, meets):
    """ARC_TRAN_STEP / ARC_TRAN_OPTIONS meet the criterion against the reference settings; settings known to miss it
    are caught. (With chgtol the maximum step no longer decides inv_4's row: 300p, 500p and 1n give the same
    numbers.)"""
    net = str(netlists[cname])
    bad = step_violations(_row(net, cname, inp, row, D.REF_TRAN_STEP, D.REF_TRAN_OPTIONS),
                          _row(net, cname, inp, row, *settings))
    assert (not bad) == meets, bad


def _job(deck, expect=(), timeout=600):
    return ngspice.Job("err", deck, "somecell", "somestep", list(expect), timeout)


def test_missing_tool(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(ToolError, match=r"\[somecell\] somestep: tool 'ngspice' not found"):
        ngspice.run_job(_job("* x\nr1 a 0 1\n.control\nop\n.endc\n"), TMP / "err")


def test_nonconvergence():
    with pytest.raises(ToolError, match=r"\[somecell\] somestep: ngspice nonconvergence"):
        ngspice.run_job(_job((CASES / "voltage_loop.sp").read_text(), ["va"]), TMP / "err")


def test_missing_measurement():
    deck = "* x\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.control\ntran 10p 2n\nmeas tran tx when v(a)=5\n.endc\n"
    with pytest.raises(ToolError, match=r"\[somecell\] somestep: 1 measurement\(s\) failed.*tx"):
        ngspice.run_job(_job(deck, ["tx"]), TMP / "err")


def test_timeout():
    deck = "* x\nv1 a 0 sin(0 1 1g)\nr1 a 0 1k\nc1 a 0 1p\n.control\ntran 1f 1u\n.endc\n"
    with pytest.raises(ToolError, match=r"\[somecell\] somestep: ngspice timed out after 1 s"):
        ngspice.run_job(_job(deck, timeout=1), TMP / "err")


def test_characterisation_shape(char_data):
    json.dumps(char_data)                                          # JSON-serialisable
    assert set(char_data) == set(LIB_CORNERS)
    for corner, lib in char_data.items():
        for s in cells.all_specs():
            r = lib[s.name]
            assert r["area"] == pytest.approx(s.params["sites"] * 0.46 * 2.72 * s.rows)
            assert r["cell_leakage_power"] >= 0
            cases = logic.arc_cases(s)
            for out, inp, sense, _ in cases:
                both = sum(c[:2] == (out, inp) for c in cases) > 1       # a non-unate arc: a group per sense
                t = r["pins"][out]["timing"][f"{inp}:{sense}" if both else inp]
                assert t["index_1"] == pytest.approx(D.slew_axis())
                assert t["index_2"][0] == D.LOAD_MIN
                assert t["index_2"][-1] == pytest.approx(D.max_capacitance(s, out, corner))
                assert t["timing_sense"] == sense
                for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    for row in t[k]:          # delay and slew grow with load; slews > 0 (a delay may be < 0
                        assert len(row) == 7 and all(b > a for a, b in zip(row, row[1:])), (k, row)   # as in the kit)
                        assert "transition" not in k or row[0] > 0
                p = r["pins"][out]["internal_power"][inp]
                for row in p["rise_power"]:                # the load's 1/2 C V^2 shows as in the kit's tables
                    assert all(b > a for a, b in zip(row, row[1:]))
            n_states = len(logic.storage_states(s)) if logic.describe(s) else len(logic.leakage_states(s))
            assert len(r["leakage"]) == (n_states if logic.inputs(s) else 0)


def test_input_capacitance_close_to_kit(char_data):
    """inv/buf have the kit's input-stage transistor sizes: pin capacitance within 25 % of the kit's. (The other
    cells have their own topologies and sizes; `make report-cells` compares their pins with the kit's.)"""
    checked = 0
    for s in cells.all_specs():
        if s.family not in ("inv", "buf"):
            continue
        for p in logic.inputs(s):
            kit = D.kit_attr(D.kit_cell(s), D.kit_pin(s, p), "capacitance", "tt_025C_1v80")
            ours = char_data["tt_025C_1v80"][s.name]["pins"][p]["capacitance"]
            assert ours == pytest.approx(kit, rel=0.25), (s.short, p, ours, kit)
            checked += 1
    assert checked >= 6


def test_tie_levels(char_data):
    for corner, lib in char_data.items():
        dc = lib["flopmux__tie_1"]["dc_check"]
        vdd = parse_corner(corner).vdd
        assert dc["pins"]["HI"]["volts"] >= 0.99 * vdd
        assert dc["pins"]["LO"]["volts"] <= 0.01 * vdd
