"""Simulation benches, registered by name. A bench is a procedure `fn(ctx)` yielding
(job, collect) pairs, job an ngspice.Job or a list of them (all independent decks); `collect(results) -> dict`
(results: the job's {name: value}, or a list of them) is a fragment deep-merged into the cell's result.

Registered here: static (leakage per input state), comb_timing (delay/transition/power tables, input
capacitance per combinational arc), tie_dc (constant-output levels under load); in sequential.py (imported
at the end of this module): seq_static, clk_to_q, seq_pins, setup_hold, min_pulse, tristate. A job may also be
an ngspice.Adaptive (dependent runs, e.g. a bisection) whose result is whatever its function returns.
"""
from __future__ import annotations
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path
from .. import ngspice
from ..names import CORNERS, parse_corner
from ..tools import ToolError
from . import definitions as D, logic

BENCHES = {}
SUPPLY = {"VPWR": "vp{k}", "VPB": "vp{k}", "VGND": "0", "VNB": "0"}     # VPB shares VPWR's source


def bench(name):
    def deco(fn):
        BENCHES[name] = fn
        return fn
    return deco


def benches_for(spec):
    if "benches" in spec.data:
        return list(spec.data["benches"])
    if not logic.inputs(spec):
        return ["static", "tie_dc"]
    if logic.describe(spec):
        return ["seq_static", "clk_to_q", "seq_pins", "setup_hold", "min_pulse"]
    if logic.tristate(spec):
        return ["static", "comb_timing", "tristate"]
    return ["static", "comb_timing"]


@dataclass
class Ctx:
    spec: object
    netlist: Path
    corner_name: str

    @cached_property
    def corner(self):
        return CORNERS.get(self.corner_name) or parse_corner(self.corner_name)

    @property
    def vdd(self):
        return self.corner.vdd

    @cached_property
    def ports(self):
        return ngspice.subckt_ports(self.netlist, self.spec.name)

    def header(self, options=""):
        return ngspice.header(self.corner, [self.netlist], f"{self.spec.name} {self.corner_name}", options)

    def nets(self, k):
        """Net of every port for instance k: supplies to vp<k> / ground, pins to n<k>_<pin>."""
        return {p: SUPPLY.get(p, "n{k}_" + p.lower()).format(k=k) for p in self.ports}

    def job(self, name, deck, step, expect):
        return ngspice.Job(f"{self.corner_name}__{self.spec.short}__{name}", deck, self.spec.short, step, expect)


# ---------------------------------------------------------------- static: leakage per input state
@bench("static")
def static(ctx: Ctx):
    v = ctx.vdd
    body, ctl, sts = "", "op\n", logic.leakage_states(ctx.spec)     # inputs (and released inouts) forced
    for k, st in enumerate(sts):
        body += f"vp{k} vp{k} 0 {v}\n"
        body += "".join(f"vi{k}_{p.lower()} n{k}_{p.lower()} 0 {v * st[p]}\n" for p in st)
        body += ngspice.instance(k, ctx.spec.name, ctx.ports, ctx.nets(k))
        srcs = [f"vp{k}"] + [f"vi{k}_{p.lower()}" for p in st if st[p]]
        ctl += f"let leak{k} = " + " + ".join(f"-{v}*i({s})" for s in srcs) + f"\nprint leak{k}\n"
    deck = ctx.header(f"gmin={D.LEAK_GMIN} abstol=1e-16") + body + f".control\n{ctl}.endc\n"

    def collect(r):
        leak = {logic.when(st): r[f"leak{k}"] * 1e9 for k, st in enumerate(sts)}      # W -> nW
        return {"leakage": leak}
    yield ctx.job("static", deck, "leakage", [f"leak{k}" for k in range(len(sts))]), collect


