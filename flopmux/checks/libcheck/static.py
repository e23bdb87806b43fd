"""Static entries: leakage of every `when` state and cell_leakage_power, the function (and three_state) of every
output in those states, a stored cell's ff / latch group against a seeded input sequence, a tie cell's levels.

  static_rows(spec, netlist, corner_name, cell, workdir) -> [row]

Leakage (nW) of a state: the power drawn from VPWR and from the pins the testbench holds high (definition:
benches.static), one instance per Liberty `when` state, gmin lowered to D.LEAK_GMIN:
- a combinational cell (the tie cell: its one state): the DC operating point, DECK_MAX instances a deck;
- a stored cell (`when` names Q): the state is reached by the shortest sequence of single-input changes (a
  search over a model of cell.yaml's ff / latch group, Storage), one every STEP ns, then the inputs stay quiet
  for QUIET (100 ms; Gear integration, the step growing geometrically); the leakage is read at its end, after
  the nodes that charge only through leakage (stack nodes, ms) have settled: its change from QUIET / 10 must be
  below SETTLED x tol, else the row fails. Not the characteriser's route (a transient, then an `op` with
  .nodeset from it); one deck per cell and corner.
cell_leakage_power must agree with the mean over the states. Function: every driven output's level in every
state against the Liberty function there (a stored cell's Q against the Q of `when`), logic thresholds FUNC_VIL
/ FUNC_VIH. A three-state output or inout (a three_state in the Liberty or in cell.yaml): in every state, in
decks of their own, two instances with the pin pulled by FUNC_TRI_R to VDD and to ground: released when it
follows both pulls, driven when both sit at one rail; the Liberty three_state must say the same. A stored cell
also gets SEQ_STEPS seeded random single-input changes, STEP apart (one instance; data never moves with the
clock), Q sampled just before each next change against the Liberty ff / latch group run by Storage. A tie cell:
each output under D.TIE_LOAD_R to the opposite rail of its Liberty function, within TIE_HI_MIN / TIE_LO_MAX.
"""
from __future__ import annotations
import random
from collections import deque
from ...characterize import definitions as D
from . import expr, limits, states as S
from .limits import SEED
from .rows import row, compare
from .sim import Deck, Pwl

STEP = 3.0           # ns between input changes: > twice the largest setup (1.5 ns, slew 1.5 ns, ss) and clock -> Q
SLEW = D.FUNC_SLEW   # of every programming / sequence edge
QUIET = 1e8          # ns (100 ms) of quiet inputs before a stored cell's leakage is read
SETTLED = 0.1        # its change from QUIET / 10 to QUIET: at most this share of limits.tol("leakage")
SEQ_STEPS = 30
SEQ_MIN = 20         # sequence steps with a known stored value, at least (else the sequence checks too little)
DECK_MAX = 12        # instances per DC deck: ngspice's subcircuit expansion grows faster than their number
LEAK_OPTS = f"gmin={D.LEAK_GMIN} abstol=1e-16"
QUIET_OPTS = LEAK_OPTS + " method=gear"      # trapezoidal rings in the currents at the quiet stretch's steps
STATE_VALUES = {"IQ": 1, "IQN": 0, "IQ_N": 0}      # state variable -> its value when the stored value is 1


class Storage:
    """A ff / latch group as a Python model: cell.yaml's and the Liberty's use the same attribute names
    (clocked_on, next_state / enable, data_in; clear, preset). next(q, before, after) -> the stored value after
    the inputs move from `before` to `after` (q None: unknown; clear and preset both active: None)."""

    def __init__(self, kind, attrs):
        self.kind, self.a = kind, {k: v for k, v in attrs.items() if v is not None}

    def _on(self, key, st):
        return key in self.a and expr.value(self.a[key], st)

    def next(self, q, before, after):
        clr, pre = self._on("clear", after), self._on("preset", after)
        if clr or pre:
            return None if clr and pre else int(pre)
        if self.kind == "ff":
            edge = not self._on("clocked_on", before) and self._on("clocked_on", after)
            return expr.value(self.a["next_state"], before) if edge else q
        return expr.value(self.a["data_in"], after) if self._on("enable", after) else q


def out_value(fn, q, st):
    """A stored cell's output function (Liberty or cell.yaml) with the state variables at stored value q."""
    if q is None:
        return None
    return expr.value(fn, {**st, **{v: q if one else 1 - q for v, one in STATE_VALUES.items()}})


