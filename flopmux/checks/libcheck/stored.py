"""Stored cells (ff, latch) against the Liberty at sampled table points, in decks of this module's own, apart
from the characteriser's sequential benches (only the definitions are shared).

  stored_rows(spec, netlist, corner_name, cell, workdir) -> [row]      every row with its `at` (rows.py)
  limit(spec, netlist, corner_name, cell, at, workdir, res) -> (limit, per_data)   for the tests: the bench's own
                                   limit of the constraint entry at `at`, bisected (see there)

Sampling, random.Random(f"{SEED}:{short}:{corner}:{what}"):
  one point (i, j) per timing group: the clock arc (what "CLK->Q") and each clear / preset arc ("RESET_B->Q"):
    all its tables and the internal_power group of the output related to that pin at that point;
  one point (i, j) per constraint table (what "D setup_rising rise_constraint", "RESET_B recovery_rising ...");
  one slew index per min_pulse_width table (what "CLK min_pulse_width fall_constraint");
  one slew index per input pin's own internal_power group (what "D power"); capacitances at CAP_POINT's slew.
Entries and experiments (every instance first programs a stored value: data = q and one capture at PROG_SLEW,
then moves the inputs to the experiment's state, clock first, data next, clear / preset last):
  clock -> Q   data changes max(CLK_Q_DATA_LEAD, EDGE_SETTLE) before each of two capturing edges (ff clock edge,
               latch opening edge) at the point's slew into its load: Q rises, then falls. Delay 50 % - 50 %,
               transition 20-80 %, power = VPWR energy over [ramp start, + EDGE_SETTLE + ramp] - 1/2 C VDD^2.
               timing_type / timing_sense from behaviour: Q moves at that edge (both ways: non_unate) and holds
               while the data changes with the clock idle (ff: before and after the other clock edge; latch:
               closed), else the observed behaviour is the row's sim.
  clear/preset the async pin asserts with the opposite value stored: delay, transition, power as above.
  setup, hold, recovery, removal, min_pulse_width: not searched but bracketed: with v the Liberty value and
               (lo, hi) = limits.bracket(kind, v) (the value gate with the true limit in the place of sim), one
               instance at the relaxed offset (the reference delay), one at hi (must pass) and one at lo (must
               fail); the verdict texts keep the names v+t / v-t for hi / lo, the row's sim is the verdict, its
               note the offsets and delays. Pass (definitions.SETUP_HOLD_PUSHOUT): Q at the end
               (last event + CONSTRAINT_SETTLE) beyond FUNC_VIH / FUNC_VIL on the right side and, where Q must
               change, its first 50 % crossing at most (1 + SETUP_HOLD_PUSHOUT) x the reference's delay after
               the trigger's 50 % (the capturing clock edge; a latch's setup: the data edge; a pulse: its
               capturing / forcing edge); where Q must not move (latch hold, removal), no 50 % crossing from
               the first event on. The events start CLK_Q_DATA_LEAD after the state. Constrained pin rising =
               rise_constraint. min_pulse_width: each data value written over the opposite stored value; the
               Liberty holds the larger limit, so at hi both must pass, at lo at least one must fail.
  pins         every input's rise / fall capacitance (charge from its source over [ramp start, + INPUT_SETTLE +
               ramp] / VDD at slew index CAP_POINT[0]) and its own internal_power (VPWR energy over that window,
               no load term) at the sampled slew: the largest over the quiet states (toggling the pin changes
               neither the stored value nor Q; enumerated here from the ff / latch semantics; FUNC_LOAD on Q);
               a latch's data pin capacitance also over its transparent state, measured again here (latch open,
               Q loaded with the data arc's load index CAP_POINT[1], window EDGE_SETTLE + ramp, as comb.py).
Decks: one per instance (see _Cell.add), sim.Deck's default step and options (definitions.ARC_TRAN_*).
"""
from __future__ import annotations
import itertools
import random
from pathlib import Path
from ...characterize import definitions as D
from . import limits, states as S
from .limits import SEED
from .rows import row, compare
from .sim import Deck, Pwl

EDGE_GAP = 0.5          # ns between the events that follow a measured clock edge (data change, idle edge)


class _Inst:
    """Vectors of dut 0 of a deck: the output, the VPWR current, the measured pin's source current."""

    def __init__(self, nets, out, pin):
        self.vo, self.idd = f"v({nets[out]})", "i(vdd0)"
        self.iin = f"i(vin0_{pin.lower()})" if pin else None
        self.w = None


