"""Boolean expressions of Liberty (function, three_state, when, ff / latch attributes) and of cell.yaml, parsed
and evaluated here, apart from the characteriser's logic module.

  parse(text) -> tree;  value(text, state) -> 0 | 1;  names(text) -> set of pin names
Operators: ! (prefix) and ' (postfix) not; & * or juxtaposition and; ^ xor; | + or; parentheses; constants
0, 1, 1'b0, 1'b1. Precedence: not > and > xor > or.
"""
from __future__ import annotations
import functools
import re

_TOK = re.compile(r"\s*(1'b[01]|[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*^|+()])")


def _tokens(text):
    pos, out = 0, []
    text = text.strip()
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m:
            raise ValueError(f"cannot read {text!r} at {pos}")
        out.append(m.group(1))
        pos = m.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    return out


@functools.lru_cache(maxsize=None)
def parse(text):
    toks = _tokens(text)
    at = [0]

    def peek():
        return toks[at[0]] if at[0] < len(toks) else None

    def take():
        at[0] += 1
        return toks[at[0] - 1]

    def atom():
        t = take()
        if t == "(":
            e = orx()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {text!r}")
        elif t == "!":
            return ("not", atom())
        elif t in ("0", "1'b0"):
            e = ("const", 0)
        elif t in ("1", "1'b1"):
            e = ("const", 1)
        elif re.match(r"[A-Za-z_]", t):
            e = ("pin", t)
        else:
            raise ValueError(f"unexpected {t!r} in {text!r}")
        while peek() == "'":
            take()
            e = ("not", e)
        return e

    def andx():
        e = atom()
        while peek() is not None and peek() not in ("|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            e = ("and", e, atom())
        return e

    def xorx():
        e = andx()
        while peek() == "^":
            take()
            e = ("xor", e, andx())
        return e

    def orx():
        e = xorx()
        while peek() in ("|", "+"):
            take()
            e = ("or", e, xorx())
        return e
    tree = orx()
    if at[0] != len(toks):
        raise ValueError(f"trailing text in {text!r}")
    return tree


_OPS = {"and": "&", "or": "|", "xor": "^"}


def _py(t):
    """Python text of a tree over a state dict `s` (bitwise operators: every operand is read, so a pin missing
    from the state raises KeyError as _ev does)."""
    k = t[0]
    if k == "const":
        return str(int(t[1]))
    if k == "pin":
        return f"(1 if s[{t[1]!r}] else 0)"
    if k == "not":
        return f"(1 - {_py(t[1])})"
    return f"({_py(t[1])} {_OPS[k]} {_py(t[2])})"


@functools.lru_cache(maxsize=None)
def compiled(text):
    """value(text, .) as one Python function of the state (the tree of parse(text), read once)."""
    return eval(f"lambda s: {_py(parse(text))}", {})


def value(text, state):
    return compiled(text)(state)


def names(text):
    out, stack = set(), [parse(text)]
    while stack:
        t = stack.pop()
        if t[0] == "pin":
            out.add(t[1])
        elif t[0] != "const":
            stack.extend(t[1:])
    return out


def when_state(text):
    """{pin: 0/1} of a `when` product of literals (A&!B); ValueError for anything else."""
    out = {}
    for lit in [x.strip() for x in text.split("&")] if text.strip() else []:
        neg = lit.startswith("!")
        name = lit.lstrip("!").strip()
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise ValueError(f"`when` {text!r} is not a product of pin literals")
        out[name] = 0 if neg else 1
    return out
