"""Benches of stored (ff, latch) and three-state cells, registered in benches.BENCHES.

  seq_static        leakage per reachable (input state, stored value): programmed in a transient, read at its end
  clk_to_q          ff: clock -> Q (rising_edge / falling_edge), clear -> Q (clear / preset);
                    latch: enable -> Q (rising_edge / falling_edge) and data -> Q (combinational, enable open),
                    with the data pin's rise/fall capacitance in that transparent state (CAP_POINT);
                    7x7 (related slew x Q load), internal power of Q per related pin; D settled CLK_Q_DATA_LEAD
                    (at least) before every measured clock / enable edge
  seq_pins          per input pin: rise/fall capacitance and internal power (power_inputs_1) on quiet states
                    (the stored value and every output unchanged), the largest over those states (each of
                    rise / fall capacitance and of the power per slew on its own)
  setup_hold        setup / hold (ff: *_rising|falling against the clock, latch: against the closing enable
                    edge), recovery / removal of clear and preset: 3x3 (related slew x constrained slew),
                    by bisection (definitions.SETUP_HOLD_PUSHOUT)
  min_pulse         min_pulse_width of the clock (high and low for a ff, the open level for a latch) and of
                    the clear / preset active level: 3 related slews, by bisection of the width of a pulse
                    that may be narrower than its ramps (Wave.pulse, definitions.MPW_*), the larger of the two
                    data values (each written over the opposite stored value)
  tristate          three_state_enable / three_state_disable arcs, internal power per `when` of the data pin,
                    enable pin capacitance

Every instance of a stored cell starts with a programming sequence (logic.program) at PROG_SLEW; the
measured events follow. Bisections run as `ngspice.Adaptive` jobs: each round one deck of BISECT_POINTS
instances at offsets inside the current bracket, rounds until the bracket is at most BISECT_RES wide.
"""
from __future__ import annotations
from .. import ngspice
from ..tools import ToolError
from . import definitions as D, logic
from .benches import bench, Ctx, arc_job


# ---------------------------------------------------------------- stimulus
class Wave:
    """PWL of one input: (time ns, level 0/1); `to(t50, level, slew)` ramps so that the 50 % point is t50."""

    def __init__(self, level):
        self.pts = [(0.0, level)]

    @property
    def level(self):
        return self.pts[-1][1]

    def to(self, t50, level, slew):
        if level == self.level:
            return
        r = D.ramp(slew)
        t0 = t50 - r / 2
        if t0 < self.pts[-1][0] - 1e-9:
            raise ValueError(f"wave event at {t0:.4f} ns before the previous one at {self.pts[-1][0]:.4f} ns")
        self.pts += [(t0, self.level), (t0 + r, level)]

    def pulse(self, t50, width, level, slew):
        """A pulse towards `level` and back whose edges both have the slope of `slew` (20-80 % time, 0-100 %
        ramp r = D.ramp(slew)), the first edge crossing 50 % at t50 and the second at t50 + width (width
        50 %-50 %). For width > r: two full ramps with a flat top; below r the ramps meet at t50 + width / 2
        and the pulse is a truncated triangle whose peak is min(VDD, VDD/2 + VDD * width / (2 r)) from the
        rest level (definitions.MPW_*). width <= 0: the peak would not pass 50 %, no pulse is drawn."""
        base = self.level
        if level == base:
            raise ValueError(f"pulse to {level} from the same level")
        if width <= 0:
            return
        r = D.ramp(slew)
        t0 = t50 - r / 2
        if t0 < self.pts[-1][0] - 1e-9:
            raise ValueError(f"wave event at {t0:.4f} ns before the previous one at {self.pts[-1][0]:.4f} ns")
        # a flat top shorter than 1 ps is drawn as the triangle with its peak clipped to the level (edges within
        # 0.25 ps of the exact ones), so that no two PWL points come closer than the printed time resolution
        if width > r + 1e-3:
            self.pts += [(t0, base), (t0 + r, level), (t50 + width - r / 2, level), (t50 + width + r / 2, base)]
        else:
            frac = min(1.0, 0.5 + width / (2 * r))          # the share of the swing the peak reaches
            self.pts += [(t0, base), (t50 + width / 2, base + (level - base) * frac), (t50 + width + r / 2, base)]

    def pwl(self, vdd):
        return "pwl(" + " ".join(f"{t:.6g}n {vdd * b:g}" for t, b in self.pts) + ")"


def programmed(seq, ins, q, t0=0.0, step=D.PROG_STEP):
    """Waves of every input after programming `q` (logic.program) with edges every `step` ns from t0, and the
    time at which the programming is over. Pins outside the storage group start (and stay) at 0."""
    steps = logic.program(seq, q)
    waves = {p: Wave(steps[0].get(p, 0)) for p in ins}
    t = t0 + D.PROG_STEP / 2
    for st in steps[1:]:
        for p, lvl in st.items():
            waves[p].to(t, lvl, D.PROG_SLEW)
        t += step
    return waves, t


class Deck:
    """Instances of one cell, each with its own supply source vp<k>; measurements collected for a .control."""

    def __init__(self, ctx: Ctx):
        self.ctx, self.body, self.ctl, self.expect = ctx, "", "", []

    def instance(self, k, waves, load=None, pulls=()):
        """waves {pin: Wave}; load pF on every output; pulls [(pin, ohms, 0|1 rail)]. Returns the nets."""
        ctx, v = self.ctx, self.ctx.vdd
        nets = ctx.nets(k)
        self.body += f"vp{k} vp{k} 0 {v}\n"
        for p, w in waves.items():
            self.body += f"vi{k}_{p.lower()} {nets[p]} 0 {w.pwl(v)}\n"
        if load is not None:
            for o in logic.outputs(ctx.spec):
                self.body += f"cl{k}_{o.lower()} {nets[o]} 0 {load:.6g}p\n"
        for n, (p, ohms, rail) in enumerate(pulls):
            self.body += f"rp{k}_{n} {nets[p]} {f'vp{k}' if rail else '0'} {ohms:g}\n"
        self.body += ngspice.instance(k, ctx.spec.name, ctx.ports, nets)
        return nets

    def meas(self, line, name, required=True):
        self.ctl += f"meas tran {name} {line}\n"
        if required:
            self.expect.append(name)

    def job(self, name, tstop, options="", step=D.TRAN_STEP):
        ctx = self.ctx
        deck = (ctx.header(" ".join(x for x in (D.TRAN_OPTIONS, options) if x)) + self.body +
                f".control\ntran {step} {tstop:g}n\n{self.ctl}.endc\n")
        return ctx.job(name, deck, name.split("_")[0], self.expect)