class _Cell:
    """One stored cell at one corner: its storage pins, the Liberty cell, and the decks being filled."""

    def __init__(self, spec, netlist, corner_name, cell, workdir):
        self.spec, self.netlist, self.corner_name, self.cell, self.workdir = spec, netlist, corner_name, cell, workdir
        sp = S.storage_pins(spec)
        self.kind, self.ck, self.act, self.d, self.q = sp["kind"], sp["clock"], sp["clock_level"], sp["data"], sp["out"]
        # (pin, active level, forced value) of clear / preset
        self.asyncs = [(sp[x][0], sp[x][1], 0 if x == "clear" else 1) for x in ("clear", "preset") if sp[x]]
        self.ins = S.inputs(spec)
        self.decks = []
        probe = Deck(spec, netlist, corner_name, "probe")
        self.vdd, self.proc = probe.vdd, probe.corner.process

    def rng(self, what):
        return random.Random(f"{SEED}:{self.spec.short}:{self.corner_name}:{what}")

    def row(self, kind, where, lib, sim, ok, **kw):
        return row(self.spec, self.corner_name, kind, where, lib, sim, ok, **kw)

    def idle(self):
        st = {self.ck: 1 - self.act}
        st.update({p: 1 - a for p, a, _ in self.asyncs})
        return st

    def next_q(self, q, a, b):
        """Stored value after the inputs move from state a to state b (complete), from q."""
        for p, alv, qv in self.asyncs:
            if b[p] == alv:
                return qv
        if self.kind == "ff":
            return a[self.d] if a[self.ck] != b[self.ck] and b[self.ck] == self.act else q
        return b[self.d] if b[self.ck] == self.act else q

    def prepared(self, q, state, step=D.PROG_STEP):
        """({pin: Pwl}, time reached): q programmed from the idle state (data = q, one capture at PROG_SLEW),
        then the inputs moved to `state` one by one (clock, data, the rest), `step` apart."""
        w = {p: Pwl(self.idle().get(p, 0)) for p in self.ins}
        w[self.d] = Pwl(q)
        t = step
        for lv in (self.act, 1 - self.act):
            w[self.ck].edge(t, lv, D.PROG_SLEW)
            t += step
        for p in [self.ck, self.d] + [p for p in self.ins if p not in (self.ck, self.d)]:
            if p in state and state[p] != w[p].level:
                w[p].edge(t, state[p], D.PROG_SLEW)
                t += step
        return w, t

    def add(self, what, drive, load, tend, pin=None):
        """An instance (inputs `drive`, `load` pF on the output) in a deck of its own named after `what`;
        saves the output, the VPWR current and, with `pin`, that input source's current. Its waves are set by
        run(). One instance per deck: ngspice's cost is instances x the union of their time points, so
        batched instances with unaligned edges cost more than their own decks (tcff_1 at tt: 27.5 CPU-s in
        three decks, 14.1 s four instances a deck, 5.6 s one)."""
        dk = Deck(self.spec, self.netlist, self.corner_name, f"{what}{len(self.decks)}")
        nets = dk.dut(0, drive, {self.q: load}, float_pins=[self.q])
        h = _Inst(nets, self.q, pin)
        dk.save(h.vo, h.idd, *([h.iin] if pin else []))
        self.decks.append((dk, h, tend))
        return h

    def run(self):
        for dk, h, tend in self.decks:
            h.w = dk.run(tend + 0.1, self.workdir / self.corner_name / self.spec.short)

    def group(self, pin, rel, types, power=False):
        gs = self.cell["pins"].get(pin, {}).get("internal_power" if power else "timing", [])
        return next((g for g in gs if g["related_pin"] == rel and (power or g["timing_type"] in types)), None)


def stored_rows(spec, netlist, corner_name, cell, workdir):
    """Rows of every entry above for a stored cell `spec` (its extracted `netlist`) at `corner_name`; `cell`:
    libview.read(lib)[spec.name]. A group or table the cell must have but the Liberty lacks gives a failing
    'structure' row; runs in `workdir`/<corner>/<cell>, cached by content (sim.run_cached)."""
    c = _Cell(spec, netlist, corner_name, cell, workdir)
    later = [_clock_arc(c)] + [_async_arc(c, a) for a in c.asyncs] + _constraints(c)
    later += [_pin(c, p) for p in c.ins]
    c.run()
    return [r for f in later for r in f()]


