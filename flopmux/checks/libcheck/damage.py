"""Damaged Liberty copies for the tests of the independent check: one cell's group taken out of a Liberty file,
edited where a row's `at` points (rows.py), written back as a Liberty text of that cell alone.

  cell_text(lib_path, cell_name) -> text         the cell in a library group of its own, unchanged
  edit(text, at, fn) -> text                     the value at `at` replaced by fn(value)
  swap_tables(text, at, a, b) -> text            two tables of the group at `at` exchanged (rise <-> fall)
  retype(text, at, **attrs) -> text              attributes of the timing group at `at` set (timing_type,
                                                 timing_sense)
"""
from __future__ import annotations
import copy
from pathlib import Path


def cell_text(lib_path, cell_name):
    text = Path(lib_path).read_text()
    s = text.find(f'cell ("{cell_name}")')
    if s < 0:
        raise KeyError(f"{cell_name} not in {lib_path}")
    k, depth = text.find("{", s), 0
    for e in range(k, len(text)):
        depth += {"{": 1, "}": -1}.get(text[e], 0)
        if depth == 0:
            break
    return 'library ("damaged") {\n' + text[s:e + 1] + "\n}\n"


def _s(x):
    return None if x is None else str(x).strip().strip('"')


def _parse(text):
    from liberty.parser import parse_liberty
    lib = parse_liberty(text)
    return lib, lib.get_groups("cell")[0]


def _pin(cell, name):
    return next(p for p in cell.get_groups("pin") if _s(p.args[0]) == name)


def _group(cell, at):
    kind = at[0]
    if kind == "timing":
        _, pin, rel, tt, sense = at[:5]
        return next(g for g in _pin(cell, pin).get_groups("timing") if _s(g["related_pin"]) == rel
                    and (_s(g["timing_type"]) or "combinational") == tt and _s(g["timing_sense"]) == sense)
    if kind == "power":
        _, pin, rel, when = at[:4]
        return next(g for g in _pin(cell, pin).get_groups("internal_power") if _s(g["related_pin"]) == rel
                    and _s(g["when"]) == when)
    raise ValueError(f"no group at {at}")


def edit(text, at, fn):
    lib, cell = _parse(text)
    kind = at[0]
    if kind in ("timing", "power"):
        table, i, j = at[-3:]
        g = _group(cell, at)
        t = next(x for x in g.groups if x.group_name == table)
        a = copy.deepcopy(t.get_array("values"))
        if i is None:
            a[0][0] = fn(float(a[0][0]))
        elif j is None:
            a.reshape(-1)[i] = fn(float(a.reshape(-1)[i]))
        else:
            a[i][j] = fn(float(a[i][j]))
        t.set_array("values", a)
    elif kind == "pin":
        p = _pin(cell, at[1])
        p[at[2]] = fn(float(p[at[2]]))
    elif kind == "leakage":
        lp = next(g for g in cell.get_groups("leakage_power") if (_s(g["when"]) or "") == at[1])
        lp["value"] = fn(float(lp["value"]))
    elif kind == "cell":
        cell[at[1]] = fn(float(cell[at[1]]))
    else:
        raise ValueError(f"cannot edit at {at}")
    return str(lib)


def swap_tables(text, at, a, b):
    lib, cell = _parse(text)
    g = _group(cell, at)
    ta, tb = (next(x for x in g.groups if x.group_name == n) for n in (a, b))
    ta.group_name, tb.group_name = b, a
    return str(lib)


def retype(text, at, **attrs):
    lib, cell = _parse(text)
    g = _group(cell, at)
    for k, v in attrs.items():
        g[k] = v
    return str(lib)


def swap_senses(text, pin, related):
    """The timing_sense of `pin`'s two groups related to `related` (positive and negative unate) exchanged."""
    lib, cell = _parse(text)
    gs = [g for g in _pin(cell, pin).get_groups("timing") if _s(g["related_pin"]) == related
          and (_s(g["timing_type"]) or "combinational") == "combinational"]
    senses = sorted({_s(g["timing_sense"]) for g in gs})
    if senses != ["negative_unate", "positive_unate"]:
        raise ValueError(f"{related}->{pin} has not both senses: {senses}")
    for g in gs:
        g["timing_sense"] = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[_s(g["timing_sense"])]
    return str(lib)


def swap_types(text, pin, related, a, b):
    """The timing_type of `pin`'s groups related to `related` exchanged between a and b (setup <-> hold)."""
    lib, cell = _parse(text)
    gs = [g for g in _pin(cell, pin).get_groups("timing") if _s(g["related_pin"]) == related
          and _s(g["timing_type"]) in (a, b)]
    if sorted(_s(g["timing_type"]) for g in gs) != sorted((a, b)):
        raise ValueError(f"{related}->{pin}: no {a} and {b} groups")
    for g in gs:
        g["timing_type"] = b if _s(g["timing_type"]) == a else a
    return str(lib)


def set_attr(text, where, value):
    """An attribute set to `value` (a Liberty expression or name): where = ("pin", pin, attr) or
    ("ff" | "latch", attr)."""
    lib, cell = _parse(text)
    if where[0] == "pin":
        g, attr = _pin(cell, where[1]), where[2]
    else:
        g, attr = cell.get_groups(where[0])[0], where[1]
    g[attr] = f'"{value}"' if not value.startswith('"') else value
    return str(lib)