# ---------------------------------------------------------------- tie: DC levels under load
@bench("tie_dc")
def tie_dc(ctx: Ctx):
    v, f = ctx.vdd, ctx.spec.data["function"]
    want = {o: logic.evaluate(f[o], {}) for o in logic.outputs(ctx.spec)}
    nets = ctx.nets(0)
    body = f"vp0 vp0 0 {v}\n" + ngspice.instance(0, ctx.spec.name, ctx.ports, nets)
    ctl = "op\n"
    for o, val in want.items():
        body += f"rl_{o.lower()} {nets[o]} {'0' if val else 'vp0'} {D.TIE_LOAD_R:g}\n"
        ctl += f"let lvl_{o.lower()} = v({nets[o]})\nprint lvl_{o.lower()}\n"
    deck = ctx.header() + body + f".control\n{ctl}.endc\n"

    def collect(r):
        pins = {}
        for o, val in want.items():
            volts = r[f"lvl_{o.lower()}"]
            ok = volts >= D.TIE_HI_MIN * v if val else volts <= D.TIE_LO_MAX * v
            pins[o] = {"expected": val, "volts": volts, "passed": ok}
        if not all(p["passed"] for p in pins.values()):
            raise ToolError(ctx.spec.short, "tie_dc", f"{ctx.corner_name}: output level out of bounds {pins}")
        return {"dc_check": {"load": f"{D.TIE_LOAD_R:g} Ohm to the opposite rail on each output",
                             "limits": [D.TIE_HI_MIN, D.TIE_LO_MAX], "pins": pins}}
    yield ctx.job("tie_dc", deck, "tie_dc", [f"lvl_{o.lower()}" for o in want]), collect


# ---------------------------------------------------------------- combinational arcs
def arc_deck(ctx: Ctx, out, inp, entries, tag):
    """One deck holding an instance per entry (slew index i, load index j, side state), each driven by its own
    ramp (input rises at t1, falls at t2) with its own VPWR source; the output follows or inverts the input as
    the function gives for that side state. Returns (Job, parse, slews, loads); parse(results) gives, per
    entry, {cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power, rise_capacitance,
    fall_capacitance} in ns / pJ / pF."""
    v, spec = ctx.vdd, ctx.spec
    slews, loads = D.slew_axis(), D.load_axis(D.max_capacitance(spec, out, ctx.corner_name))
    W = D.EDGE_SETTLE[ctx.corner.process] + max(D.ramp(slews[i]) for i, _, _, _ in entries)
    t1, t2 = D.EDGE_START, D.EDGE_START + W
    body, ctl, expect = "", f"tran {D.ARC_TRAN_STEP} {t2 + W:g}n\n", []
    for k, (i, j, side, follows) in enumerate(entries):
        nets, r = ctx.nets(k), D.ramp(slews[i])
        body += f"vp{k} vp{k} 0 {v}\n"
        body += f"vin{k} {nets[inp]} 0 pwl(0 0 {t1:g}n 0 {t1 + r:.6g}n {v} {t2:g}n {v} {t2 + r:.6g}n 0)\n"
        body += "".join(f"vs{k}_{p.lower()} {nets[p]} 0 {v * side[p]}\n" for p in side)
        body += f"cl{k} {nets[out]} 0 {loads[j]:.6g}p\n"
        body += ngspice.instance(k, spec.name, ctx.ports, nets)
        for e, te, din in (("r", t1, "rise"), ("f", t2, "fall")):
            dout = din if follows else {"rise": "fall", "fall": "rise"}[din]
            lo, hi = (D.SLEW_LO * v, D.SLEW_HI * v) if dout == "rise" else (D.SLEW_HI * v, D.SLEW_LO * v)
            vi, vo, m = f"v({nets[inp]})", f"v({nets[out]})", f"m{k}{e}"
            ctl += (f"meas tran {m}d trig {vi} val={D.DELAY_TH * v:g} {din}=1 td={te:g}n "
                    f"targ {vo} val={D.DELAY_TH * v:g} {dout}=1 td={te:g}n\n"
                    f"meas tran {m}t trig {vo} val={lo:g} {dout}=1 td={te:g}n targ {vo} val={hi:g} {dout}=1 td={te:g}n\n"
                    f"meas tran {m}e integ i(vp{k}) from={te:g}n to={te + W:g}n\n"
                    f"meas tran {m}q integ i(vin{k}) from={te:g}n to={te + W:g}n\n"
                    f"meas tran {m}s find {vo} at={te + W - 0.001:g}n\n")
            expect += [f"{m}{x}" for x in "dteqs"]
    deck = ctx.header(D.ARC_TRAN_OPTIONS) + body + f".control\n{ctl}.endc\n"

    def parse(res):
        pts = []
        for k, (i, j, side, follows) in enumerate(entries):
            p = {}
            for e, din in (("r", "rise"), ("f", "fall")):
                dout = din if follows else {"rise": "fall", "fall": "rise"}[din]
                m = f"m{k}{e}"
                settled = res[f"{m}s"] if dout == "rise" else v - res[f"{m}s"]
                if abs(settled - v) > D.SETTLE_TOL * v:
                    raise ToolError(spec.short, "comb_timing", f"{ctx.corner_name} {inp}->{out} point {(i, j)} "
                                    f"side {logic.when(side)}: output not settled within the {W} ns window "
                                    f"({res[f'{m}s']:.3f} V)")
                p[f"cell_{dout}"] = res[f"{m}d"] * 1e9
                p[f"{dout}_transition"] = res[f"{m}t"] * 1e9
                p[f"{dout}_power"] = -res[f"{m}e"] * v * 1e12 - 0.5 * loads[j] * v * v
                p[f"{din}_capacitance"] = (-1 if din == "rise" else 1) * res[f"{m}q"] * 1e12 / v
            pts.append(p)
        return pts
    job = ctx.job(f"arc_{inp}_{out}{tag}", deck, f"comb_timing {inp}->{out}", expect)
    return job, parse, slews, loads