def _edge(c, h, t0, t50, span, up, load):
    """Delay (from t50), transition and power of the output's first edge (up: rising) in [t0, t0 + span]."""
    w, v, vo = h.w, c.vdd, h.vo
    lo, hi = (D.SLEW_LO, D.SLEW_HI) if up else (D.SLEW_HI, D.SLEW_LO)
    tout, ta, tb = (w.cross(vo, x * v, up, t0, t0 + span) for x in (D.DELAY_TH, lo, hi))
    if None in (tout, ta, tb):
        return {}
    d = "rise" if up else "fall"
    return {f"cell_{d}": tout - t50, f"{d}_transition": tb - ta,
            f"{d}_power": -v * w.integ(h.idd, t0, t0 + span) * 1e3 - 0.5 * load * v * v}


def _moved(c, h, t0, t1):
    """True when the output crosses 50 % in [t0, t1]."""
    return h.w.cross(h.vo, D.DELAY_TH * c.vdd, None, t0, t1) is not None


def _table_rows(c, where, g, names, i, j, got, pg=None):
    """Rows of tables `names` at (i, j): timing tables from group g, *_power from the power group pg."""
    rows = []
    for t in names:
        kind = "delay" if t.startswith("cell") else "transition" if t.endswith("transition") else "internal_power"
        grp = pg if kind == "internal_power" else g
        w = f"{where} {t}[{i}][{j}]"
        if grp is None or t not in grp["tables"]:
            rows.append(c.row("structure", f"{w}: not in the Liberty", None, None, False))
            continue
        at = (("power", c.q, grp["related_pin"], grp["when"], t, i, j) if grp is pg else
              ("timing", c.q, grp["related_pin"], grp["timing_type"], grp["timing_sense"], t, i, j))
        if t not in got:
            rows.append(c.row(kind, f"{w}: edge not measured", grp["tables"][t]["values"][i][j], None, False, at=at))
        else:
            rows.append(compare(c.spec, c.corner_name, kind, w, grp["tables"][t]["values"][i][j], got[t], at=at))
    return rows


# ---------------------------------------------------------------- clock -> Q
def _clock_arc(c):
    """Clock (latch: enable) -> Q at one sampled point: Q rises at one capturing edge, falls at the next."""
    etype = f"{'rising' if c.act else 'falling'}_edge"
    g = c.group(c.q, c.ck, (etype, "rising_edge", "falling_edge"))
    pg = c.group(c.q, c.ck, (), power=True)
    where = f"{c.ck}->{c.q}"
    if g is None:
        return lambda: [c.row("structure", f"{where}: no clock timing group", None, None, False)]
    slews, loads = g["tables"]["cell_rise"]["index_1"], g["tables"]["cell_rise"]["index_2"]
    rng = c.rng(where)
    i, j = rng.randrange(len(slews)), rng.randrange(len(loads))
    s, r, settle = slews[i], D.ramp(slews[i]), D.EDGE_SETTLE[c.proc]
    span, lead = settle + r, max(D.CLK_Q_DATA_LEAD, settle)
    w, t = c.prepared(0, {**c.idle(), c.d: 0}, step=settle / 2)
    td = t + settle / 2
    w[c.d].edge(td, 1, D.PROG_SLEW)
    edges, holds, since = [], [], (td - D.PROG_SLEW, 0)     # holds: (from, to, Q level that must hold)
    for qv in (1, 0):                                  # data changed `lead` before: Q rises, then falls
        t50 = td + lead
        w[c.ck].edge(t50, c.act, s)
        edges.append((t50 - r / 2, t50, qv))
        holds.append((since[0], t50 - r / 2, since[1]))
        ta = t50 - r / 2 + span
        if c.kind == "ff":                             # data changes with the clock active, then the other edge
            td = ta + EDGE_GAP
            w[c.d].edge(td, 1 - qv, D.PROG_SLEW)
            w[c.ck].edge(td + EDGE_GAP + r / 2, 1 - c.act, s)
        else:                                          # the latch closes, then data changes
            w[c.ck].edge(ta + EDGE_GAP + r / 2, 1 - c.act, s)
            td = ta + 2 * EDGE_GAP + r
            w[c.d].edge(td, 1 - qv, D.PROG_SLEW)
        since = (ta, qv)
    tend = td + r + settle / 2
    holds.append((since[0], tend, since[1]))
    h = c.add("clock_arc", w, loads[j], tend)

    def rows():
        got, moved = {}, []
        for t0, t50, qv in edges:
            got.update(_edge(c, h, t0, t50, span, bool(qv), loads[j]))
        for a, b, lv in holds:
            if _moved(c, h, a, b):
                moved.append(f"Q moved in [{a:.2f}, {b:.2f}] ns (should hold {lv})")
        nd = "rising" if c.act else "falling"
        seen = [x for x in ("cell_rise", "cell_fall") if x in got]
        sim_tt = etype if len(seen) == 2 and not moved else (moved[0] if moved else
                                                              f"Q did not follow at the {nd} {c.ck} edge")
        sim_ts = "non_unate" if len(seen) == 2 else "+".join(seen) or "no output edge"
        out = [c.row("timing_type", where, g["timing_type"], sim_tt, g["timing_type"] == sim_tt),
               c.row("timing_sense", where, g["timing_sense"], sim_ts, g["timing_sense"] == sim_ts)]
        return out + _table_rows(c, f"{where} {etype}", g, ("cell_rise", "cell_fall", "rise_transition",
                                 "fall_transition", "rise_power", "fall_power"), i, j, got, pg=pg)
    return rows


