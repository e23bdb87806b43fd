"""Cell characterisation on extracted netlists with ngspice.

  characterize(spec, netlist, corner_name, workdir, jobs=None) -> dict     one cell, one corner
  run_all(specs, corners, jobs=None, workdir=build/char) -> {corner: {cell name: dict}}

Every (cell, corner) is planned into independent ngspice decks by the registered benches
(benches.BENCHES, chosen by benches.benches_for(spec)); run_all runs all decks of all cells and corners
in one pool. The per-cell dict is JSON-serialisable and self-contained (views.liberty.write takes it).
"""
from __future__ import annotations
import fcntl
import hashlib
import json
import os
from contextlib import contextmanager
from pathlib import Path
from .. import build, ngspice
from ..cells import BUILD
from . import definitions as D, logic
from .benches import BENCHES, Ctx, benches_for

CACHE = BUILD / "char-cache"

__all__ = ["characterize", "run_all", "plan", "assemble", "BENCHES"]


def plan(spec, netlist, corner_name):
    """[(Job, collect)] of every bench of `spec` at `corner_name`."""
    ctx = Ctx(spec, Path(netlist), corner_name)
    return [jc for b in benches_for(spec) for jc in BENCHES[b](ctx)]


WORST = ("rise_capacitance", "fall_capacitance")     # a pin's capacitance: the largest any bench measured


def _merge(a, b):
    for k, v in b.items():
        if isinstance(v, dict) and isinstance(a.get(k), dict):
            _merge(a[k], v)
        elif k in WORST and isinstance(a.get(k), float):
            a[k] = max(a[k], v)
        else:
            a[k] = v
    return a


def assemble(spec, corner_name, fragments):
    """Cell dict from bench fragments plus spec-derived attributes."""
    r = {"name": spec.name, "corner": corner_name, "area": D.area(spec),
         "footprint": f"flopmux__{spec.family}", "leakage": {}, "pins": {}}
    for f in fragments:
        _merge(r, f)
    leak = r["leakage"]
    r["cell_leakage_power"] = sum(leak.values()) / len(leak) if leak else 0.0
    if list(leak) == [""]:                      # no inputs: a single state, no `when` groups
        r["leakage"] = {}
    fn = spec.data.get("function", {})
    seq = logic.describe(spec)
    if seq:
        r[seq.kind] = {"state": list(logic.STATE_VARS),
                       "attrs": {k: logic.to_liberty_bare(e) for k, e in seq.group}}
    clocks = logic.clocks(spec)
    for p, d in spec.pins.items():
        pin = r["pins"].setdefault(p, {})
        pin["direction"] = d
        if d in ("input", "inout") and "rise_capacitance" in pin:
            pin["capacitance"] = (pin["rise_capacitance"] + pin["fall_capacitance"]) / 2
        if d == "input":
            pin["max_transition"] = D.INPUT_MAX_TRANSITION
            if p in clocks:
                pin["clock"] = True
        else:
            if p in fn:
                pin["function"] = (fn[p].strip() if fn[p].strip() in logic.STATE_VARS else logic.to_liberty(fn[p]))
            pin.setdefault("max_capacitance", D.max_capacitance(spec, p, corner_name))
            tr = [x for t in pin.get("timing", {}).values() for k in ("rise_transition", "fall_transition")
                  if isinstance(t.get(k), list) for row in t[k] for x in row]
            if tr:
                pin["max_transition"] = max(tr)
                cap = D.transition_limited_load(pin["timing"].values())
                if cap is not None and cap < pin["max_capacitance"]:
                    pin["max_capacitance"] = cap
                    pin["max_transition"] = D.INPUT_MAX_TRANSITION
            if d == "inout":                    # also an input: the input limit (its own drive kept within it
                pin["max_transition"] = D.INPUT_MAX_TRANSITION        # by the transition-limited max_capacitance)
    return r