def _dirs(level):
    return "rise" if level else "fall"


def _settle_check(ctx, res, name, level, what):
    v = ctx.vdd
    got = res[name]
    if abs(got - v * level) > D.SETTLE_TOL * v:
        raise ToolError(ctx.spec.short, what, f"{ctx.corner_name}: output not at {level} ({got:.3f} V) in "
                        f"{name}: window too short or the cell does not store as described")


def _proc(ctx, table):
    return table[ctx.corner.process]


# ---------------------------------------------------------------- leakage with stored state
@bench("seq_static")
def seq_static(ctx: Ctx):
    """Leakage per reachable (input state, q), two ngspice runs: (1) a transient programs q and applies the
    state (clock, then data, then clear / preset) and reads every node of every instance at its end; (2) a DC
    operating point with the inputs at that state and every node .nodeset to (1)'s value -- a transient
    cannot settle the stack nodes that charge through leakage (ms), the DC solution does -- with gmin and
    abstol lowered as in `static`. Leakage = power from VPWR and the high inputs; the output must still
    show the stored value."""
    spec, v = ctx.spec, ctx.vdd
    seq, ins = logic.describe(spec), logic.inputs(spec)
    sts = logic.storage_states(spec)
    inner = ngspice.internal_nodes(ctx.netlist, spec.name)
    dk = Deck(ctx)
    t_end = 0.0
    for k, (st, q) in enumerate(sts):
        waves, t = _reach(seq, ins, q, st, 0)
        dk.instance(k, waves)
        t_end = max(t_end, t)
    t_end += D.PROG_STEP
    nodes = {k: [f"x{k}.{n}" for n in inner] + list(ctx.nets(k).values()) for k in range(len(sts))}
    nodes = {k: [n for n in dict.fromkeys(ns) if n != "0" and not n.startswith("vp")] for k, ns in nodes.items()}
    for k, ns in nodes.items():
        for m, n in enumerate(ns):
            dk.meas(f"find v({n}) at={t_end:g}n", f"n{k}_{m}")
    tran = dk.job("seq_static_tran", t_end + 0.1)

    def run(sim):
        r1 = sim(tran)
        body, ctl, expect = "", "op\n", []
        for k, (st, q) in enumerate(sts):
            nets = ctx.nets(k)
            body += f"vp{k} vp{k} 0 {v}\n"
            body += "".join(f"vi{k}_{p.lower()} {nets[p]} 0 {v * st[p]}\n" for p in ins)
            body += ngspice.instance(k, spec.name, ctx.ports, nets)
            body += ".nodeset " + " ".join(f"v({n})={r1[f'n{k}_{m}']:.6g}" for m, n in enumerate(nodes[k])) + "\n"
            srcs = [f"vp{k}"] + [f"vi{k}_{p.lower()}" for p in ins if st[p]]
            ctl += f"let leak{k} = " + " + ".join(f"-{v}*i({x})" for x in srcs) + f"\nprint leak{k}\n"
            ctl += f"let lq{k} = v({nets[seq.out]})\nprint lq{k}\n"
            expect += [f"leak{k}", f"lq{k}"]
        deck = ctx.header(f"gmin={D.LEAK_GMIN} abstol=1e-16") + body + f".control\n{ctl}.endc\n"
        return sim(ctx.job("seq_static_op", deck, "leakage", expect))

    def collect(r):
        leak = {}
        for k, (st, q) in enumerate(sts):
            _settle_check(ctx, r, f"lq{k}", logic.out_value(seq, q), "seq_static")
            leak[logic.when({**st, seq.out: logic.out_value(seq, q)})] = r[f"leak{k}"] * 1e9      # W -> nW
        return {"leakage": leak}
    yield ngspice.Adaptive(f"{ctx.corner_name}__{spec.short}__seq_static", spec.short, "leakage", run, cost=50), collect