def _async_arc(c, a):
    """Clear / preset -> Q at one sampled point: the pin asserts with the opposite value stored."""
    pin, alv, qv = a
    tt = "clear" if qv == 0 else "preset"
    where = f"{pin}->{c.q}"
    g, pg = c.group(c.q, pin, (tt,)), c.group(c.q, pin, (), power=True)
    if g is None:
        return lambda: [c.row("structure", f"{where}: no {tt} timing group", None, None, False)]
    d = "rise" if qv else "fall"
    slews, loads = g["tables"][f"cell_{d}"]["index_1"], g["tables"][f"cell_{d}"]["index_2"]
    rng = c.rng(where)
    i, j = rng.randrange(len(slews)), rng.randrange(len(loads))
    s, r, settle = slews[i], D.ramp(slews[i]), D.EDGE_SETTLE[c.proc]
    w, t = c.prepared(1 - qv, {**c.idle(), c.d: 1 - qv}, step=settle / 2)
    t0 = t + settle / 2
    w[pin].edge(t0 + r / 2, alv, s)
    h = c.add(f"{tt}_arc", w, loads[j], t0 + settle + r)

    def rows():
        got = _edge(c, h, t0, t0 + r / 2, settle + r, bool(qv), loads[j])
        before = h.w.at(h.vo, t0) / c.vdd
        sim_tt = tt if got and abs(before - (1 - qv)) < D.FUNC_VIL else f"Q {d} not seen (Q/VDD {before:.2f} before)"
        sense = "positive_unate" if alv == qv else "negative_unate"
        out = [c.row("timing_type", where, g["timing_type"], sim_tt, g["timing_type"] == sim_tt),
               c.row("timing_sense", where, g["timing_sense"], sense if got else "-", g["timing_sense"] == sense and
                     bool(got))]
        return out + _table_rows(c, f"{where} {tt}", g, (f"cell_{d}", f"{d}_transition", f"{d}_power"), i, j, got,
                                 pg=pg)
    return rows


# ---------------------------------------------------------------- constraints: bracket the Liberty value
def _trial(c, what, q0, state, events, trig, expect):
    """One constraint instance: q0 programmed, inputs moved to `state`, then `events` [(t50 relative to the
    origin, pin, level, slew, pulse width or None)], the first ramp starting CLK_Q_DATA_LEAD after the state is
    reached. `trig`: relative 50 % time of the edge the delay counts from, None where Q must not move.
    Returns read() -> (passed before the push-out test, delay or None, why)."""
    w, t = c.prepared(q0, state)
    first = min(e[0] - D.ramp(e[3]) / 2 for e in events)
    org = t + D.CLK_Q_DATA_LEAD - first
    for tr, pin, lv, s, width in sorted(events, key=lambda e: e[0]):
        if width is None:
            w[pin].edge(org + tr, lv, s)
        else:
            w[pin].pulse(org + tr, width, lv, s)
    last = max(e[0] + max(e[4] or 0.0, 0.0) + D.ramp(e[3]) / 2 for e in events)
    tend = org + last + D.CONSTRAINT_SETTLE[c.proc]
    h = c.add(what, w, D.CONSTRAINT_LOAD, tend)

    def read():
        v = c.vdd
        end = h.w.at(h.vo, tend - 0.001)
        if (end < D.FUNC_VIH * v) if expect else (end > D.FUNC_VIL * v):
            return False, None, f"Q ends at {end / v:.2f} VDD"
        x = h.w.cross(h.vo, D.DELAY_TH * v, None, org + first, tend)
        if trig is None:
            return x is None, None, "Q crossed 50 %" if x is not None else ""
        if x is None:
            return False, None, "no Q edge"
        return True, x - (org + trig), ""
    return read


