"""Cell functions from cell.yaml (Verilog-style: ! & | ^ ( ) 1'b0 1'b1): pins, arcs, timing sense, syntax per view.
Used to plan benches (which input toggles which output, with which side inputs); the functional check takes its
expected values from the Verilog model run in Icarus, not from here."""
from __future__ import annotations
import itertools
import re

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


def to_verilog(expr):
    return "".join({"!": "~"}.get(x, x) for x in _tokens(expr))


def states(pins):
    """Every assignment of `pins`, in counting order (first pin most significant)."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def when(state):
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def combinational_arcs(spec):
    """[(out, inp, side_state, sense)]: for each output and each input in its support, a side-input state that
    makes the output follow the input, and the timing sense over all side states."""
    arcs = []
    for out, expr in spec.data["function"].items():
        for inp in support(expr):
            others = [p for p in support(expr) if p != inp]
            side, pos, neg = None, True, True
            for s in states(others):
                lo, hi = evaluate(expr, {**s, inp: 0}), evaluate(expr, {**s, inp: 1})
                pos, neg = pos and hi >= lo, neg and hi <= lo
                if lo != hi and side is None:
                    side = s
            if side is not None:
                sense = "positive_unate" if pos else "negative_unate" if neg else "non_unate"
                arcs.append((out, inp, side, sense))
    return arcs