# ---------------------------------------------------------------- arcs to the stored output
def _edge_arc_job(ctx, rel, points, tag, kind, slews=None, loads=None):
    """Deck of instances at (slew i, load j) points. kind 'edge': ff clock / latch enable opening captures
    data 1 then data 0 (Q rise then fall), D changing (50 %) at least the lead max(CLK_Q_DATA_LEAD, the
    corner's EDGE_SETTLE) before each of the two clock edges (50 %), far outside any setup window, so that the
    delay is the settled one; 'clear' / 'preset': the async pin asserts after q was programmed to the other
    value (one edge). Returns (job, parse, slews, loads) (parse like benches.arc_job's). `slews` / `loads`:
    axes other than the Liberty tables' (reports, e.g. flopmux.release1)."""
    spec, v, seq = ctx.spec, ctx.vdd, logic.describe(ctx.spec)
    ins, out = logic.inputs(spec), seq.out
    slews = list(slews) if slews is not None else D.slew_axis()
    loads = list(loads) if loads is not None else D.load_axis(D.max_capacitance(spec, out, ctx.corner_name))
    W = _proc(ctx, D.EDGE_SETTLE) + max(D.ramp(slews[i]) for i, _ in points)
    dk, edges = Deck(ctx), []          # edges: (k, t_start, din, q_after)
    for k, (i, j) in enumerate(points):
        s = slews[i]
        prog = _proc(ctx, D.EDGE_SETTLE) / 2           # the output may carry the table's largest load
        if kind == "edge":
            r = D.ramp(s)
            lead = max(D.CLK_Q_DATA_LEAD, _proc(ctx, D.EDGE_SETTLE))     # D 50 % -> clock 50 %
            waves, t = programmed(seq, ins, 0, step=prog)
            dat, clk = waves[seq.data], waves[rel]
            act = int(seq.clock_high)
            td = t + D.PROG_STEP / 2
            dat.to(td, 1, D.PROG_SLEW)
            t1 = max(t + _proc(ctx, D.EDGE_SETTLE), td + lead - r / 2)   # programming transition settled, D lead
            clk.to(t1 + r / 2, act, s)
            edges.append((k, t1, _dirs(act), 1))
            t = t1 + W
            clk.to(t + r / 2, 1 - act, s)                                 # back idle: not in any window
            td = t + r + D.PROG_STEP
            dat.to(td, 0, D.PROG_SLEW)
            t2 = td + lead - r / 2
            clk.to(t2 + r / 2, act, s)
            edges.append((k, t2, _dirs(act), 0))
        else:
            pin, lvl = seq.clear if kind == "clear" else seq.preset
            qv = 0 if kind == "clear" else 1
            waves, t = programmed(seq, ins, 1 - qv, step=prog)
            t1 = t + _proc(ctx, D.EDGE_SETTLE)
            waves[pin].to(t1 + D.ramp(s) / 2, lvl, s)
            edges.append((k, t1, _dirs(lvl), qv))
        dk.instance(k, waves, load=loads[j])
    tstop = max(t for _, t, _, _ in edges) + W
    for k, t, din, qa in edges:
        nets, m = ctx.nets(k), f"m{k}_{int(t * 1000)}"
        lvl = logic.out_value(seq, qa)
        dout = _dirs(lvl)
        lo, hi = (D.SLEW_LO * v, D.SLEW_HI * v) if dout == "rise" else (D.SLEW_HI * v, D.SLEW_LO * v)
        vi, vo = f"v({nets[rel]})", f"v({nets[out]})"
        dk.meas(f"find {vo} at={t - 0.001:g}n", f"{m}b")
        dk.meas(f"trig {vi} val={D.DELAY_TH * v:g} {din}=1 td={t:g}n targ {vo} val={D.DELAY_TH * v:g} {dout}=1 "
                f"td={t:g}n", f"{m}d", required=False)            # checked in parse, after the levels
        dk.meas(f"trig {vo} val={lo:g} {dout}=1 td={t:g}n targ {vo} val={hi:g} {dout}=1 td={t:g}n", f"{m}t",
                required=False)
        dk.meas(f"integ i(vp{k}) from={t:g}n to={t + W:g}n", f"{m}e")
        dk.meas(f"find {vo} at={t + W - 0.001:g}n", f"{m}s")
    job = dk.job(f"{kind}_{rel}_{seq.out}{tag}", tstop)

    def parse(res):
        pts = {}
        for k, t, din, qa in edges:
            i, j = points[k]
            m, lvl = f"m{k}_{int(t * 1000)}", logic.out_value(seq, qa)
            dout = _dirs(lvl)
            _settle_check(ctx, res, f"{m}b", 1 - lvl, f"{kind} {rel}->{out}")
            _settle_check(ctx, res, f"{m}s", lvl, f"{kind} {rel}->{out}")
            if f"{m}d" not in res or f"{m}t" not in res:
                raise ToolError(spec.short, f"{kind} {rel}->{out}", f"{ctx.corner_name}: point {(i, j)}: delay or "
                                f"transition not measured (see {job.name}.log)")
            p = pts.setdefault((i, j), {})
            p[f"cell_{dout}"] = res[f"{m}d"] * 1e9
            p[f"{dout}_transition"] = res[f"{m}t"] * 1e9
            p[f"{dout}_power"] = -res[f"{m}e"] * v * 1e12 - 0.5 * loads[j] * v * v
        return pts
    return job, parse, slews, loads


def _tables(pts, keys):
    n = D.N_AXIS
    return {k: [[pts[(i, j)][k] for j in range(n)] for i in range(n)] for k in keys}


@bench("clk_to_q")
def clk_to_q(ctx: Ctx):
    spec = ctx.spec
    seq = logic.describe(spec)
    arcs = [(seq.clock, "edge")]
    arcs += [(seq.clear[0], "clear")] if seq.clear else []
    arcs += [(seq.preset[0], "preset")] if seq.preset else []
    for rel, kind in arcs:
        rows = [_edge_arc_job(ctx, rel, [(i, j) for j in range(D.N_AXIS)], f"_s{i}", kind) for i in range(D.N_AXIS)]

        def collect(results, rows=rows, rel=rel, kind=kind):
            pts = {}
            for (_, parse, *_), res in zip(rows, results):
                for key, p in parse(res).items():
                    pts.setdefault(key, {}).update(p)
            ax = {"index_1": rows[0][2], "index_2": rows[0][3]}
            if kind == "edge":
                tt = ("rising_edge" if seq.clock_high else "falling_edge")
                t = {"timing_sense": "non_unate", "timing_type": tt,
                     **_tables(pts, ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))}
                pw = _tables(pts, ("rise_power", "fall_power"))
            else:
                d = "fall" if logic.out_value(seq, 0 if kind == "clear" else 1) == 0 else "rise"
                lvl = (seq.clear if kind == "clear" else seq.preset)[1]
                t = {"timing_sense": "positive_unate" if (lvl == 0) == (d == "fall") else "negative_unate",
                     "timing_type": kind, **_tables(pts, (f"cell_{d}", f"{d}_transition"))}
                pw = _tables(pts, (f"{d}_power",))
            return {"pins": {seq.out: {"timing": {rel: {**ax, **t}}, "internal_power": {rel: {**ax, **pw}}}}}
        yield [r[0] for r in rows], collect
    if seq.kind == "latch":                   # data -> Q while the latch is open: a combinational arc
        side = {**logic.inactive(seq), seq.clock: int(seq.clock_high)}      # open, clear / preset released
        arc = (seq.out, seq.data, side, "negative_unate" if seq.out_inv else "positive_unate")
        rows = [arc_job(ctx, arc, [(i, j) for j in range(D.N_AXIS)], tag=f"_s{i}", follows=not seq.out_inv)
                for i in range(D.N_AXIS)]

        def collect_d(results, rows=rows, arc=arc):
            pts = {}
            for (_, parse, *_), res in zip(rows, results):
                pts.update(parse(res))
            ax = {"index_1": rows[0][2], "index_2": rows[0][3]}
            cap = pts[D.CAP_POINT]        # the data pin while the latch is transparent (seq_pins: closed)
            return {"pins": {seq.out: {
                "timing": {seq.data: {**ax, "timing_sense": arc[3], "timing_type": "combinational",
                                      **_tables(pts, ("cell_rise", "cell_fall", "rise_transition",
                                                      "fall_transition"))}},
                "internal_power": {seq.data: {**ax, **_tables(pts, ("rise_power", "fall_power"))}}},
                seq.data: {"rise_capacitance": cap["rise_capacitance"],
                           "fall_capacitance": cap["fall_capacitance"]}}}
        yield [r[0] for r in rows], collect_d