def _verdict(got, ref):
    """A trial's (passed, delay, why) with the push-out test against its relaxed reference's read `ref`."""
    ok, d, why = got
    if ok and d is not None and d > (1 + D.SETUP_HOLD_PUSHOUT) * ref[1]:
        return False, d, f"pushed out {d / ref[1]:.2f}x"
    return ok, d, why


def _bracket(c, e):
    """Row of the constraint entry e (_entry): with (lo, hi) = limits.bracket(kind, v) of its Liberty value v,
    every variant passes at hi and at least one fails at lo, each against its variant's relaxed reference."""
    kind, where, v, relaxed = e["kind"], e["where"], e["v"], e["relaxed"]
    lo, hi = limits.bracket(kind, v)
    ref, up, dn = e["make"](relaxed), e["make"](hi), e["make"](lo)

    def rows():
        refs = [f() for f in ref]
        bad = [why for ok, d, why in refs if not ok]
        if bad:
            return [c.row(kind, where, v, "relaxed reference fails", False, note="; ".join(bad), at=e["at"])]
        vh, vl = ([_verdict(f(), r) for f, r in zip(reads, refs)] for reads in (up, dn))
        ph, fl = all(x[0] for x in vh), not all(x[0] for x in vl)
        sim = ("in bracket" if ph and fl else "limit below v-t" if ph else "limit above v+t" if fl else
               "not monotonic")

        def txt(o, vs):
            return f"{o:.4f}: " + ", ".join(("pass" if ok else "fail") + (f" d={d:.4f}" if d is not None else "") +
                                            (f" ({why})" if why else "") for ok, d, why in vs)
        refd = ", ".join(f"{d:.4f}" for _, d, _ in refs if d is not None) or "-"
        note = f"ref {relaxed:.3f}: d={refd}; {txt(hi, vh)}; {txt(lo, vl)}"
        return [c.row(kind, where, v, sim, ph and fl, note=note, at=e["at"])]
    return rows


# The experiment behind each entry at offset o (larger = safer; a pulse: its width) -> read (see _trial).
# setup / hold: dv is the value the data edge brings (rise_constraint: dv = 1); a: (pin, active level, forced
# value) of clear / preset.
def _setup(c, dv, sc, sd, o):
    if c.kind == "ff":          # data -> dv o before the capturing edge: Q takes dv
        return _trial(c, "setup", 1 - dv, {**c.idle(), c.d: 1 - dv},
                      [(-o, c.d, dv, sd, None), (0, c.ck, c.act, sc, None)], 0, dv)
    # latch open: data -> dv o before the closing edge: Q takes dv, delay from the data edge
    return _trial(c, "setup", 1 - dv, {**c.idle(), c.ck: c.act, c.d: 1 - dv},
                  [(-o, c.d, dv, sd, None), (0, c.ck, 1 - c.act, sc, None)], -o, dv)


def _hold(c, dv, sc, sd, o):
    if c.kind == "ff":          # data -> dv o after the capturing edge: Q takes the data before it
        return _trial(c, "hold", dv, {**c.idle(), c.d: 1 - dv},
                      [(o, c.d, dv, sd, None), (0, c.ck, c.act, sc, None)], 0, 1 - dv)
    # latch: data -> dv o after the closing edge: Q keeps 1 - dv, must not move
    return _trial(c, "hold", 1 - dv, {**c.idle(), c.ck: c.act, c.d: 1 - dv},
                  [(o, c.d, dv, sd, None), (0, c.ck, 1 - c.act, sc, None)], None, 1 - dv)


def _recovery(c, a, sc, sd, o):
    """The async pin released o before the capturing edge: Q takes the data (the other value)."""
    pin, alv, qv = a
    return _trial(c, "recovery", qv, {**c.idle(), c.d: 1 - qv, pin: alv},
                  [(-o, pin, 1 - alv, sd, None), (0, c.ck, c.act, sc, None)], 0, 1 - qv)