def arc_job(ctx: Ctx, arc, points, tag="", follows=None):
    """arc_deck for one side state: arc (out, inp, side, sense), points [(i, j)]. Returns (Job, parse, slews,
    loads, sense) with parse(results) -> {(i, j): values}. `follows`: whether the output moves with the input
    (default: from the output's function; given for a stored output, e.g. a latch's data arc)."""
    out, inp, side, sense = arc
    if follows is None:
        follows = logic.follows(ctx.spec.data["function"][out], side, inp) > 0
    job, parse, slews, loads = arc_deck(ctx, out, inp, [(i, j, side, follows) for i, j in points], tag)
    return job, lambda res: dict(zip(points, parse(res))), slews, loads, sense


TABLE_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
CAP_KEYS = ("rise_capacitance", "fall_capacitance")


def _worst(dicts, keys):
    """Key-wise max over `dicts` (definitions: the worst case where Liberty keeps one number)."""
    return {k: max(d[k] for d in dicts) for k in keys}


def _worst_tables(per_state):
    """{(i, j): worst values} over the full tables of several side states."""
    n = D.N_AXIS
    return {(i, j): _worst([sp[(i, j)] for sp in per_state], TABLE_KEYS) for i in range(n) for j in range(n)}


def case_screen(ctx: Ctx, case, tag=""):
    """Screening decks of an arc case (out, inp, sense, sides): every side state at every D.SCREEN_POINTS point,
    D.SCREEN_DECK instances a deck. Returns (jobs, parse) with parse([results]) -> [[values per point] per side]."""
    out, inp, sense, sides = case
    entries = [(i, j, s, sense == "positive_unate") for s in sides for i, j in D.SCREEN_POINTS]
    chunks = [entries[n:n + D.SCREEN_DECK] for n in range(0, len(entries), D.SCREEN_DECK)]
    decks = [arc_deck(ctx, out, inp, c, f"{tag}_scr{n}") for n, c in enumerate(chunks)]

    def parse(results):
        flat = [p for (_, pa, *_), r in zip(decks, results) for p in pa(r)]
        n = len(D.SCREEN_POINTS)
        return [flat[m * n:(m + 1) * n] for m in range(len(sides))]
    return [d[0] for d in decks], parse


def screen_choice(screened):
    """Indices of the side states to characterise in full: a smallest greedy cover such that, at every
    screening point and in every table, one of them is within D.SCREEN_TOL of the largest value screened."""
    n_pts = len(screened[0])
    need = {(q, k): max(s[q][k] for s in screened) for q in range(n_pts) for k in TABLE_KEYS}
    ok = lambda m, q, k: screened[m][q][k] >= need[(q, k)] - max(D.SCREEN_TOL[0] * abs(need[(q, k)]),
                                                                  D.SCREEN_TOL[1 if "power" not in k else 2])
    left, chosen = set(need), []
    while left:
        m = max(range(len(screened)), key=lambda m: (sum(ok(m, q, k) for q, k in left), -m))
        chosen.append(m)
        left = {(q, k) for q, k in left if not ok(m, q, k)}
    return sorted(chosen)


def _case_rows(ctx, case, m, tag):
    out, inp, sense, sides = case
    return [arc_deck(ctx, out, inp, [(i, j, sides[m], sense == "positive_unate") for j in range(D.N_AXIS)],
                      f"{tag}_n{m}_s{i}") for i in range(D.N_AXIS)]