# ---------------------------------------------------------------- input pins: capacitance and internal power
def quiet_states(spec, pin):
    """[(other inputs, q)] in which `pin` rising then falling leaves q (and so every output) unchanged."""
    seq, ins = logic.describe(spec), logic.inputs(spec)
    others = [p for p in ins if p != pin]
    out = []
    for st in logic.states(others):
        for q in (0, 1):
            a, b = {**st, pin: 0}, {**st, pin: 1}
            if (logic.seq_next(seq, q, a, a) == q and logic.seq_next(seq, q, a, b) == q
                    and logic.seq_next(seq, q, b, a) == q):
                out.append((st, q))
    return out


def _reach(seq, ins, q, state, t):
    """Waves programmed to q, then moved to `state` (clock, data, others) from time t (after programming)."""
    waves, t = programmed(seq, ins, q)
    for p in [seq.clock, seq.data] + [p for p in ins if p not in (seq.clock, seq.data)]:
        if p in state:
            waves[p].to(t, state[p], D.PROG_SLEW)
            t += D.PROG_STEP / 2
    return waves, t


@bench("seq_pins")
def seq_pins(ctx: Ctx):
    """Per input pin and quiet state (one deck each, 7 slews): the pin rises then falls; energy from VPWR and
    charge from the pin's source over each edge window; the output must not move. Stored: the largest over
    the quiet states, separately for rise / fall capacitance (at CAP_POINT's slew) and for rise / fall internal
    power at each slew (where Liberty keeps one number it holds the worst case). A latch's data pin also sees
    its transparent state, which is not quiet: clk_to_q's data -> Q arc gives that capacitance."""
    spec, v = ctx.spec, ctx.vdd
    seq, ins = logic.describe(spec), logic.inputs(spec)
    slews = D.slew_axis()
    W = D.INPUT_SETTLE + max(D.ramp(s) for s in slews)
    for pin in ins:
        qs = quiet_states(spec, pin)
        if not qs:
            continue
        jobs = []
        for n, (st, q) in enumerate(qs):
            dk, tstop = Deck(ctx), 0
            for k, s in enumerate(slews):
                waves, t = _reach(seq, ins, q, {**st, pin: 0}, 0)
                t1 = t + D.PROG_STEP
                waves[pin].to(t1 + D.ramp(s) / 2, 1, s)
                t2 = t1 + W
                waves[pin].to(t2 + D.ramp(s) / 2, 0, s)
                dk.instance(k, waves, load=D.FUNC_LOAD)
                tstop = max(tstop, t2 + W)
                for e, te in (("r", t1), ("f", t2)):
                    dk.meas(f"integ i(vp{k}) from={te:g}n to={te + W:g}n", f"p{k}{e}e")
                    dk.meas(f"integ i(vi{k}_{pin.lower()}) from={te:g}n to={te + W:g}n", f"p{k}{e}q")
                dk.meas(f"max v({ctx.nets(k)[seq.out]}) from={t1:g}n to={t2 + W:g}n", f"p{k}hi")
                dk.meas(f"min v({ctx.nets(k)[seq.out]}) from={t1:g}n to={t2 + W:g}n", f"p{k}lo")
            jobs.append(dk.job(f"pins_{pin}_{n}", tstop + 0.1))

        def collect(results, pin=pin, qs=qs):
            # the worst case over the quiet states: per slew and key the largest value of any state
            acc = {key: [None] * len(slews) for key in ("rise_power", "fall_power", "rise_cap", "fall_cap")}
            for r, (st, q) in zip(results, qs):
                lvl = logic.out_value(seq, q)
                for k in range(len(slews)):
                    for x in (r[f"p{k}hi"], r[f"p{k}lo"]):
                        if abs(x - v * lvl) > D.FUNC_VIL * v:
                            raise ToolError(spec.short, "seq_pins", f"{ctx.corner_name}: output moved ({x:.3f} V) "
                                            f"while {pin} toggled in state {st}, q={q}, where it should not")
                    for key, x in (("rise_power", -r[f"p{k}re"] * v * 1e12), ("fall_power", -r[f"p{k}fe"] * v * 1e12),
                                   ("rise_cap", -r[f"p{k}rq"] * 1e12 / v), ("fall_cap", r[f"p{k}fq"] * 1e12 / v)):
                        acc[key][k] = x if acc[key][k] is None else max(acc[key][k], x)
            ci = D.CAP_POINT[0]
            return {"pins": {pin: {"rise_capacitance": acc["rise_cap"][ci], "fall_capacitance": acc["fall_cap"][ci],
                                   "internal_power": {"": {"index_1": slews, "rise_power": acc["rise_power"],
                                                           "fall_power": acc["fall_power"]}}}}}
        yield jobs, collect


