"""A Liberty file read into plain Python (liberty-parser underneath), for the independent check.

  read(path_or_text) -> {cell name: Cell}
  Cell = {"name", "area", "leakage": {when: nW}, "cell_leakage_power", "ff": {attr: text} | None,
          "latch": {attr: text} | None,
          "pins": {pin: {"direction", "function", "three_state", "capacitance", "rise_capacitance",
                         "fall_capacitance", "timing": [Group], "internal_power": [Group]}}}
  Group  = {"related_pin", "timing_type", "timing_sense", "when", "tables": {name: Table}}
  Table  = {"index_1": [..] | None, "index_2": [..] | None, "values": float | [..] | [[..]]}
Attributes a group does not carry are None. Values keep the file's numbers (ns, pF, pJ, nW).
"""
from __future__ import annotations
import functools
from pathlib import Path


def _s(x):
    return None if x is None else str(x).strip().strip('"')


def _table(g):
    names = [a.name for a in g.attributes]
    idx = lambda n: [float(x) for x in g.get_array(n).ravel()] if n in names else None
    i1, i2 = idx("index_1"), idx("index_2")
    arr = g.get_array("values")
    if i1 is None and i2 is None:
        vals = float(arr.ravel()[0])
    elif i2 is None:
        vals = [float(x) for x in arr.ravel()]
    else:
        vals = [[float(x) for x in row] for row in arr]
    return {"index_1": i1, "index_2": i2, "values": vals}


def _group(g):
    return {"related_pin": _s(g["related_pin"]), "timing_type": _s(g["timing_type"]),
            "timing_sense": _s(g["timing_sense"]), "when": _s(g["when"]),
            "tables": {t.group_name: _table(t) for t in g.groups}}


def _num(g, name):
    v = g[name]
    return None if v is None else float(v)


def _cell(c):
    out = {"name": _s(c.args[0]), "area": _num(c, "area"), "cell_leakage_power": _num(c, "cell_leakage_power"),
           "leakage": {}, "ff": None, "latch": None, "pins": {}}
    for lp in c.get_groups("leakage_power"):
        out["leakage"][_s(lp["when"]) or ""] = float(lp["value"])
    for kind in ("ff", "latch"):
        gs = c.get_groups(kind)
        if gs:
            out[kind] = {a.name: _s(a.value) for a in gs[0].attributes}
    for p in c.get_groups("pin"):
        out["pins"][_s(p.args[0])] = {
            "direction": _s(p["direction"]), "function": _s(p["function"]), "three_state": _s(p["three_state"]),
            **{k: _num(p, k) for k in ("capacitance", "rise_capacitance", "fall_capacitance")},
            "timing": [_group(t) for t in p.get_groups("timing")],
            "internal_power": [_group(t) for t in p.get_groups("internal_power")]}
    return out


@functools.lru_cache(maxsize=8)
def _read_text(text):
    from liberty.parser import parse_liberty
    lib = parse_liberty(text)
    return {_s(c.args[0]): _cell(c) for c in lib.get_groups("cell")}


def read(src):
    """`src`: a path or the Liberty text itself."""
    text = Path(src).read_text() if isinstance(src, Path) or (isinstance(src, str) and "\n" not in src) else src
    return _read_text(text)


def value(table, i, j=None):
    """The table's value at index (i[, j]) (a scalar table: its one value)."""
    v = table["values"]
    if isinstance(v, float):
        return v
    return v[i] if j is None else v[i][j]