def _execute(tasks, workdir, jobs):
    """tasks: [(key, spec, corner, [(Job, collect)])] -> {key: cell dict}; all decks in one pool."""
    flat = [(key, j) for key, _, _, jcs in tasks for job, _ in jcs for j in (job if isinstance(job, list) else [job])]
    cost = lambda j: j.cost if isinstance(j, ngspice.Adaptive) else len(j.expect)
    order = sorted(range(len(flat)), key=lambda n: -cost(flat[n][1]))   # big decks first: better packing
    res = ngspice.run_many([flat[n][1] for n in order], [Path(workdir) / flat[n][0][0] / flat[n][0][1] for n in order], jobs)
    byname = {flat[n][1].name: r for n, r in zip(order, res)}
    frags = {}
    for key, _, _, jcs in tasks:
        for job, col in jcs:
            r = [byname[j.name] for j in job] if isinstance(job, list) else byname[job.name]
            frags.setdefault(key, []).append(col(r))
    return {key: assemble(spec, corner, frags.get(key, [])) for key, spec, corner, _ in tasks}


def characterize(spec, netlist, corner_name, workdir, jobs=None):
    return _execute([((corner_name, spec.short), spec, corner_name, plan(spec, netlist, corner_name))],
                    workdir, jobs)[(corner_name, spec.short)]


# modules of this package that read or check results but do not decide them (functional.py: the functional
# check of the extracted netlists; no bench imports it)
NOT_HASHED = ("records.py", "resim.py", "functional.py")


def _code_hash():
    """Everything that decides a characterisation result besides the netlist and the spec."""
    h = hashlib.sha256()
    here = Path(__file__).resolve().parent
    for p in sorted([p for p in here.glob("*.py") if p.name not in NOT_HASHED] +
                    [here.parent / "ngspice.py", here.parent / "names.py", here.parent / "views" / "verilog.py"]):
        h.update(p.name.encode() + p.read_bytes())
    h.update(str(ngspice.MODELS if hasattr(ngspice, "MODELS") else "").encode())
    return h.hexdigest()


def _key(spec, netlist, corner):
    h = hashlib.sha256(_code_hash().encode())
    h.update(json.dumps([spec.data, spec.params, spec.drive, corner], sort_keys=True, default=str).encode())
    h.update(Path(netlist).read_bytes())
    return h.hexdigest()[:24]


@contextmanager
def _cache_lock():
    CACHE.mkdir(parents=True, exist_ok=True)
    with open(CACHE / ".lock", "w") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(f, fcntl.LOCK_UN)


def keys(specs, corners, netlists=None):
    """{(corner, short): cache key} of every spec at every corner (netlists as in run_all)."""
    net = lambda s: (netlists or {}).get(s.short) or build.paths(s).pex_spice
    return {(c, s.short): _key(s, net(s), c) for c in corners for s in specs}


def run_all(specs, corners, jobs=None, workdir=None, netlists=None):
    """Characterise every spec at every corner, all decks in one pool of `jobs` processes. Netlists:
    `netlists` {short: path} or build/<short>/mg/<name>.pex.spice. Decks and logs go to workdir/<corner>/<short>/
    (default build/char).

    Results are kept in build/char-cache/<key>.json, the key hashing the netlist bytes, the spec, the corner and
    the characterisation code: parallel test workers and a later `make` share one simulation of each cell and
    corner (taken under a lock, so only one process simulates). Fresh and cached results both pass through JSON,
    so the views written from them are the same bytes. With records.enabled() (`make test`) a cell whose key
    equals its committed record's (lib/char) is taken from the record; see records.py."""
    from . import records
    workdir = Path(workdir or BUILD / "char")
    net = lambda s: (netlists or {}).get(s.short) or build.paths(s).pex_spice
    with _cache_lock():
        keys = {(c, s.short): _key(s, net(s), c) for c in corners for s in specs}
        out = {}
        for k, key in keys.items():
            f = CACHE / f"{key}.json"
            if f.exists():
                out[k] = json.loads(f.read_text())
            elif records.enabled():
                spec = next(s for s in specs if s.short == k[1])
                rec = records.lookup(spec, k[0], key)
                if rec is not None:
                    out[k] = json.loads(json.dumps(rec, sort_keys=True))
        todo = [((c, s.short), s, c, plan(s, net(s), c)) for c in corners for s in specs if (c, s.short) not in out]
        if todo:
            fresh = _execute(todo, workdir, jobs or os.cpu_count())
            for k, d in fresh.items():
                text = json.dumps(d, sort_keys=True)
                tmp = CACHE / f".{keys[k]}.tmp"
                tmp.write_text(text)
                os.replace(tmp, CACHE / f"{keys[k]}.json")
                out[k] = json.loads(text)
    return {c: {s.name: out[(c, s.short)] for s in specs} for c in corners}