# ---------------------------------------------------------------- bisection
class Probe:
    """One kind of pass/fail experiment at an offset (ns, larger = safer). `place(dk, k, offset, lo, hi)` adds
    instance k and its measurements to a deck whose offsets span [lo, hi] and returns the deck's stop time;
    `judge(res, k)` -> (passed, delay or None). A reference instance (offset = `relaxed`) gives the
    unstressed delay; a candidate passes when it stores the right value, the output never crossed 50 % the
    wrong way, and (when a delay is measured) delay <= (1 + SETUP_HOLD_PUSHOUT) * reference."""

    def __init__(self, ctx, name, build, relaxed, lo, hi):
        self.ctx, self.name, self.build, self.relaxed = ctx, name, build, relaxed
        self.lo, self.hi = lo, hi

    def deck(self, offsets, tag):
        dk = Deck(self.ctx)
        lo, hi = min(offsets), max(offsets)
        tstop, judges = 0, []
        for k, o in enumerate(offsets):
            t, judge = self.build(dk, k, o, lo, hi)
            tstop = max(tstop, t)
            judges.append(judge)
        return dk.job(f"{self.name}_{tag}", tstop, step=D.BISECT_TRAN_STEP), judges

    def run(self, sim):
        """Bisection by rounds; returns (smallest passing offset ns, the rounds' record [(offset, passed,
        delay)]). Round 0 spans [lo, hi] end to end (widened up to BISECT_WIDEN times while no failure /
        no pass above the failures is seen); later rounds put BISECT_POINTS offsets inside the bracket."""
        lo, hi, ref, rec = self.lo, self.hi, None, []
        n = D.BISECT_POINTS
        offs = [lo + (hi - lo) * m / (n - 1) for m in range(n)]
        widen = 0
        for rnd in range(D.BISECT_MAX_ROUNDS + D.BISECT_WIDEN):
            with_ref = ref is None
            job, judges = self.deck(offs + ([self.relaxed] if with_ref else []), f"r{rnd}")
            res = sim(job)
            if with_ref:
                ok, ref = judges[-1](res, None)
                if not ok or (ref is None and judges[-1].delay):
                    raise ToolError(self.ctx.spec.short, self.name,
                                    f"{self.ctx.corner_name}: the relaxed reference ({self.relaxed:.3f} ns) fails")
            verdict = [judges[m](res, ref) for m in range(len(offs))]
            rec.append([(o, ok, d) for o, (ok, d) in zip(offs, verdict)])
            fails = [o for o, (ok, _) in zip(offs, verdict) if not ok]
            passes = [o for o, (ok, _) in zip(offs, verdict) if ok]
            if rnd == widen:                          # still bracketing
                span = hi - lo
                if (not fails or not [o for o in passes if o > max(fails)]) and widen < D.BISECT_WIDEN:
                    widen += 1
                    # upwards never past the relaxed offset: the reference passed there, and a larger
                    # offset would move the constrained edge before the deck's event origin
                    lo, hi = (lo - span, lo) if not fails else (hi, min(hi + span, self.relaxed))
                    offs = [lo + (hi - lo) * m / (n - 1) for m in range(n)]
                    continue
                if not fails or not [o for o in passes if o > max(fails)]:
                    raise ToolError(self.ctx.spec.short, self.name, f"{self.ctx.corner_name}: no pass/fail "
                                    f"bracket in [{self.lo:.3f}, {self.hi:.3f}] ns widened {widen} times")
            else:
                fails = fails + [lo]
                passes = passes + [hi]
            f = max(fails)
            p = min(o for o in passes if o > f)
            lo, hi = f, p
            if hi - lo <= D.BISECT_RES:
                return hi, rec
            offs = [lo + (hi - lo) * (m + 1) / (n + 1) for m in range(n)]
        raise ToolError(self.ctx.spec.short, self.name, f"{self.ctx.corner_name}: bisection did not converge")


    def verdicts(self, sim, offsets, tag="check"):
        """Re-simulate `offsets` (one deck, with the relaxed reference): [(offset, passed, delay, ref)]."""
        job, judges = self.deck(list(offsets) + [self.relaxed], tag)
        res = sim(job)
        ok, ref = judges[-1](res, None)
        if not ok:
            raise ToolError(self.ctx.spec.short, self.name, f"{self.ctx.corner_name}: relaxed reference fails")
        return [(o, *judges[m](res, ref), ref) for m, o in enumerate(offsets)]


class _Judge:
    def __init__(self, fn, delay):
        self.fn, self.delay = fn, delay

    def __call__(self, res, ref):
        return self.fn(res, ref)


def _experiment(ctx, dk, k, q0, setup_state, events, trig, expect, t_ready):
    """Instance k: programmed to q0, inputs moved to setup_state, then `events` [(t50, pin, level, slew)] or
    pulses [(t50, pin, level, slew, width)] (Wave.pulse: to `level` and back, 50 %-50 % width) (times relative
    to t_ready). trig (pin, level, t_after) of the delay measurement or None; expect: q after the events.
    Returns (tstop, judge)."""
    spec, v, seq = ctx.spec, ctx.vdd, logic.describe(ctx.spec)
    ins, out = logic.inputs(spec), seq.out
    waves, t = _reach(seq, ins, q0, setup_state, 0)
    # the origin moves later when an event (a widened bisection offset) would start before the programming ends
    first = min(e[0] - D.ramp(e[3]) / 2 for e in events)
    t0 = max(t, t_ready, t - first)
    for e in sorted(events, key=lambda e: e[0]):
        t50, pin, lvl, s = e[:4]
        if len(e) > 4:
            waves[pin].pulse(t0 + t50, e[4], lvl, s)
        else:
            waves[pin].to(t0 + t50, lvl, s)
    dk.instance(k, waves, load=D.CONSTRAINT_LOAD)
    end = t0 + max(e[0] + (max(e[4], 0.0) if len(e) > 4 else 0.0) + D.ramp(e[3]) / 2 for e in events) + \
        _proc(ctx, D.CONSTRAINT_SETTLE)
    nets = ctx.nets(k)
    lvl = logic.out_value(seq, expect)
    vo = f"v({nets[out]})"
    dk.meas(f"find {vo} at={end - 0.001:g}n", f"c{k}s")
    changes = logic.out_value(seq, q0) != lvl
    if changes:
        pin, plv, ta = trig
        dk.meas(f"trig v({nets[pin]}) val={D.DELAY_TH * v:g} {_dirs(plv)}=1 td={t0 + ta:g}n "
                f"targ {vo} val={D.DELAY_TH * v:g} {_dirs(lvl)}=1 td={t0 + ta:g}n", f"c{k}d", required=False)
    else:
        dk.meas(f"{'max' if lvl == 0 else 'min'} {vo} from={t0 + min(0.0, first):g}n to={end - 0.001:g}n", f"c{k}x")

    def judge(res, ref):
        if abs(res[f"c{k}s"] - v * lvl) > D.FUNC_VIL * v:
            return False, None
        if not changes:
            return abs(res[f"c{k}x"] - v * lvl) < D.DELAY_TH * v, None
        d = res.get(f"c{k}d")
        if d is None or d <= 0:
            return False, None
        return (ref is None or d <= (1 + D.SETUP_HOLD_PUSHOUT) * ref), d
    return end, _Judge(judge, changes)


def _lead(lead, lo, hi, slew):
    """Event origin of a constraint deck whose offsets span [lo, hi]: `lead`, moved later when the span was
    widened so far that the earliest data edge (at lead - hi, or lead + lo for a negative hold offset) would
    come before the programmed state is reached."""
    room = D.ramp(slew) / 2 + 0.1
    return max(lead, hi + room, -lo + room)