def program(model, pins, target, q):
    """The shortest list of single-input changes [(pin, level)] from every pin at 0 (stored value unknown) to
    the state `target` storing q; None when the model cannot get there."""
    zero = tuple(0 for _ in pins)
    st0 = dict(zip(pins, zero))
    start = (zero, model.next(None, st0, st0))
    goal = (tuple(target[p] for p in pins), q)
    prev, todo = {start: None}, deque([start])
    while todo:
        node = todo.popleft()
        if node == goal:
            path = []
            while prev[node]:
                node, change = prev[node]
                path.append(change)
            return path[::-1]
        bits, qq = node
        for n, p in enumerate(pins):
            nb = bits[:n] + (1 - bits[n],) + bits[n + 1:]
            nxt = (nb, model.next(qq, dict(zip(pins, bits)), dict(zip(pins, nb))))
            if nxt not in prev:
                prev[nxt] = (node, (p, nb[n]))
                todo.append(nxt)
    return None


def _power(w, k, vdd, high, t):
    """nW drawn at time t from instance k's VPWR and the sources of the pins in `high`."""
    return -vdd * sum(w.at(f"i({s})", t) for s in [f"vdd{k}"] + [f"vin{k}_{p.lower()}" for p in high]) * 1e9


def _level_row(spec, corner, pin, want, volts, vdd, where, at=None):
    x = volts / vdd
    ok = x >= D.FUNC_VIH if want else x <= D.FUNC_VIL
    return row(spec, corner, "function", f"{pin}={want} {where}", want, round(x, 4), ok, note="output / VDD",
               at=at or ("pin", pin, "function"))


def _tri_pins(spec, cell):
    """Pins with a three_state in the Liberty or in cell.yaml."""
    lib = [p for p, d in cell["pins"].items() if d["three_state"]]
    return lib + [p for p in (spec.data.get("three_state") or {}) if p not in lib]


def static_rows(spec, netlist, corner_name, cell, workdir):
    wd = workdir / corner_name / spec.short
    if not S.inputs(spec) and not S.inouts(spec):
        return _tie(spec, netlist, corner_name, cell, wd)
    rows, states = [], []
    stored = S.stored(spec)
    need = S.inputs(spec) + ([S.storage_pins(spec)["out"]] if stored else [])
    for w in cell["leakage"]:
        try:
            st = expr.when_state(w)
        except ValueError:
            st = {}
        full = all(p in st for p in need)
        released = [p for p, t in (spec.data.get("three_state") or {}).items()        # inouts the testbench drives
                    if p in S.inouts(spec) and full and expr.value(t, st)]
        if not full or not S.legal(spec, st) or any(p not in st for p in released):
            rows.append(row(spec, corner_name, "structure", f"leakage when {w!r}: not a complete legal state of "
                            f"{need + released}", None, None, False, at=("leakage", w)))
        else:
            states.append((w, st))
    if not states:
        return rows + [row(spec, corner_name, "structure", "no leakage_power states", None, None, False)]
    if stored:
        got, r = _stored_leakage(spec, netlist, corner_name, cell, states, wd)
        rows += r + _sequence(spec, netlist, corner_name, cell, wd)
    else:
        got, r = _comb_leakage(spec, netlist, corner_name, cell, states, wd)
        rows += r
        if _tri_pins(spec, cell):
            rows += _release(spec, netlist, corner_name, cell, states, wd)
    for w, (v, note) in got.items():
        rows.append(compare(spec, corner_name, "leakage", f"leakage when {w}", cell["leakage"][w], v, note=note,
                            at=("leakage", w)))
    where, at = f"cell_leakage_power (mean of {len(got)} states)", ("cell", "cell_leakage_power")
    if len(got) < len(cell["leakage"]):
        return rows + [row(spec, corner_name, "leakage", f"{where}: {len(cell['leakage'])} in the Liberty",
                           cell["cell_leakage_power"], None, False, at=at)]
    return rows + [compare(spec, corner_name, "leakage", where, cell["cell_leakage_power"],
                           sum(v for v, _ in got.values()) / len(got), at=at)]


def _drive(spec, st, skip=()):
    """Testbench levels of a state: every input, and the inouts it gives a value (the released ones)."""
    return {p: v for p, v in st.items() if p not in skip and (p in S.inputs(spec) or p in S.inouts(spec))}


