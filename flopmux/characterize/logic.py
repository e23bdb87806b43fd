"""Cell functions from cell.yaml (Verilog-style: ! & | ^ ( ) 1'b0 1'b1): pins, arcs, timing sense, syntax per view.
Used to plan benches (which input toggles which output, with which side inputs); the functional check takes its
expected values from the Verilog model run in Icarus, not from here.

cell.yaml keys (all parsed by `describe(spec)` below; combinational cells use only pins + function):

  pins:        {D: input, CLK: input, Q: output}
  function:    {Q: IQ}                 output function; a stored cell's outputs are IQ or IQ_N, the state
                                       variables of its Liberty ff / latch group ("IQ", "IQ_N", as the kit)
  ff:          {clocked_on: CLK, next_state: D, clear: "!RESET_B", preset: "!SET_B"}
                                       edge-triggered storage (Liberty ff group); clocked_on "CLK" = rising
                                       edge, "!CLK" = falling; clear / preset optional, asynchronous, each a
                                       pin or its negation (active level)
  latch:       {enable: WE, data_in: D, clear: ...}
                                       level-sensitive storage (Liberty latch group); transparent while
                                       `enable` is true ("WE": high, "!WE": low)
  three_state: {Z: "!EN"}              output Z is high impedance while the expression is true (Liberty pin
                                       `three_state`); a pin or its negation; the function gives Z when driven
  clocks:      [CLK]                   pins written `clock : true` (default: the ff clock / latch enable)
  illegal:     "ENAB&ENBA"             input states the cell must never see (Verilog: every driven pin x);
                                       not characterised, not applied by the functional check

Pins `inout` (e.g. {A: inout, B: inout}, function {B: A, A: B}, three_state {B: "!ENAB", A: "!ENBA"}): each
is an output while its enable drives it and an input (driven from outside) while it is released. A cell's
static states (`static_states`) then hold the inputs and the released inouts; the driven ones follow.

For the benches next_state / data_in must be a single input pin (the Verilog model takes any expression).
`describe(spec)` returns a Seq (kind, clock, clock_high, data, clear, preset, out, out_inv) or None; `tristate(spec)`
gives {out: (pin, level that drives the output)}.
"""
from __future__ import annotations
import itertools
import re
from dataclasses import dataclass

_TOK = re.compile(r"\s*(1'b[01]|[A-Za-z_][A-Za-z0-9_]*|[!~&|^()])")


def _tokens(expr):
    out, pos, expr = [], 0, expr.strip()
    while pos < len(expr):
        m = _TOK.match(expr, pos)
        if not m:
            raise ValueError(f"bad function {expr!r} at {pos}")
        out.append(m.group(1))
        pos = m.end()
    return out


def inputs(spec):
    return [p for p, d in spec.pins.items() if d == "input"]


def outputs(spec):
    return [p for p, d in spec.pins.items() if d == "output"]


def inouts(spec):
    return [p for p, d in spec.pins.items() if d == "inout"]


def driven(spec):
    """Pins the cell can drive: outputs, then inouts."""
    return outputs(spec) + inouts(spec)


def legal(spec, state):
    """False when `state` (complete over the inputs) satisfies the cell.yaml `illegal` expression."""
    expr = spec.data.get("illegal")
    return not (expr and evaluate(expr, state))


def released(spec, state):
    """Inout pins the cell does not drive in `state` (their three_state expression true)."""
    tri = tristate(spec)
    return [p for p in inouts(spec) if state[tri[p][0]] != tri[p][1]]


def static_states(spec):
    """States applied to a combinational cell: every legal input combination; for a cell with inouts each
    combined with every value of the inouts it releases (the ones it drives are not forced)."""
    out = []
    for st in states(inputs(spec)):
        if not legal(spec, st):
            continue
        out += [{**st, **r} for r in states(released(spec, st))]
    return out


def support(expr):
    return [t for t in dict.fromkeys(_tokens(expr)) if t[0].isalpha()]


def evaluate(expr, values):
    """Boolean value (0/1) of `expr` for {pin: 0/1}."""
    py = " ".join({"!": "~", "~": "~", "1'b1": "1", "1'b0": "0"}.get(t, f"_v[{t!r}]" if t[0].isalpha() else t)
                  for t in _tokens(expr))
    return eval(py, {"__builtins__": {}}, {"_v": values}) & 1