def constraint_probes(ctx, axis=None):
    """[(pin, timing_type, 'rise'|'fall' of the constrained pin, i, j, Probe)] for the 3x3 tables, and
    [(pin, 'rise'|'fall' pulse level, i, data value, Probe)] for min_pulse_width: per pulse and slew one probe
    for each data value (1, 0), the cell holding the opposite value before the pulse (min_pulse keeps the
    larger). A pulse is Wave.pulse: width 50 %-50 %, both edges at the table slew's slope, a truncated triangle
    below the 0-100 % ramp (definitions.MPW_*); bisected from MPW_WIDTH_LO up, no floor at the ramp. `axis`:
    slews other than CONSTRAINT_AXIS (reports, e.g. flopmux.release1)."""
    spec = ctx.spec
    seq, ins = logic.describe(spec), logic.inputs(spec)
    sl = tuple(axis) if axis is not None else D.CONSTRAINT_AXIS
    act = int(seq.clock_high)
    # ff: against the capturing edge; latch: against the closing edge of the enable
    edge = ("rising" if act else "falling") if seq.kind == "ff" else ("falling" if act else "rising")
    out, mpw = [], []
    base = {p: v for p, v in logic.inactive(seq).items()}
    for i, sc in enumerate(sl):                   # related (clock) slew
        rc = D.ramp(sc)
        for j, sd in enumerate(sl):               # constrained slew
            rd = D.ramp(sd)
            span_lo, span_hi = -max(rc, rd) / 2 - 0.4, max(rc, rd) / 2 + 0.5
            relaxed = (rc + rd) / 2 + D.RELAXED_MARGIN
            lead = relaxed + rd / 2 + 0.1                   # event origin: room for the earliest data edge
            for dval in (1, 0):
                if seq.kind == "ff":
                    ck = seq.clock
                    # setup: data changes to dval `o` before the capturing edge; Q must take dval
                    def setup(dk, k, o, lo, hi, dval=dval, sc=sc, sd=sd, lead=lead):
                        lead = _lead(lead, lo, hi, sd)
                        st = {**base, seq.data: 1 - dval}
                        ev = [(lead - o, seq.data, dval, sd), (lead, ck, act, sc)]
                        return _experiment(ctx, dk, k, 1 - dval, st, ev, (ck, act, lead - D.ramp(sc)), dval, 0)
                    # hold: capturing edge with data = 1 - dval, data goes to dval `o` after it; Q must take 1-dval
                    def hold(dk, k, o, lo, hi, dval=dval, sc=sc, sd=sd, lead=lead):
                        lead = _lead(lead, lo, hi, sd)
                        st = {**base, seq.data: 1 - dval}
                        ev = [(lead + o, seq.data, dval, sd), (lead, ck, act, sc)]
                        return _experiment(ctx, dk, k, dval, st, ev, (ck, act, lead - D.ramp(sc)), 1 - dval, 0)
                else:
                    ck = seq.clock
                    # latch setup (closing edge): open latch, data changes `o` before it closes; Q must keep dval
                    def setup(dk, k, o, lo, hi, dval=dval, sc=sc, sd=sd, lead=lead):
                        lead = _lead(lead, lo, hi, sd)
                        st = {**base, seq.clock: act, seq.data: 1 - dval}
                        ev = [(lead - o, seq.data, dval, sd), (lead, ck, 1 - act, sc)]
                        return _experiment(ctx, dk, k, 1 - dval, st, ev,
                                           (seq.data, dval, lead - o - D.ramp(sd)), dval, 0)
                    # latch hold: data changes `o` after the closing edge; Q must keep 1 - dval
                    def hold(dk, k, o, lo, hi, dval=dval, sc=sc, sd=sd, lead=lead):
                        lead = _lead(lead, lo, hi, sd)
                        st = {**base, seq.clock: act, seq.data: 1 - dval}
                        ev = [(lead + o, seq.data, dval, sd), (lead, ck, 1 - act, sc)]
                        return _experiment(ctx, dk, k, 1 - dval, st, ev, None, 1 - dval, 0)
                d = _dirs(dval)
                out.append((seq.data, f"setup_{edge}", d, i, j,
                            Probe(ctx, f"setup_{seq.data}{d}_{i}{j}", setup, relaxed, span_lo, span_hi)))
                out.append((seq.data, f"hold_{edge}", d, i, j,
                            Probe(ctx, f"hold_{seq.data}{d}_{i}{j}", hold, relaxed, span_lo, span_hi)))
            for pl, kind in ((seq.clear, 0), (seq.preset, 1)):
                if not pl or seq.kind != "ff":
                    continue
                pin, alv = pl
                ck, rel_lvl = seq.clock, 1 - alv        # release edge of the async pin
                dv = 1 - kind                           # data that the released cell captures

                def recovery(dk, k, o, lo, hi, pin=pin, alv=alv, dv=dv, sc=sc, sd=sd, lead=lead, kind=kind):
                    lead = _lead(lead, lo, hi, sd)
                    st = {**base, seq.data: dv, pin: alv}
                    ev = [(lead - o, pin, 1 - alv, sd), (lead, ck, act, sc)]
                    return _experiment(ctx, dk, k, kind, st, ev, (ck, act, lead - D.ramp(sc)), dv, 0)

                def removal(dk, k, o, lo, hi, pin=pin, alv=alv, dv=dv, sc=sc, sd=sd, lead=lead, kind=kind):
                    lead = _lead(lead, lo, hi, sd)
                    st = {**base, seq.data: dv, pin: alv}
                    ev = [(lead + o, pin, 1 - alv, sd), (lead, ck, act, sc)]
                    return _experiment(ctx, dk, k, kind, st, ev, None, kind, 0)
                d = _dirs(1 - alv)
                out.append((pin, f"recovery_{edge}", d, i, j,
                            Probe(ctx, f"recovery_{pin}_{i}{j}", recovery, relaxed, span_lo, span_hi)))
                out.append((pin, f"removal_{edge}", d, i, j,
                            Probe(ctx, f"removal_{pin}_{i}{j}", removal, relaxed, span_lo, span_hi)))
    for i, s in enumerate(sl):
        r = D.ramp(s)
        # pulse of `pin` at `lvl` lasting w (50 %-50 %, Wave.pulse: both edges at the slope of s, a truncated
        # triangle below the ramp r), for both data values dval with the cell programmed to the opposite value
        # first, so that the pulse must write (capture / force) a new value; a pulse whose peak does not switch
        # the cell leaves q as it was and fails. Searched from MPW_WIDTH_LO, well below r (no ramp floor).
        pulses = [(seq.clock, act)] + ([(seq.clock, 1 - act)] if seq.kind == "ff" else [])
        pulses += [(pl[0], pl[1]) for pl in (seq.clear, seq.preset) if pl]
        for pin, lvl in pulses:
            for dval in (1, 0):
                def pulse(dk, k, w, lo, hi, pin=pin, lvl=lvl, s=s, r=r, dval=dval):
                    tb = r / 2 + D.RELAXED_MARGIN      # the data set by _reach is settled (setup met) before the pulse
                    ev = [(tb, pin, lvl, s, w)]
                    if pin == seq.clock and lvl == act:          # open / capture the new data, then close
                        st = {**base, seq.data: dval}
                        return _experiment(ctx, dk, k, 1 - dval, st, ev, (pin, lvl, tb - r), dval, 0)
                    if pin == seq.clock:                         # ff: idle-level pulse between two captures
                        st = {**base, pin: act, seq.data: dval}
                        return _experiment(ctx, dk, k, 1 - dval, st, ev, (pin, 1 - lvl, tb + w - r), dval, 0)
                    q = 0 if (seq.clear and pin == seq.clear[0]) else 1        # async pulse forces q
                    st = {**base, seq.data: dval}
                    return _experiment(ctx, dk, k, 1 - q, st, ev, (pin, lvl, tb - r), q, 0)
                mpw.append((pin, _dirs(lvl), i, dval,
                            Probe(ctx, f"mpw_{pin}{_dirs(lvl)}_{i}_d{dval}", pulse, r + D.MPW_RELAXED_ABOVE_RAMP,
                                  D.MPW_WIDTH_LO, r + D.MPW_SPAN_ABOVE_RAMP)))
    return out, mpw