def _ops(spec, netlist, corner, name, items, add, wd):
    """DC operating points of one instance per item, DECK_MAX instances a deck: add(dk, k, item) -> info
    places instance k; returns [(item, info, waves, vdd)]."""
    out = []
    for n in range(0, len(items), DECK_MAX):
        dk = Deck(spec, netlist, corner, f"{name}{n // DECK_MAX}")
        infos = [(it, add(dk, k, it)) for k, it in enumerate(items[n:n + DECK_MAX])]
        wv = dk.op(wd, LEAK_OPTS)
        out += [(it, info, wv, dk.vdd) for it, info in infos]
    return out


def _comb_leakage(spec, netlist, corner, cell, states, wd):
    def add(dk, k, item):
        drive = _drive(spec, item[1])
        nets = dk.dut(k, drive, float_pins=[p for p in spec.pins if p not in drive])
        high = [p for p, v in drive.items() if v]
        dk.save(f"i(vdd{k})", *[f"i(vin{k}_{p.lower()})" for p in high],
                *[f"v({nets[p]})" for p in spec.pins if p not in drive])
        return k, nets, high, drive
    got, rows = {}, []
    for (w, st), (k, nets, high, drive), wv, vdd in _ops(spec, netlist, corner, "leakage", states, add, wd):
        got[w] = (_power(wv, k, vdd, high, 0.0), "DC operating point")
        for p, d in cell["pins"].items():
            if p in drive or d["direction"] not in ("output", "inout") or not d["function"]:
                continue
            if d["three_state"] and expr.value(d["three_state"], st):
                continue
            want = expr.value(d["function"], st)
            rows.append(_level_row(spec, corner, p, want, wv.at(f"v({nets[p]})", 0.0), vdd, f"at {w}"))
    return got, rows


def _release(spec, netlist, corner, cell, states, wd):
    """three_state rows: per state and three-state pin, pulled up in one instance and down in another."""
    def add(dk, k, item):
        (w, st), p, volts = item
        drive = _drive(spec, st, skip=(p,))
        nets = dk.dut(k, drive, pulls=[(p, D.FUNC_TRI_R, volts * dk.vdd)],
                      float_pins=[x for x in spec.pins if x not in drive])
        dk.save(f"v({nets[p]})")
        return nets[p]
    items = [(ws, p, volts) for ws in states for p in _tri_pins(spec, cell) for volts in (1, 0)]
    res = _ops(spec, netlist, corner, "release", items, add, wd)
    rows = []
    for (((w, st), p, _), up, wu, vdd), (_, dn, wdn, _) in zip(res[::2], res[1::2]):      # pulled up, down
        a, b = wu.at(f"v({up})", 0.0) / vdd, wdn.at(f"v({dn})", 0.0) / vdd
        sim = 1 if a >= D.FUNC_VIH and b <= D.FUNC_VIL else 0 if (min(a, b) >= D.FUNC_VIH or max(a, b) <= D.FUNC_VIL) \
            else None
        tri = cell["pins"].get(p, {}).get("three_state")
        lib = expr.value(tri, st) if tri else 0
        rows.append(row(spec, corner, "three_state", f"{p} released at {w}", lib, sim, lib == sim,
                        note=f"pulled up {a:.3f}, down {b:.3f} x VDD", at=("pin", p, "three_state")))
    return rows


def _stored_leakage(spec, netlist, corner, cell, states, wd):
    kind, attrs = S.stored(spec)
    model, sp = Storage(kind, attrs), S.storage_pins(spec)
    ins, out, fn = S.inputs(spec), sp["out"], spec.data["function"][sp["out"]]
    dk = Deck(spec, netlist, corner, "leakage")
    plan, rows = [], []
    for k, (w, st) in enumerate(states):
        q = next((q for q in (0, 1) if out_value(fn, q, st) == st[out]), None)
        path = program(model, ins, st, q) if q is not None else None
        if path is None:
            rows.append(row(spec, corner, "structure", f"leakage when {w}: state not reachable", None, None, False,
                            at=("leakage", w)))
            continue
        waves = {p: Pwl(0) for p in ins}
        for n, (p, lvl) in enumerate(path):
            waves[p].edge(STEP * (n + 1), lvl, SLEW)
        nets = dk.dut(k, waves, float_pins=[out])
        high = [p for p in ins if st[p]]
        dk.save(f"i(vdd{k})", *[f"i(vin{k}_{p.lower()})" for p in high], f"v({nets[out]})")
        plan.append((k, w, st, nets, high))
    wv = dk.run(QUIET, wd, step=f"{QUIET / 50:g}n", options=QUIET_OPTS)
    got = {}
    for k, w, st, nets, high in plan:
        p_end, p_mid = _power(wv, k, dk.vdd, high, QUIET), _power(wv, k, dk.vdd, high, QUIET / 10)
        drift = abs(p_end - p_mid) / limits.tol("leakage", p_end)
        got[w] = (p_end, f"after {QUIET * 1e-6:g} ms quiet (change from {QUIET * 1e-7:g} ms: {drift:.2f} tol)")
        if drift > SETTLED:
            rows.append(row(spec, corner, "leakage", f"leakage when {w}: not settled", None, p_end, False,
                            note=got[w][1]))
        rows.append(_level_row(spec, corner, out, st[out], wv.at(f"v({nets[out]})", QUIET), dk.vdd, f"at {w}"))
    return got, rows