def to_liberty(expr):
    t = "".join({"~": "!", "1'b1": "1", "1'b0": "0"}.get(x, x) for x in _tokens(expr))
    return t if t in ("0", "1") else f"({t})"


def to_liberty_bare(expr):
    """Liberty syntax without the enclosing parentheses (ff / latch group attributes, as the kit writes them)."""
    return "".join({"~": "!", "1'b1": "1", "1'b0": "0"}.get(x, x) for x in _tokens(expr))


def to_verilog(expr):
    return "".join({"!": "~"}.get(x, x) for x in _tokens(expr))


def states(pins):
    """Every assignment of `pins`, in counting order (first pin most significant)."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def when(state):
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def parse_when(text):
    """{pin: 0/1} of a `when` string written by when()."""
    return {t.lstrip("!"): int(not t.startswith("!")) for t in text.split("&")} if text else {}


# ------------------------------------------------------------------ one-hot selects
def onehot(spec):
    """Select pins of a one-hot cell (cell.yaml `onehot: [S0, S1, ...]`, each an input). Legal codes: at most one
    of them high (none high is defined by the function too). The characterisation applies legal codes only;
    the function (and the Verilog model) covers every code, illegal ones included."""
    sel = list(spec.data.get("onehot") or [])
    bad = [p for p in sel if spec.pins.get(p) != "input"]
    if bad:
        raise ValueError(f"{spec.short}: onehot pins {bad} are not inputs")
    return sel


def _codes(sel):
    """Legal select codes: none high, then each one high."""
    return [{p: 0 for p in sel}] + [{p: int(p == q) for p in sel} for q in sel]


def _side_states(spec, others):
    """Side-input states over `others` tried for an arc: every state, or for a one-hot cell the legal select
    codes times data all low / all high, or for a binary-select cell _bin_side_states."""
    if binsel(spec):
        return _bin_side_states(spec, others)
    sel = [p for p in onehot(spec) if p in others]
    if not onehot(spec):
        return states(others)
    data = [p for p in others if p not in sel]
    return [{**c, **{p: v for p in data}} for c in _codes(sel) for v in (0, 1)]


def _onehot_states(spec, multi):
    """One-hot cell states: for no select high, data all low / all high; for select k high, data all low, only
    A_k... (the data pin in the term of select k: the input other than k in its AND term) high, all high, all
    but it high. With `multi`, illegal codes too: every select high with data all low, each one high, all high."""
    ins, sel = inputs(spec), onehot(spec)
    data = [p for p in ins if p not in sel]
    partner = _partners(spec)
    out = []
    for c in _codes(sel):
        k = next((p for p, v in c.items() if v), None)
        dsts = [{p: 0 for p in data}, {p: 1 for p in data}]
        if k:
            dsts = [dsts[0], {p: int(p == partner[k]) for p in data}, dsts[1], {p: int(p != partner[k]) for p in data}]
        out += [{**c, **d} for d in dsts]
    if multi:
        allsel = {p: 1 for p in sel}
        out += [{**allsel, **{p: int(p == q) for p in data}} for q in [None] + data] + [{**allsel, **{p: 1 for p in data}}]
    return [{p: st[p] for p in ins} for st in out]


def _partners(spec):
    """select pin -> the data pin ANDed with it in the function ((A0&S0)|...)."""
    out = {}
    for expr in spec.data["function"].values():
        for term in expr.replace("(", " ").replace(")", " ").split("|"):
            pins = [t.strip() for t in term.split("&")]
            for s in pins:
                if s in onehot(spec):
                    out[s] = next(p for p in pins if p != s)
    return out


# ------------------------------------------------------------------ binary selects
def binsel(spec):
    """(selects, data) of a binary-select cell (cell.yaml `select: [S0, S1, ...]`, least significant first):
    out = data[code], code = sum(S_j << j), data = the other inputs in pin order. None for other cells."""
    sel = list(spec.data.get("select") or [])
    if not sel:
        return None
    data = [p for p in inputs(spec) if p not in sel]
    if any(spec.pins.get(p) != "input" for p in sel) or len(data) != 2 ** len(sel):
        raise ValueError(f"{spec.short}: select {sel} needs {2 ** len(sel)} data inputs, has {len(data)}")
    return sel, data


def _code(sel, c):
    return {p: (c >> j) & 1 for j, p in enumerate(sel)}


def _bin_states(spec, full):
    """Binary-select states: for every code the selected data input 0 with the others 1, then 1 with the others
    0; with `full` also data all 0 and all 1 per code, and for every select S_j with data P_j (data[i] = bit j of
    i, so out = S_j) and its complement (out = !S_j): S_j rising and falling with the other selects all 0, then
    all 1 (every select toggles alone, with data that makes the output follow it)."""
    sel, data = binsel(spec)
    out = []
    for c in range(2 ** len(sel)):
        ds = [{p: int(i != c) for i, p in enumerate(data)}, {p: int(i == c) for i, p in enumerate(data)}]
        if full:
            ds = [{p: 0 for p in data}, ds[1], {p: 1 for p in data}, ds[0]]
        out += [{**_code(sel, c), **d} for d in ds]
    if full:
        top = 2 ** len(sel) - 1
        for j in range(len(sel)):
            for inv in (0, 1):
                pj = {p: ((i >> j) & 1) ^ inv for i, p in enumerate(data)}
                out += [{**_code(sel, c), **pj} for c in (0, 1 << j, 0, top, top ^ (1 << j), top)]
    return [{p: st[p] for p in inputs(spec)} for st in out]


def _bin_side_states(spec, others):
    """Side states for an arc of a binary-select cell. Data input arc: every code with the other data all 0 /
    all 1. Select S_j arc: every code of the other selects with data P_j and its complement."""
    sel, data = binsel(spec)
    inp = next(p for p in inputs(spec) if p not in others)
    if inp in data:
        return [{**{p: v for p, v in _code(sel, c).items()}, **{p: v for p in data if p != inp}}
                for c in range(2 ** len(sel)) for v in (0, 1)]
    j = sel.index(inp)
    rest = [p for p in sel if p != inp]
    out = []
    for inv in (0, 1):
        pj = {p: ((i >> j) & 1) ^ inv for i, p in enumerate(data)}
        out += [{**{p: (c >> n) & 1 for n, p in enumerate(rest)}, **pj} for c in range(2 ** len(rest))]
    return out


def leakage_states(spec):
    """Input states of the leakage table: static_states (every legal state, released inouts both ways), or the legal one-hot states of _onehot_states, or the
    binary-select states of _bin_states (per code: selected input walked 0/1 against the others)."""
    if binsel(spec):
        return _bin_states(spec, full=False)
    return _onehot_states(spec, multi=False) if onehot(spec) else static_states(spec)


def check_states(spec):
    """Input states whose outputs the model checks compare: every state, or for a one-hot cell the legal
    states of _onehot_states plus illegal codes (several selects high), or the full binary-select set."""
    if binsel(spec):
        return _bin_states(spec, full=True)
    return _onehot_states(spec, multi=True) if onehot(spec) else states(inputs(spec))


def combinational_arcs(spec):
    """[(out, inp, side_state, sense)]: for each output and each input in its support, a side-input state that
    makes the output follow the input, and the timing sense over all side states. Outputs of stored state
    (IQ, IQ_N) have none; a three-state output's side state includes its enabling pin at the driving level.
    One-hot cells: side states and sense over the legal states of _side_states only."""
    arcs = []
    tri = tristate(spec)
    for out, expr in spec.data["function"].items():
        if spec.pins.get(out) == "inout" and out not in tri:
            raise ValueError(f"{spec.short}: inout {out} without three_state")
        if set(support(expr)) & set(STATE_VARS):
            continue
        en = {tri[out][0]: tri[out][1]} if out in tri else {}
        for inp in support(expr):
            own = {tri[inp][0]: 1 - tri[inp][1]} if inp in tri else {}     # an inout input: its driver released
            others = [p for p in support(expr) if p != inp]
            side, pos, neg = None, True, True
            for s in _side_states(spec, others):
                lo, hi = evaluate(expr, {**s, inp: 0}), evaluate(expr, {**s, inp: 1})
                pos, neg = pos and hi >= lo, neg and hi <= lo
                if lo != hi and side is None:
                    side = {**s, **en, **own}
            if side is not None:
                sense = "positive_unate" if pos else "negative_unate" if neg else "non_unate"
                arcs.append((out, inp, side, sense))
    return arcs


SENSES = ("positive_unate", "negative_unate")


def arc_cases(spec):
    """[(out, inp, sense, [side states])]: the combinational arcs of `combinational_arcs` split by the sense in
    which the output follows the input (a non-unate arc gives a positive_unate and a negative_unate case, the
    kit's way of writing its mux select arcs), each with every side state of `arc_side_states` that gives it.
    The characterisation stores, per case, the worst over these states (definitions.py)."""
    out = []
    for o, inp, _, _ in combinational_arcs(spec):
        st = arc_side_states(spec, o, inp)
        out += [(o, inp, sense, st[sense]) for sense in SENSES if st[sense]]
    return out


def arc_side_states(spec, out, inp):
    """{sense: [side states]} of arc inp -> out: the complete input states (inp left out; a three-state
    output's enable at its driving level, an inout input's own driver released) in which the output follows
    (positive_unate) or inverts (negative_unate) `inp`, over the candidate set of `_arc_candidates`; legal
    states only."""
    tri = tristate(spec)
    expr = spec.data["function"][out]
    en = {tri[out][0]: tri[out][1]} if out in tri else {}
    own = {tri[inp][0]: 1 - tri[inp][1]} if inp in tri else {}
    res = {s: [] for s in SENSES}
    seen = set()
    for s in _arc_candidates(spec, expr, inp):
        side = {**s, **en, **own}
        key = tuple(sorted(side.items()))
        if key in seen:
            continue
        seen.add(key)
        f = follows(expr, side, inp)
        if not f:
            continue
        full = lambda v: {**{p: 0 for p in inputs(spec) if p not in side and p != inp}, **side, inp: v}
        if spec.data.get("illegal") and not (legal(spec, full(0)) and legal(spec, full(1))):
            continue
        res["positive_unate" if f > 0 else "negative_unate"].append(side)
    return res


def follows(expr, side, inp):
    """+1 when `expr` follows `inp` in side state `side`, -1 when it inverts it, 0 when it does not depend on it."""
    return evaluate(expr, {**side, inp: 1}) - evaluate(expr, {**side, inp: 0})


def _arc_candidates(spec, expr, inp):
    """Side states over the function's other support pins tried for arc `inp`:
    - binary-select cells (`select`): a data input with its own code selected and the other data all 0 / all
      1; a select S_j with every code of the other selects, the selected pair in both orders (the output
      following or inverting S_j) and the data of the pairs not selected all 0, all 1, ordered as the selected
      pair, or the other way round;
    - one-hot cells (`onehot`): the arc's own term enabled (its select or its data high), the other selects
      low (the only legal codes), the other data all 0 / all 1;
    - other cells: every state."""
    others = [p for p in support(expr) if p != inp]
    if binsel(spec):
        sel, data = binsel(spec)
        if inp in data:
            c = data.index(inp)
            return [{**_code(sel, c), **{p: v for p in data if p != inp}} for v in (0, 1)]
        j = sel.index(inp)
        rest = [p for p in sel if p != inp]
        out = []
        for c in range(2 ** len(rest)):
            code = {p: (c >> n) & 1 for n, p in enumerate(rest)}
            full = sum(code[p] << sel.index(p) for p in rest)
            pair = {full, full | (1 << j)}
            for inv in (0, 1):                         # inv 0: data[i] = bit j of i on the pair (X follows S_j)
                pj = {p: ((i >> j) & 1) ^ inv for i, p in enumerate(data)}
                for un in ("same", "other", 0, 1):
                    d = {p: (pj[p] if un == "same" else 1 - pj[p] if un == "other" else un) if i not in pair
                         else pj[p] for i, p in enumerate(data)}
                    out.append({**code, **d})
        return out
    sel = onehot(spec)
    if sel:
        data = [p for p in others if p not in sel]
        partner = _partners(spec)
        mate = partner[inp] if inp in sel else next(s for s, d in partner.items() if d == inp)
        return [{**{p: 0 for p in sel if p != inp}, **{p: v for p in data}, mate: 1} for v in (0, 1)]
    return states(others)


# ------------------------------------------------------------------ stored state and three-state outputs
STATE_VARS = ("IQ", "IQ_N")
STORAGE_KEYS = ("ff", "latch")


@dataclass(frozen=True)
class Seq:
    """A stored cell as the benches see it. `clock`: ff clock or latch enable; `clock_high`: True when the
    rising edge captures (ff) / high is transparent (latch). `clear` / `preset`: (pin, active level) or None.
    `out`: the output pin carrying the state, `out_inv`: True when it is IQ_N."""
    kind: str
    clock: str
    clock_high: bool
    data: str
    clear: tuple = None
    preset: tuple = None
    out: str = None
    out_inv: bool = False
    group: tuple = ()            # (key, expression) of the cell.yaml group, Liberty order


def literal(expr, spec=None):
    """(pin, level) of "PIN" (1) or "!PIN" (0); ValueError otherwise."""
    t = _tokens(str(expr))
    if len(t) == 1 and t[0][0].isalpha():
        pin, lvl = t[0], 1
    elif len(t) == 2 and t[0] in "!~" and t[1][0].isalpha():
        pin, lvl = t[1], 0
    else:
        raise ValueError(f"{expr!r}: expected a pin or its negation")
    if spec is not None and spec.pins.get(pin) != "input":
        raise ValueError(f"{expr!r}: {pin} is not an input of {spec.short}")
    return pin, lvl


def describe(spec):
    """Seq of a cell with an `ff:` or `latch:` group, None for a combinational cell; ValueError on a malformed
    description (unknown keys, both groups, data not a single input, no output of IQ / IQ_N)."""
    keys = [k for k in STORAGE_KEYS if k in spec.data]
    if not keys:
        return None
    if len(keys) > 1:
        raise ValueError(f"{spec.short}: both ff and latch given")
    kind, g = keys[0], dict(spec.data[keys[0]])
    need = ("clocked_on", "next_state") if kind == "ff" else ("enable", "data_in")
    allowed = need + ("clear", "preset")
    bad = [k for k in g if k not in allowed] + [k for k in need if k not in g]
    if bad:
        raise ValueError(f"{spec.short}: {kind} group: bad or missing keys {bad} (allowed {allowed})")
    clock, high = literal(g[need[0]], spec)
    data, dl = literal(g[need[1]], spec)
    if not dl:
        raise ValueError(f"{spec.short}: {need[1]} must be a single input pin for characterisation")
    outs = [(o, f.strip()) for o, f in spec.data["function"].items() if f.strip() in STATE_VARS]
    if not outs:
        raise ValueError(f"{spec.short}: no output with function IQ or IQ_N")
    out, f = outs[0]
    return Seq(kind, clock, bool(high), data,
               literal(g["clear"], spec) if "clear" in g else None,
               literal(g["preset"], spec) if "preset" in g else None,
               out, f == "IQ_N", tuple((k, str(g[k])) for k in sorted(g)))


def tristate(spec):
    """{output: (pin, level at which the output is driven)} from `three_state: {Z: "!EN"}` (Z floats while
    the expression is true)."""
    out = {}
    for o, expr in (spec.data.get("three_state") or {}).items():
        if spec.pins.get(o) not in ("output", "inout"):
            raise ValueError(f"{spec.short}: three_state on {o}, not an output or inout")
        pin, lvl = literal(expr, spec)
        out[o] = (pin, 1 - lvl)
    return out


def clocks(spec):
    """Pins written `clock : true`: cell.yaml `clocks`, default the ff clock / latch enable."""
    if "clocks" in spec.data:
        return list(spec.data["clocks"])
    seq = describe(spec)
    return [seq.clock] if seq else []


def seq_next(seq, q, before, after):
    """Stored value after the inputs change from `before` to `after` (both complete {pin: 0/1}), from `q`."""
    for pin_lvl, val in ((seq.clear, 0), (seq.preset, 1)):
        if pin_lvl and after[pin_lvl[0]] == pin_lvl[1]:
            return val
    c = seq.clock
    if seq.kind == "ff":
        edge = before[c] != after[c] and after[c] == int(seq.clock_high)
        return before[seq.data] if edge else q
    return after[seq.data] if after[c] == int(seq.clock_high) else q


def out_value(seq, q):
    return 1 - q if seq.out_inv else q


def inactive(seq):
    """Input levels (clear / preset released, clock at its idle level) besides data."""
    st = {seq.clock: 1 - int(seq.clock_high)}
    for pl in (seq.clear, seq.preset):
        if pl:
            st[pl[0]] = 1 - pl[1]
    return st


def program(seq, q):
    """Input steps (complete states of the storage pins) that leave the cell storing `q`, clock idle and
    clear / preset released: ff: data = q, clock active edge, clock back idle; latch: open with data = q, close."""
    idle = {**inactive(seq), seq.data: q}
    act = {**idle, seq.clock: int(seq.clock_high)}
    return [idle, act, idle]


def storage_states(spec):
    """[(input state, q)] reachable statically: q forced by an active clear / preset or a transparent latch
    leaves a single state; the rest have both."""
    seq, ins = describe(spec), inputs(spec)
    out = []
    for st in states(ins):
        for q in (0, 1):
            if seq_next(seq, q, st, st) == q:
                out.append((st, q))
    return out