def _case_jobs(ctx: Ctx, case):
    """(jobs, finish) of one arc case: finish(results) -> {"pts": {(i, j): worst values}, "cap": worst
    capacitances, "sides": [when of the states with full tables], "screened": number of states screened}.
    Up to D.ARC_FULL_STATES side states: full tables of each (plain decks, run in parallel). More: an
    Adaptive that screens all of them (case_screen) and then simulates full tables of the worst (screen_choice)."""
    out, inp, sense, sides = case
    tag = f"_{sense[:3]}"
    n = D.N_AXIS

    def row_pts(rows, results):
        return {(i, j): p for i, ((_, pa, *_), r) in enumerate(zip(rows, results)) for j, p in enumerate(pa(r))}

    if len(sides) <= D.ARC_FULL_STATES:
        rows = [_case_rows(ctx, case, m, tag) for m in range(len(sides))]
        jobs = [r[0] for rs in rows for r in rs]

        def finish(results):
            per = [row_pts(rs, results[m * n:(m + 1) * n]) for m, rs in enumerate(rows)]
            caps = [sp[D.CAP_POINT] for sp in per]
            return {"pts": _worst_tables(per), "cap": _worst(caps, CAP_KEYS), "sides": [logic.when(s) for s in sides],
                    "screened": len(sides)}
        return jobs, finish

    scr_jobs, scr_parse = case_screen(ctx, case, tag)

    def run(sim):
        screened = scr_parse([sim(j) for j in scr_jobs])
        chosen = screen_choice(screened)
        per = []
        for m in chosen:
            rows = _case_rows(ctx, case, m, tag)
            per.append(row_pts(rows, [sim(r[0]) for r in rows]))
        q = D.SCREEN_POINTS.index(D.CAP_POINT)
        caps = [s[q] for s in screened] + [sp[D.CAP_POINT] for sp in per]
        return {"pts": _worst_tables(per), "cap": _worst(caps, CAP_KEYS), "sides": [logic.when(sides[m]) for m in chosen],
                "screened": len(sides)}
    cost = len(scr_jobs) * D.SCREEN_DECK + 2 * n * n
    job = ngspice.Adaptive(f"{ctx.corner_name}__{ctx.spec.short}__arc_{inp}_{out}{tag}", ctx.spec.short,
                           f"comb_timing {inp}->{out}", run, cost=cost)
    return [job], lambda results: results[0]


@bench("comb_timing")
def comb_timing(ctx: Ctx):
    """Per arc (out, inp): its cases (logic.arc_cases: one per sense, each over its side states), tables the
    worst over the side states (definitions.py). One sense: one timing group keyed by the input; both senses
    (a non-unate arc): a positive_unate and a negative_unate group, as the kit writes its mux select arcs.
    Internal power (one group per related pin) and the input's capacitance: the worst over both senses."""
    by_arc = {}
    for case in logic.arc_cases(ctx.spec):
        by_arc.setdefault(case[:2], []).append(case)
    for (out, inp), cases in by_arc.items():
        parts = [_case_jobs(ctx, c) for c in cases]
        jobs = [j for js, _ in parts for j in js]

        def collect(results, parts=parts, cases=cases, out=out, inp=inp):
            done, at = [], 0
            for (js, finish) in parts:
                done.append(finish(results[at:at + len(js)]))
                at += len(js)
            slews, loads = D.slew_axis(), D.load_axis(D.max_capacitance(ctx.spec, out, ctx.corner_name))
            ax = {"index_1": slews, "index_2": loads}
            tab = lambda pts, key: [[pts[(i, j)][key] for j in range(D.N_AXIS)] for i in range(D.N_AXIS)]
            timing = {}
            for (_, _, sense, _), d in zip(cases, done):
                key = inp if len(cases) == 1 else f"{inp}:{sense}"
                timing[key] = {"related_pin": inp, "timing_sense": sense, "timing_type": "combinational", **ax,
                               **{t: tab(d["pts"], t) for t in TABLE_KEYS[:4]},
                               "side_states": d["sides"], "screened_states": d["screened"]}
            worst = {pt: _worst([d["pts"][pt] for d in done], TABLE_KEYS) for pt in done[0]["pts"]}
            cap = _worst([d["cap"] for d in done], CAP_KEYS)
            return {"pins": {inp: dict(cap),
                             out: {"max_capacitance": loads[-1], "timing": timing,
                                   "internal_power": {inp: {**ax, "rise_power": tab(worst, "rise_power"),
                                                            "fall_power": tab(worst, "fall_power")}}}}}
        yield jobs, collect


from . import sequential  # noqa: E402,F401  (registers the stored-cell and three-state benches)