def _removal(c, a, sc, sd, o):
    """The async pin released o after the capturing edge: Q keeps the forced value, must not move."""
    pin, alv, qv = a
    return _trial(c, "removal", qv, {**c.idle(), c.d: 1 - qv, pin: alv},
                  [(o, pin, 1 - alv, sd, None), (0, c.ck, c.act, sc, None)], None, qv)


def _pulse_open(c, dv, s, w):
    """Clock pulse to its capturing (ff) / open (latch) level: Q takes the data dv, delay from the first edge."""
    return _trial(c, "pulse", 1 - dv, {**c.idle(), c.d: dv}, [(0, c.ck, c.act, s, w)], 0, dv)


def _pulse_idle(c, dv, s, w):
    """ff clock held active, pulse to idle and back: Q takes dv at the pulse's second edge."""
    return _trial(c, "pulse", 1 - dv, {**c.idle(), c.ck: c.act, c.d: dv}, [(0, c.ck, 1 - c.act, s, w)], w, dv)


def _pulse_async(c, x, s, w):
    """Clear / preset pulse to its active level with data dv: Q takes the forced value."""
    (pin, alv, qv), dv = x
    return _trial(c, "pulse", 1 - qv, {**c.idle(), c.d: dv}, [(0, pin, alv, s, w)], 0, qv)


def _exps(c):
    """Every constraint entry the cell must have: [(pin, related_pin, timing_type, table, kind, fn, variants)],
    variants [(data value or None, x)]: the experiment at offset o is fn(c, x, clock slew, constrained pin's
    slew, o) (min_pulse_width: fn(c, x, slew, width)) per variant. setup / hold of the data pin (ff: capturing
    edge; latch: closing edge), recovery / removal of clear and preset (ff): 3x3 tables, rise_constraint = the
    constrained pin rising; min_pulse_width of the ff clock high and low, the latch enable's open level, clear /
    preset's active level, each data value written over the opposite stored value."""
    cap = ("rising" if c.act else "falling") if c.kind == "ff" else ("falling" if c.act else "rising")
    tn = lambda lv: f"{'rise' if lv else 'fall'}_constraint"
    out = [(c.d, c.ck, f"{k}_{cap}", tn(dv), k, fn, ((None, dv),))
           for dv in (1, 0) for k, fn in (("setup", _setup), ("hold", _hold))]
    if c.kind == "ff":
        out += [(a[0], c.ck, f"{k}_{cap}", tn(1 - a[1]), k, fn, ((None, a),)) for a in c.asyncs
                for k, fn in (("recovery", _recovery), ("removal", _removal))]
    mpw = [(c.ck, c.act, _pulse_open, ((1, 1), (0, 0)))]
    mpw += [(c.ck, 1 - c.act, _pulse_idle, ((1, 1), (0, 0)))] if c.kind == "ff" else []
    mpw += [(a[0], a[1], _pulse_async, ((1, (a, 1)), (0, (a, 0)))) for a in c.asyncs]
    return out + [(p, p, "min_pulse_width", tn(lv), "min_pulse_width", fn, xs) for p, lv, fn, xs in mpw]


def _entry(c, exp, i, j=None):
    """The entry of exp (_exps) at table index (i, j) (min_pulse_width: i; j None), None when the Liberty lacks
    its group or table: {at, kind, where, v (the Liberty value), relaxed (the reference offset), variants:
    [(data value, run(offset) -> read)], make(offset) -> [read per variant]}."""
    pin, rel, tt, tname, kind, fn, xs = exp
    g = c.group(pin, rel, (tt,))
    if g is None or tname not in g["tables"]:
        return None
    tb = g["tables"][tname]
    if kind == "min_pulse_width":
        s, v, j = tb["index_1"][i], tb["values"][i], None
        relaxed, idx = D.ramp(s) + D.MPW_RELAXED_ABOVE_RAMP, f"[{i}]"
        variants = [(dv, lambda o, x=x: fn(c, x, s, o)) for dv, x in xs]
    else:
        sc, sd, v = tb["index_1"][i], tb["index_2"][j], tb["values"][i][j]
        relaxed, idx = (D.ramp(sc) + D.ramp(sd)) / 2 + D.RELAXED_MARGIN, f"[{i}][{j}]"
        variants = [(dv, lambda o, x=x: fn(c, x, sc, sd, o)) for dv, x in xs]
    return {"at": ("timing", pin, rel, tt, g["timing_sense"], tname, i, j), "kind": kind,
            "where": f"{pin} {tt} {tname}{idx}", "v": v, "relaxed": relaxed, "variants": variants,
            "make": lambda o: [run(o) for _, run in variants]}