def _adaptive(ctx, probe):
    return ngspice.Adaptive(f"{ctx.corner_name}__{ctx.spec.short}__{probe.name}", ctx.spec.short, probe.name,
                            probe.run, cost=D.BISECT_POINTS * 4)


@bench("setup_hold")
def setup_hold(ctx: Ctx):
    probes, _ = constraint_probes(ctx)
    sl = D.CONSTRAINT_AXIS

    def collect(results, probes=probes):
        pins = {}
        for (pin, tt, d, i, j, _), (val, _rec) in zip(probes, results):
            g = pins.setdefault(pin, {}).setdefault(tt, {"timing_type": tt, "related_pin": logic.describe(ctx.spec).clock,
                                                         "index_1": list(sl), "index_2": list(sl)})
            g.setdefault(f"{d}_constraint", [[None] * len(sl) for _ in sl])[i][j] = val
        return {"pins": {p: {"constraints": c} for p, c in pins.items()}}
    yield [_adaptive(ctx, p[-1]) for p in probes], collect


@bench("min_pulse")
def min_pulse(ctx: Ctx):
    _, probes = constraint_probes(ctx)
    sl = D.CONSTRAINT_AXIS

    def collect(results, probes=probes):
        """Per pin, pulse level and slew the largest of the data values' widths (min_pulse_width_mode max:
        a pulse at least this wide writes either value)."""
        pins = {}
        for (pin, d, i, _dval, _), (val, _rec) in zip(probes, results):
            g = pins.setdefault(pin, {"timing_type": "min_pulse_width", "related_pin": pin,
                                      "related_output_pin": logic.describe(ctx.spec).out, "index_1": list(sl)})
            row = g.setdefault(f"{d}_constraint", [None] * len(sl))
            row[i] = val if row[i] is None else max(row[i], val)
        return {"pins": {p: {"constraints": {"min_pulse_width": g}} for p, g in pins.items()}}
    yield [_adaptive(ctx, p[-1]) for p in probes], collect


