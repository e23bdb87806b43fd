"""What the Liberty must hold, derived from the cell's source (cell.yaml: pins, function, three_state, ff / latch,
onehot, illegal) by this module's own reading, apart from the characteriser's logic module; and the side
states of an arc.

  expected_groups(spec) -> {(pin, related_pin, timing_type, timing_sense)}     timing groups
  expected_power(spec)  -> {(pin, related_pin, when)}                          internal_power groups
  comb_arcs(spec)       -> [(out, inp, sense)]      combinational timing groups (incl. a latch's data arc and a
                                                    three-state output's data arc)
  side_states(spec, out, inp, sense, rng, hints) -> [state]   states of the other pins in which `out` follows
                                                    (positive_unate) or inverts (negative_unate) `inp`
"""
from __future__ import annotations
import itertools
from . import expr
from .limits import ENUMERATE_MAX, SAMPLE_TRIES, SIDE_RANDOM

STATE_VARS = ("IQ", "IQN", "IQ_N")


def inputs(spec):
    return [p for p, d in spec.pins.items() if d == "input"]


def inouts(spec):
    return [p for p, d in spec.pins.items() if d == "inout"]


def stored(spec):
    """('ff' | 'latch', attrs) from cell.yaml, or None."""
    for kind in ("ff", "latch"):
        if spec.data.get(kind):
            return kind, dict(spec.data[kind])
    return None


def _active(text):
    """(pin, level at which it is active) of a pin literal: 'CLK' -> (CLK, 1), '!RESET_B' -> (RESET_B, 0)."""
    t = text.strip()
    return (t[1:].strip(), 0) if t.startswith("!") else (t, 1)


def storage_pins(spec):
    """{clock, clock_level, data, out, clear, preset} of a stored cell: clock is the ff's clocked_on pin or the
    latch's enable, clock_level the level that captures (ff: the edge to it) / opens (latch)."""
    kind, a = stored(spec)
    clock, lvl = _active(a["clocked_on"] if kind == "ff" else a["enable"])
    data = (a.get("next_state") if kind == "ff" else a.get("data_in")).strip()
    out = next(p for p, f in spec.data["function"].items() if f.strip() in STATE_VARS)
    return {"kind": kind, "clock": clock, "clock_level": lvl, "data": data, "out": out,
            "clear": _active(a["clear"]) if a.get("clear") else None,
            "preset": _active(a["preset"]) if a.get("preset") else None}


def legal(spec, st):
    """A state the cell may see: not `illegal`, at most one `onehot` select high."""
    ill = spec.data.get("illegal")
    if ill and expr.value(ill, st):
        return False
    oh = spec.data.get("onehot") or []
    return sum(st.get(p, 0) for p in oh) <= 1


def comb_arcs(spec):
    key = (spec.name, repr(spec.data))
    if key not in _ARCS:
        _ARCS[key] = _comb_arcs(spec)
    return list(_ARCS[key])


_ARCS = {}          # comb_arcs per cell source


def key(state):
    """A state as a hashable key."""
    return tuple(sorted(state.items()))


def _comb_arcs(spec):
    out = []
    st = stored(spec)
    if st:
        sp = storage_pins(spec)
        if sp["kind"] == "latch":
            out.append((sp["out"], sp["data"], "positive_unate"))
        return out
    fn, tri = spec.data.get("function", {}), spec.data.get("three_state") or {}
    for o, f in fn.items():
        sup = sorted(expr.names(f)) if f.strip() not in ("1'b1", "1'b0") else []
        for inp in sup:
            senses = set()
            for s in _space(spec, o, inp):
                if o in tri and expr.value(tri[o], s):
                    continue
                a, b = expr.value(f, {**s, inp: 0}), expr.value(f, {**s, inp: 1})
                if a != b:
                    senses.add("positive_unate" if b else "negative_unate")
                if len(senses) == 2:
                    break
            out += [(o, inp, x) for x in sorted(senses)]
    return out


def _others(spec, out, inp):
    return [p for p in inputs(spec) + inouts(spec) if p not in (out, inp)]


def _space(spec, out, inp, rng=None):
    """Legal states of the pins other than out / inp: all of them (up to ENUMERATE_MAX), else SAMPLE_TRIES
    random draws (one-hot selects drawn as a code: none or one high)."""
    others = _others(spec, out, inp)
    if 2 ** len(others) <= ENUMERATE_MAX:
        for bits in itertools.product((0, 1), repeat=len(others)):
            s = dict(zip(others, bits))
            if legal(spec, {**s, inp: 0}) and legal(spec, {**s, inp: 1}):
                yield s
        return
    import random
    rng = rng or random.Random(0)
    oh = [p for p in (spec.data.get("onehot") or []) if p in others]
    for _ in range(SAMPLE_TRIES):
        s = {p: rng.randint(0, 1) for p in others if p not in oh}
        k = rng.randrange(len(oh) + 1) if oh else 0
        s.update({p: int(n == k - 1) for n, p in enumerate(oh)})
        if legal(spec, {**s, inp: 0}) and legal(spec, {**s, inp: 1}):
            yield s