def _constraints(c):
    """One bracket row per constraint table at a sampled point (i, j) (min_pulse_width: i)."""
    out = []
    for exp in _exps(c):
        pin, rel, tt, tname, kind = exp[:5]
        what = f"{pin} {tt} {tname}"
        e = None
        g = c.group(pin, rel, (tt,))
        if g is not None and tname in g["tables"]:
            tb, rng = g["tables"][tname], c.rng(what)
            i = rng.randrange(len(tb["index_1"]))
            e = _entry(c, exp, i, None if kind == "min_pulse_width" else rng.randrange(len(tb["index_2"])))
        out.append(_bracket(c, e) if e else
                   lambda what=what: [c.row("structure", f"{what}: not in the Liberty", None, None, False)])
    return out


# ---------------------------------------------------------------- the limit itself (for the tests)
LIMIT_WIDEN = 8          # rounds that move an end of the start bracket out (its width x 2^n) until it fails / passes
LIMIT_ROUNDS = 40        # bisection rounds at most


def limit(spec, netlist, corner_name, cell, at, workdir, res=0.0005):
    """The bench's own limit (ns) of the constraint entry at `at` (a row's `at`: setup, hold, recovery, removal
    or min_pulse_width, any table index): bisection of the experiment the bracket runs (same decks, the same
    push-out test against the same relaxed reference) to an interval of at most `res` ns, its midpoint returned.
    The start interval is limits.bracket(kind, Liberty value), each end moved out by its width x 2^n (at most
    LIMIT_WIDEN rounds) until the low end fails and the high end passes; then at most LIMIT_ROUNDS halvings;
    RuntimeError when either count runs out or the relaxed reference fails. `cell`: libview.read(lib)[spec.name].
    Returns (limit, per_data): per_data is None for setup / hold / recovery / removal (one experiment); for
    min_pulse_width {data value: limit} of each data value written over the opposite stored value (clear /
    preset: the data input's value), each bisected on its own, and limit = their max (the Liberty's value must
    let both pass). One ngspice run per step: about log2(width / res) + 3 runs per data value."""
    c = _Cell(spec, netlist, corner_name, cell, Path(workdir))
    if not at or at[0] != "timing":
        raise KeyError(f"{spec.short}: no constraint entry at {at}")
    _, pin, rel, tt, _, tname, i, j = at
    exp = next((x for x in _exps(c) if x[:4] == (pin, rel, tt, tname)), None)
    e = exp and _entry(c, exp, i, j)
    if not e or e["at"] != tuple(at):
        raise KeyError(f"{spec.short} {corner_name}: no constraint entry at {at}")
    per = {dv: _bisect(c, e, run, res) for dv, run in e["variants"]}
    return max(per.values()), (per if e["kind"] == "min_pulse_width" else None)


def _bisect(c, e, run, res):
    def sim(o):
        c.decks = []
        read = run(o)
        c.run()
        return read()
    ref = sim(e["relaxed"])
    if not ref[0]:
        raise RuntimeError(f"{c.spec.short} {c.corner_name} {e['where']}: relaxed reference fails ({ref[2]})")
    passes = lambda o: _verdict(sim(o), ref)[0]
    lo, hi = limits.bracket(e["kind"], e["v"])
    w, known_lo = hi - lo, False
    for n in range(LIMIT_WIDEN + 1):
        if passes(hi):
            break
        if n == LIMIT_WIDEN:
            raise RuntimeError(f"{c.spec.short} {c.corner_name} {e['where']}: fails up to {hi:.4f} ns")
        lo, hi, known_lo = hi, hi + w * 2 ** n, True
    for n in range(LIMIT_WIDEN + 1):
        if known_lo or not passes(lo):
            break
        if n == LIMIT_WIDEN:
            raise RuntimeError(f"{c.spec.short} {c.corner_name} {e['where']}: passes down to {lo:.4f} ns")
        lo, hi = lo - w * 2 ** n, lo
    for _ in range(LIMIT_ROUNDS):
        if hi - lo <= res:
            return (lo + hi) / 2
        m = (lo + hi) / 2
        if passes(m):
            hi = m
        else:
            lo = m
    raise RuntimeError(f"{c.spec.short} {c.corner_name} {e['where']}: not within {res} ns in {LIMIT_ROUNDS} rounds")


