"""Exact device sizes for LVS: W and L of every transistor, fingers merged, compared in integer nanometres.

netgen's kit setup accepts 1 % on W and L, so one finger of a three-finger device may drift 3 % and still
match; `compare` accepts no drift at all. It reads the named .subckt of both SPICE netlists (continuation
lines joined, parameters case-insensitive, values with SPICE suffixes, lengths in um as Magic, xschem and
the kit write them). A device is an X line of a `sky130_fd_pr__*` model with four nets (d g s b); X lines of
other subcircuits (a block's cell instances) are left to netgen's hierarchical match.
- W is the device's total width: `w * m` (m= multiplier, default 1). With nf > 1 W stays the total over
  the fingers: the kit's xschem symbols write W=@W and their ad/as/pd/ps use W/nf per finger, BSIM4's W is
  the total, and the kit's netgen setup deletes nf without scaling W. Magic writes one line per finger.
- Parallel devices (same model, L, gate, bulk and unordered {drain, source}) merge into one whose W is
  the sum, as netgen's `parallel {w add}` with `{l critical}`.
- A merged device is keyed by (model, L nm, W nm, gate, bulk, sorted (drain, source)): a port net of the
  subcircuit keeps its (upper-case) name, an internal net becomes '*'. The two multisets must be equal.
"""
from __future__ import annotations
import re
from collections import Counter
from pathlib import Path
from .tools import ToolError

STEP = "lvs-sizes"
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _num(text, cell, where):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not m:
        raise ToolError(cell, STEP, f"{where}: cannot read the number {text!r}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2), 1.0)


def subckt(path: Path, name: str, cell):
    """Ports (upper case) and devices of .subckt `name` in `path`: (ports, [(model, l_nm, w_nm, d, g, s, b)]),
    w_nm the device's total width (w * m). ToolError when there is no such .subckt or a device lacks w or l."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    ports, devs, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports, inside = [w.upper() for w in words[2:] if "=" not in w], True
        elif head == ".ends" and inside:
            return ports, devs
        elif inside and head.startswith("x"):
            pos = [w for w in words[1:] if "=" not in w]
            model = pos[-1].lower() if pos else ""
            if not model.startswith("sky130_fd_pr__") or len(pos) != 5:
                continue
            par = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            where = f"{Path(path).name}: {words[0]}"
            if "w" not in par or "l" not in par:
                raise ToolError(cell, STEP, f"{where} ({model}) has no w= or l=")
            m = _num(par.get("m", "1"), cell, where)
            d, g, s, b = (n.upper() for n in pos[:4])
            devs.append((model, round(_num(par["l"], cell, where) * 1000),
                         round(_num(par["w"], cell, where) * m * 1000), d, g, s, b))
    raise ToolError(cell, STEP, f"{Path(path).name}: no complete .subckt {name}")


def merged(ports, devs):
    """Parallel devices merged (W summed), keyed as in the module docstring: Counter of
    (model, l_nm, w_nm, gate, bulk, (sd, sd)) -> how many such merged devices."""
    acc = Counter()
    for model, l, w, d, g, s, b in devs:
        acc[(model, l, g, b, tuple(sorted((d, s))))] += w
    net = lambda n: n if n in ports else "*"
    return Counter((model, l, w, net(g), net(b), tuple(sorted(map(net, sd))))
                   for (model, l, g, b, sd), w in acc.items())


def _readable(key, n):
    model, l, w, g, b, sd = key
    return {"model": model, "W": w / 1000, "L": l / 1000, "gate": g, "bulk": b, "sd": list(sd), "count": n}


def compare(layout: Path, layout_cell: str, schematic: Path, sch_cell: str, cell):
    """Exact compare of the merged devices of both netlists: {'sizes_match', 'layout_only', 'schematic_only',
    'merged': {'layout': n, 'schematic': n}}; the *_only lists hold the entries (model, W and L in um,
    gate, bulk, sd, count) found on that side and not on the other."""
    lay, sch = (merged(*subckt(p, n, cell)) for p, n in ((layout, layout_cell), (schematic, sch_cell)))
    lo, so = lay - sch, sch - lay
    return {"sizes_match": not lo and not so,
            "layout_only": [_readable(k, n) for k, n in sorted(lo.items())],
            "schematic_only": [_readable(k, n) for k, n in sorted(so.items())],
            "merged": {"layout": sum(lay.values()), "schematic": sum(sch.values())}}
