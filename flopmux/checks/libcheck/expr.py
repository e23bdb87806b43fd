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


def _ev(t, st):
    k = t[0]
    if k == "const":
        return t[1]
    if k == "pin":
        if t[1] not in st:
            raise KeyError(t[1])
        return int(bool(st[t[1]]))
    if k == "not":
        return 1 - _ev(t[1], st)
    a, b = _ev(t[1], st), _ev(t[2], st)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[k]


def value(text, state):
    return _ev(parse(text), state)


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