# ---------------------------------------------------------------- input pins
def quiet_states(c, pin):
    """[(other inputs, q)]: `pin` rising then falling from 0 leaves q (so Q) unchanged, in a consistent state."""
    others = [p for p in c.ins if p != pin]
    out = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        st = dict(zip(others, bits))
        lo, hi = {**st, pin: 0}, {**st, pin: 1}
        for q in (0, 1):
            if c.next_q(q, lo, lo) == q and c.next_q(q, lo, hi) == q and c.next_q(q, hi, lo) == q:
                out.append((st, q))
    return out


def _pin(c, pin):
    """Capacitance (CAP_POINT slew) and own internal power (sampled slew) of an input: worst quiet state."""
    p = c.cell["pins"].get(pin, {})
    pg = next((g for g in p.get("internal_power", []) if not g["related_pin"] and not g["when"]), None)
    slews = pg["tables"]["rise_power"]["index_1"] if pg else D.slew_axis()
    i = c.rng(f"{pin} power").randrange(len(slews))
    sc = slews[D.CAP_POINT[0]]
    insts = []                       # (handle, q or None (transparent), [(t0, span, rising, purpose)])
    for st, q in quiet_states(c, pin):
        w, t = c.prepared(q, {**st, pin: 0})
        t += D.INPUT_SETTLE
        edges = []
        for s, why in ((sc, "cap"), (slews[i], "power")):
            r = D.ramp(s)
            for lv in (1, 0):
                w[pin].edge(t + r / 2, lv, s)
                edges.append((t, D.INPUT_SETTLE + r, bool(lv), why))
                t += D.INPUT_SETTLE + r
        insts.append((c.add(f"pin_{pin}", w, D.FUNC_LOAD, t, pin=pin), q, edges))
    if c.kind == "latch" and pin == c.d:          # transparent: the data -> Q arc's cap point
        arc = c.group(c.q, pin, ("combinational",))
        load = arc["tables"]["cell_rise"]["index_2"][D.CAP_POINT[1]] if arc else D.FUNC_LOAD
        w, t = c.prepared(0, {**c.idle(), c.ck: c.act, c.d: 0})
        t += D.INPUT_SETTLE
        span, edges = D.EDGE_SETTLE[c.proc] + D.ramp(sc), []
        for lv in (1, 0):
            w[pin].edge(t + D.ramp(sc) / 2, lv, sc)
            edges.append((t, span, bool(lv), "cap"))
            t += span
        insts.append((c.add(f"pin_{pin}_open", w, load, t, pin=pin), None, edges))

    def rows():
        v, got, out = c.vdd, {}, []
        for h, q, edges in insts:
            if q is not None and _moved(c, h, edges[0][0], edges[-1][0] + edges[-1][1]):
                out.append(c.row("function", f"{pin} toggled, q={q}: Q must hold", q, "moved", False))
            for t0, span, up, why in edges:
                d = "rise" if up else "fall"
                if why == "cap":
                    qc = -h.w.integ(h.iin, t0, t0 + span) * 1e3          # pC from the source
                    got.setdefault(f"{d}_capacitance", []).append((qc if up else -qc) / v)
                else:
                    got.setdefault(f"{d}_power", []).append(-v * h.w.integ(h.idd, t0, t0 + span) * 1e3)
        for t in ("rise_capacitance", "fall_capacitance"):
            out.append(compare(c.spec, c.corner_name, "capacitance", f"{pin} {t}", p.get(t), max(got[t]),
                               states=len(got[t]), at=("pin", pin, t), sim_min=min(got[t])))
        for t in ("rise_power", "fall_power"):
            if pg is None:
                out.append(c.row("structure", f"{pin}: no internal_power group of its own", None, None, False))
                break
            out.append(compare(c.spec, c.corner_name, "internal_power", f"{pin} {t}[{i}]",
                               pg["tables"][t]["values"][i], max(got[t]), states=len(got[t]),
                               at=("power", pin, pg["related_pin"], pg["when"], t, i, None), sim_min=min(got[t])))
        return out
    return rows