# ---------------------------------------------------------------- three-state outputs
def _tristate_job(ctx, out, inp, en, lvl_on, dval, points, tag):
    """Enable then disable of `out` with data `dval` at (enable slew i, load j) points (one slew per deck).
    Enable: a switch (1 Ohm) holds the output at the opposite rail until TRI_RELEASE ns before the enable edge,
    so it starts there and floats; delay 50 %-50 %, transition 20-80 %, energy from VPWR minus 1/2 C V^2.
    Disable: one more instance whose output is held at VDD/2 by an ideal source: delay = enable pin 50 % to
    the driver's current into that source falling to TRI_DISABLE_FRAC of its enabled value (independent of
    the load, as the kit's tables); transition 0; energy of the loaded instances' disable edge."""
    spec, v = ctx.spec, ctx.vdd
    slews = D.slew_axis()
    loads = D.load_axis(D.max_capacitance(spec, out, ctx.corner_name))
    ins = logic.inputs(spec)
    (i,) = {i for i, _ in points}
    s = slews[i]
    W = _proc(ctx, D.EDGE_SETTLE) + D.ramp(s)
    t1 = 1.0
    t2 = t1 + W
    tstop = t2 + W
    body, ctl, expect = "", "", []
    ve = lambda k: f"v(n{k}_{en.lower()})"
    for k in range(len(points) + 1):
        nets = ctx.nets(k)
        nets[out] = f"n{k}_pin"
        waves = {p: Wave(0) for p in ins}
        waves[inp] = Wave(dval)
        waves[en] = Wave(1 - lvl_on)
        waves[en].to(t1 + D.ramp(s) / 2, lvl_on, s)
        waves[en].to(t2 + D.ramp(s) / 2, 1 - lvl_on, s)
        body += f"vp{k} vp{k} 0 {v}\n"
        for p, w in waves.items():
            body += f"vi{k}_{p.lower()} {nets[p]} 0 {w.pwl(v)}\n"
        body += ngspice.instance(k, spec.name, ctx.ports, nets)
        if k == len(points):                               # disable probe: output held at VDD/2
            body += f"va{k} n{k}_pin 0 {v / 2:g}\n"
            ctl += (f"meas tran zi find i(va{k}) at={t2 - 0.001:g}n\n"
                    f"let zith = {D.TRI_DISABLE_FRAC}*zi\n"
                    f"meas tran zx trig {ve(k)} val={D.DELAY_TH * v:g} {_dirs(1 - lvl_on)}=1 td={t2:g}n "
                    f"targ i(va{k}) val=zith cross=1 td={t2:g}n\n"
                    f"meas tran zz find i(va{k}) at={tstop - 0.001:g}n\n")
            expect += ["zi", "zx", "zz"]
            continue
        zn = f"n{k}_z"
        rail = "0" if dval else f"vp{k}"
        body += f"va{k} n{k}_pin {zn} 0\ncl{k} {zn} 0 {loads[points[k][1]]:.6g}p\n"
        body += (f"vsw{k} sw{k} 0 pwl(0 1 {t1 - D.TRI_RELEASE:g}n 1 {t1 - D.TRI_RELEASE + 0.01:g}n 0)\n"
                 f"ssw{k} {zn} {rail} sw{k} 0 swhold\n")
        vo = f"v({zn})"
        din, dout = _dirs(lvl_on), _dirs(dval)
        lo, hi = (D.SLEW_LO * v, D.SLEW_HI * v) if dval else (D.SLEW_HI * v, D.SLEW_LO * v)
        m = f"z{k}"
        ctl += (f"meas tran {m}b find {vo} at={t1 - 0.001:g}n\n"
                f"meas tran {m}d trig {ve(k)} val={D.DELAY_TH * v:g} {din}=1 td={t1:g}n "
                f"targ {vo} val={D.DELAY_TH * v:g} {dout}=1 td={t1:g}n\n"
                f"meas tran {m}t trig {vo} val={lo:g} {dout}=1 td={t1:g}n targ {vo} val={hi:g} {dout}=1 td={t1:g}n\n"
                f"meas tran {m}e integ i(vp{k}) from={t1:g}n to={t1 + W:g}n\n"
                f"meas tran {m}q integ i(vi{k}_{en.lower()}) from={t1:g}n to={t1 + W:g}n\n"
                f"meas tran {m}s find {vo} at={t2 - 0.001:g}n\n"
                f"meas tran {m}f integ i(vp{k}) from={t2:g}n to={t2 + W:g}n\n"
                f"meas tran {m}g integ i(vi{k}_{en.lower()}) from={t2:g}n to={t2 + W:g}n\n")
        expect += [f"{m}{x}" for x in "bdteqsfg"]
    body += ".model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12\n"
    deck = ctx.header(D.ARC_TRAN_OPTIONS) + body + f".control\ntran {D.ARC_TRAN_STEP} {tstop:g}n\n{ctl}.endc\n"
    job = ctx.job(f"tri_{out}_{dval}{tag}", deck, f"tristate {en}->{out}", expect)

    def parse(res):
        if abs(res["zz"]) > D.TRI_DISABLE_FRAC * abs(res["zi"]) or abs(res["zi"]) < 1e-6:
            raise ToolError(spec.short, "tristate", f"{ctx.corner_name}: {out} not released by {en} (current "
                            f"{res['zz']:.3g} A after disable, {res['zi']:.3g} A enabled)")
        pts = {}
        for k, (i_, j) in enumerate(points):
            m = f"z{k}"
            if abs(res[f"{m}b"] - v * (1 - dval)) > D.SETTLE_TOL * v or abs(res[f"{m}s"] - v * dval) > D.SETTLE_TOL * v:
                raise ToolError(spec.short, "tristate", f"{ctx.corner_name}: {out} not held / driven as expected "
                                f"({res[f'{m}b']:.3f} V before enable, {res[f'{m}s']:.3f} V enabled)")
            pts[(i_, j)] = {"en_delay": res[f"{m}d"] * 1e9, "en_tr": res[f"{m}t"] * 1e9,
                            "en_power": -res[f"{m}e"] * v * 1e12 - 0.5 * loads[j] * v * v,
                            "dis_delay": res["zx"] * 1e9, "dis_power": -res[f"{m}f"] * v * 1e12,
                            "qr": res[f"{m}q"], "qf": res[f"{m}g"]}
        return pts
    return job, parse, slews, loads


@bench("tristate")
def tristate(ctx: Ctx):
    spec, v = ctx.spec, ctx.vdd
    for out, (en, lvl_on) in logic.tristate(spec).items():
        arcs = [a for a in logic.combinational_arcs(spec) if a[0] == out and a[1] != en]
        if len(arcs) != 1 or arcs[0][3] != "positive_unate":
            raise ToolError(spec.short, "tristate", f"{out}: expected one positive-unate data input")
        inp = arcs[0][1]
        jobs = [_tristate_job(ctx, out, inp, en, lvl_on, dval, [(i, j) for j in range(D.N_AXIS)], f"_s{i}")
                for dval in (1, 0) for i in range(D.N_AXIS)]

        def collect(results, jobs=jobs, out=out, en=en, inp=inp, lvl_on=lvl_on):
            pts = {1: {}, 0: {}}
            for n, ((_, parse, *_), res) in enumerate(zip(jobs, results)):
                pts[1 if n < D.N_AXIS else 0].update(parse(res))
            slews, loads = jobs[0][2], jobs[0][3]
            ax = {"index_1": slews, "index_2": loads}
            tab = lambda dv, key: [[pts[dv][(i, j)][key] for j in range(D.N_AXIS)] for i in range(D.N_AXIS)]
            sense_en = "positive_unate" if lvl_on else "negative_unate"
            sense_dis = "negative_unate" if lvl_on else "positive_unate"
            ci = D.CAP_POINT
            # enable pin: charge of its edges; rise / fall averaged over both data values
            qr = sum(pts[dv][ci]["qr" if lvl_on else "qf"] for dv in (0, 1)) / 2
            qf = sum(pts[dv][ci]["qf" if lvl_on else "qr"] for dv in (0, 1)) / 2
            timing = {
                f"{en}:three_state_enable": {**ax, "related_pin": en, "timing_sense": sense_en,
                                             "timing_type": "three_state_enable",
                                             "cell_rise": tab(1, "en_delay"), "cell_fall": tab(0, "en_delay"),
                                             "rise_transition": tab(1, "en_tr"), "fall_transition": tab(0, "en_tr")},
                f"{en}:three_state_disable": {**ax, "related_pin": en, "timing_sense": sense_dis,
                                              "timing_type": "three_state_disable",
                                              "cell_rise": tab(0, "dis_delay"), "cell_fall": tab(1, "dis_delay"),
                                              "rise_transition": 0.0, "fall_transition": 0.0}}
            power = {f"{en}:{inp}": {**ax, "related_pin": en, "when": inp,
                                     "rise_power": tab(1, "en_power"), "fall_power": tab(1, "dis_power")},
                     f"{en}:!{inp}": {**ax, "related_pin": en, "when": f"!{inp}",
                                      "rise_power": tab(0, "dis_power"), "fall_power": tab(0, "en_power")}}
            return {"pins": {out: {"three_state": logic.to_liberty(f"{'!' if lvl_on else ''}{en}"),
                                   "timing": timing, "internal_power": power},
                             en: {"rise_capacitance": -qr * 1e12 / v, "fall_capacitance": qf * 1e12 / v}}}
        yield [j[0] for j in jobs], collect