def _sequence(spec, netlist, corner, cell, wd):
    """SEQ_STEPS random single-input changes; Q before each next change against the Liberty's group."""
    kind = "ff" if cell["ff"] else "latch" if cell["latch"] else None
    sp = S.storage_pins(spec)
    out, ins = sp["out"], S.inputs(spec)
    fn = cell["pins"].get(out, {}).get("function")
    if kind is None or not fn:
        return [row(spec, corner, "structure", f"no ff / latch group or no function of {out}", None, None, False)]
    model = Storage(kind, cell[kind])
    rng = random.Random(f"{SEED}:{spec.short}:{corner}:sequence")
    st = {p: 0 for p in ins}
    q = model.next(None, st, st)
    waves, steps = {p: Pwl(0) for p in ins}, []
    for n in range(SEQ_STEPS):
        p = rng.choice(ins)
        new = {**st, p: 1 - st[p]}
        q = model.next(q, st, new)
        waves[p].edge(STEP * (n + 1), new[p], SLEW)
        steps.append((n, p, new, q))
        st = new
    dk = Deck(spec, netlist, corner, "sequence")
    nets = dk.dut(0, waves, float_pins=[out])
    dk.save(f"v({nets[out]})")
    wv = dk.run(STEP * (SEQ_STEPS + 1), wd)
    rows, known = [], 0
    for n, p, st, q in steps:
        want = out_value(fn, q, st)
        if want is None:
            continue
        known += 1
        when = "&".join(x if st[x] else f"!{x}" for x in ins)
        rows.append(_level_row(spec, corner, out, want, wv.at(f"v({nets[out]})", STEP * (n + 2) - D.ramp(SLEW)),
                               dk.vdd, f"after step {n + 1}/{SEQ_STEPS} ({p} {'rises' if st[p] else 'falls'}; {when})",
                               at=("cell", kind)))
    if known < SEQ_MIN:
        rows.append(row(spec, corner, "function", f"sequence: {known} steps with a known stored value", SEQ_MIN,
                        known, False, at=("cell", kind)))
    return rows


def _tie(spec, netlist, corner, cell, wd):
    """One unloaded instance (leakage), one with each output loaded to the opposite rail of its function."""
    dk = Deck(spec, netlist, corner, "tie")
    outs = [p for p in spec.pins if p not in S.inputs(spec)]
    dk.dut(0, {}, float_pins=outs)
    rows, want = [], {}
    for p in outs:
        fn = cell["pins"].get(p, {}).get("function")
        if not fn or expr.names(fn):
            rows.append(row(spec, corner, "function", f"{p}: Liberty function {fn!r} is not a constant", None, None,
                            False, at=("pin", p, "function")))
        else:
            want[p] = expr.value(fn, {})
    nets = dk.dut(1, {}, pulls=[(p, D.TIE_LOAD_R, 0.0 if v else dk.vdd) for p, v in want.items()], float_pins=outs)
    dk.save("i(vdd0)", *[f"v({nets[p]})" for p in want])
    wv = dk.op(wd, LEAK_OPTS)
    for p, v in want.items():
        x = wv.at(f"v({nets[p]})", 0.0) / dk.vdd
        ok = x >= D.TIE_HI_MIN if v else x <= D.TIE_LO_MAX
        rows.append(row(spec, corner, "function", f"{p}={v} under {D.TIE_LOAD_R:g} Ohm to the opposite rail", v,
                        round(x, 5), ok, note="output / VDD", at=("pin", p, "function")))
    leak = _power(wv, 0, dk.vdd, [], 0.0)
    for w, v in cell["leakage"].items():
        rows.append(compare(spec, corner, "leakage", f"leakage when {w!r}", v, leak, at=("leakage", w)))
    rows.append(compare(spec, corner, "leakage", "cell_leakage_power (the one state)", cell["cell_leakage_power"],
                        leak, note="DC operating point", at=("cell", "cell_leakage_power")))
    return rows