def sensitising(spec, out, inp, sense, s):
    """True when, in side state s, `out` follows (positive) or inverts (negative) `inp`."""
    st = stored(spec)
    if st:
        sp = storage_pins(spec)
        return s.get(sp["clock"]) == sp["clock_level"] and sense == "positive_unate"
    f = spec.data["function"][out]
    tri = (spec.data.get("three_state") or {}).get(out)
    if tri and expr.value(tri, {**s, inp: 0}):
        return False
    a, b = expr.value(f, {**s, inp: 0}), expr.value(f, {**s, inp: 1})
    return a != b and (b == 1) == (sense == "positive_unate")


def side_states(spec, out, inp, sense, rng, hints=()):
    """The characteriser's states for this arc (`hints`, `when` texts: checked to be sensitising) and
    SIDE_RANDOM more drawn at random from every sensitising legal state, in that order, without repeats."""
    st = stored(spec)
    if st:                       # a latch's data arc: the latch open, clear / preset released
        sp = storage_pins(spec)
        s = {p: 0 for p in inputs(spec) if p != inp}
        s[sp["clock"]] = sp["clock_level"]
        for x in ("clear", "preset"):
            if sp[x]:
                s[sp[x][0]] = 1 - sp[x][1]
        return [s]
    chosen, seen = [], set()
    for h in hints:
        s = expr.when_state(h)
        s = {p: s[p] for p in _others(spec, out, inp)}
        if not sensitising(spec, out, inp, sense, s):
            raise ValueError(f"{spec.short}: recorded side state {h} of {inp}->{out} ({sense}) does not "
                             "sensitise the arc")
        if key(s) not in seen:
            seen.add(key(s))
            chosen.append(s)
    uniq = []
    for s in _space(spec, out, inp, rng):
        if key(s) not in seen and sensitising(spec, out, inp, sense, s):
            seen.add(key(s))
            uniq.append(s)
    return chosen + rng.sample(uniq, min(SIDE_RANDOM, len(uniq)))


def expected_groups(spec):
    g = {(o, i, "combinational", s) for o, i, s in comb_arcs(spec)}
    for o, t in (spec.data.get("three_state") or {}).items():
        for en in sorted(expr.names(t)):
            on = 1 - _level_releasing(t, en)
            g.add((o, en, "three_state_enable", "positive_unate" if on else "negative_unate"))
            g.add((o, en, "three_state_disable", "negative_unate" if on else "positive_unate"))
    if stored(spec):
        sp = storage_pins(spec)
        c, lv, d, q = sp["clock"], sp["clock_level"], sp["data"], sp["out"]
        edge_open = "rising" if lv else "falling"
        edge_cap = edge_open if sp["kind"] == "ff" else ("falling" if lv else "rising")
        g.add((q, c, f"{edge_open}_edge", "non_unate"))
        g.add((d, c, f"setup_{edge_cap}", None))
        g.add((d, c, f"hold_{edge_cap}", None))
        g.add((c, c, "min_pulse_width", None))
        for kind, qv in (("clear", 0), ("preset", 1)):
            if sp[kind]:
                pin, alv = sp[kind]
                # q moves to qv when pin moves to alv: positive when both go the same way
                g.add((q, pin, kind, "positive_unate" if alv == qv else "negative_unate"))
                g.add((pin, c, f"recovery_{edge_cap}", None))
                g.add((pin, c, f"removal_{edge_cap}", None))
                g.add((pin, pin, "min_pulse_width", None))
    return g


def _level_releasing(text, pin):
    """The level of `pin` at which the three_state expression (a single literal) releases the output."""
    p, lvl = _active(text)
    if p != pin:
        raise ValueError(f"three_state {text!r}: only a single pin literal is supported")
    return lvl


def expected_power(spec):
    g = set()
    for o, i, s in comb_arcs(spec):
        g.add((o, i, None))
    for o, t in (spec.data.get("three_state") or {}).items():
        data = sorted({i for oo, i, _ in comb_arcs(spec) if oo == o})
        for en in sorted(expr.names(t)):
            for d in data:
                g.add((o, en, d))
                g.add((o, en, f"!{d}"))
    if stored(spec):
        sp = storage_pins(spec)
        g.add((sp["out"], sp["clock"], None))
        for kind in ("clear", "preset"):
            if sp[kind]:
                g.add((sp["out"], sp[kind][0], None))
        for p in inputs(spec):
            g.add((p, None, None))
    return g
