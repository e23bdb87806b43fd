"""The Liberty's timing and internal_power groups against those the cell's source implies (states.py): a group
missing, extra, or with another timing_sense / timing_type fails. One row per expected group and per extra one."""
from __future__ import annotations
from . import states as S
from .rows import row


def _groups(cell):
    t = {(p, g["related_pin"], g["timing_type"] or "combinational", g["timing_sense"])
         for p, d in cell["pins"].items() for g in d["timing"]}
    pw = {(p, g["related_pin"], g["when"]) for p, d in cell["pins"].items() for g in d["internal_power"]}
    return t, pw


def rows(spec, corner, cell):
    have, have_pw = _groups(cell)
    want, want_pw = S.expected_groups(spec), S.expected_power(spec)
    out = []
    for g in sorted(want, key=str):
        pin, rel, tt, sense = g
        where = f"{rel}->{pin} {tt} {sense or ''}".rstrip()
        if g in have:
            kinds = ["timing_type"] + (["timing_sense"] if sense else [])
            out += [row(spec, corner, k, where, tt if k == "timing_type" else sense,
                        tt if k == "timing_type" else sense, True) for k in kinds]
            continue
        other = [h for h in have if h[:2] == (pin, rel) and h not in want]
        if any(h[2] == tt for h in other):
            got = next(h[3] for h in other if h[2] == tt)
            out.append(row(spec, corner, "timing_sense", where, got, sense, False))
        elif any(h[3] == sense for h in other):
            got = next(h[2] for h in other if h[3] == sense)
            out.append(row(spec, corner, "timing_type", where, got, tt, False))
        else:
            out.append(row(spec, corner, "structure", f"{where}: timing group missing", None, g, False))
    for g in sorted(have - want, key=str):
        if not any(r["lib"] in (g[2], g[3]) and not r["ok"] for r in out):
            out.append(row(spec, corner, "structure", f"{g[1]}->{g[0]} {g[2]} {g[3]}: timing group not expected",
                           g, None, False))
    for g in sorted(want_pw ^ have_pw, key=str):
        out.append(row(spec, corner, "structure", f"internal_power {g}: " +
                       ("missing" if g in want_pw else "not expected"), None, None, False))
    out.append(row(spec, corner, "structure", f"{len(want)} timing and {len(want_pw)} internal_power groups",
                   len(have), len(want), not (want ^ have) and not (want_pw ^ have_pw)))
    return out
