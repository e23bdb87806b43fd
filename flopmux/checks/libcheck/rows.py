"""One row per compared entry: {cell, corner, kind, where, lib, sim, tol, ok, note, at, sim_min}.

`at` locates the Liberty value (damage.py edits it there): ("timing", pin, related_pin, timing_type, sense, table,
i, j), ("power", pin, related_pin, when, table, i, j), ("pin", pin, attribute), ("leakage", when), ("cell",
attribute); j is None for a one-dimensional table, i and j None for a scalar. `sim_min`: the smallest value over
the simulated states where the row's `sim` is the largest (the worst case)."""
from __future__ import annotations
from . import limits


def row(spec, corner, kind, where, lib, sim, ok, tol=None, note="", at=None, sim_min=None):
    if kind not in limits.KINDS:
        raise ValueError(f"unknown entry kind {kind!r}")
    return {"cell": spec.short, "corner": corner, "kind": kind, "where": where, "lib": lib, "sim": sim,
            "tol": tol, "ok": bool(ok), "note": note, "at": at, "sim_min": sim_min}


def compare(spec, corner, kind, where, lib, sim, states=None, note="", at=None, sim_min=None):
    """Row of a numeric entry: lib agrees with sim within limits.tol(kind, sim). A missing Liberty value fails."""
    note = note or (f"worst of {states} states" if states else "")
    if lib is None:
        return row(spec, corner, kind, where + ": not in the Liberty", None, sim, False, note=note, at=at)
    t = limits.tol(kind, sim)
    return row(spec, corner, kind, where, lib, sim, abs(lib - sim) <= t, tol=t, note=note, at=at, sim_min=sim_min)


def failed(rows):
    return [r for r in rows if not r["ok"]]


def fmt(r):
    num = lambda x: "-" if x is None else f"{x:.6g}" if isinstance(x, float) else str(x)
    return (f"{r['cell']} {r['corner']} {r['kind']} {r['where']}: lib {num(r['lib'])} sim {num(r['sim'])}"
            f" tol {num(r['tol'])} {'ok' if r['ok'] else 'FAIL'} {r['note']}").rstrip()
