"""Combinational arcs at sampled table points: delay, transition, internal power, the input's capacitance, and
the function in every simulated state (a latch's data arc with the latch open; a three-state output's data arc
enabled).

  arc_rows(spec, netlist, corner_name, cell, hints, workdir) -> [row]
Per (output, input): one table point (i, j) drawn by the seed; per expected sense the characteriser's side states
(`hints`) and SIDE_RANDOM random sensitising ones (states.side_states), each an instance (a deck of its own:
instances of one deck share every time point, so apart they cost less) whose input rises then falls at the
point's slew into the point's load. Each sense's timing group must agree with the largest over its states (the
worst case) of: delay 50 % in to 50 % out, transition 20-80 %; the input's internal_power group with the largest
over both senses of the VPWR energy over the edge window minus 1/2 C VDD^2.
Input capacitance (not of a stored cell's pins: stored.py): per input one instance that walks through its
sensitising states (all of them up to CAP_SCAN, else the characteriser's and random ones up to CAP_SCAN), the
input rising and falling in each at definitions.CAP_POINT; rise / fall capacitance = the charge drawn from the
input's source over the edge / VDD, the largest over the states. The edge window ends CAP_SETTLE after the ramp,
where the output must have settled (the charge after that is leakage).
"""
from __future__ import annotations
import functools
import random
from concurrent.futures import ThreadPoolExecutor
from ...characterize import definitions as D
from ...names import CORNERS, parse_corner
from . import expr, states as S
from .limits import CAP_SCAN, SEED
from .rows import row, compare
from .sim import Deck, Pwl

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CAP_SETTLE = {"tt": 2.0, "ss": 3.0, "ff": 2.0, "sf": 2.5, "fs": 2.5}    # ns after the ramp, at CAP_POINT's load
CAP_QUIET = 1.0                                                          # ns between a state change and the edge


def _proc(corner_name):
    return (CORNERS.get(corner_name) or parse_corner(corner_name)).process


# arcs and capacitance scans of one cell run this many at once (threads, each waiting on its ngspice process;
# every task draws from a random.Random of its own, so the rows do not depend on the order they finish in)
PARALLEL = 4


def arc_rows(spec, netlist, corner_name, cell, hints, workdir):
    arcs = {}
    for out, inp, sense in S.comb_arcs(spec):
        arcs.setdefault((out, inp), []).append(sense)
    tasks = [functools.partial(_arc, spec, netlist, corner_name, cell, out, inp, senses, hints, workdir)
             for (out, inp), senses in arcs.items()]
    if not S.stored(spec):
        tasks += [functools.partial(_cap_scan, spec, netlist, corner_name, cell, inp,
                                    [(o, s) for (o, i), ss in arcs.items() if i == inp for s in ss], hints, workdir)
                  for inp in dict.fromkeys(i for _, i in arcs)]
    with ThreadPoolExecutor(PARALLEL) as ex:
        return [r for rs in ex.map(lambda f: f(), tasks) for r in rs]


def _lib_group(cell, out, inp, sense, ttype="combinational"):
    for g in cell["pins"].get(out, {}).get("timing", []):
        if g["related_pin"] == inp and (g["timing_type"] or "combinational") == ttype and g["timing_sense"] == sense:
            return g
    return None


def _edge(w, nets, inp, out, t0, span, rising_in, rising_out, vdd, load):
    """Measurements of one input edge whose ramp starts at t0, window `span`: delay, transition, internal power
    (keyed by the output's direction), input charge; output levels before and at the window's end."""
    vi, vo = f"v({nets[inp]})", f"v({nets[out]})"
    tin = w.cross(vi, D.DELAY_TH * vdd, rising_in, t0)
    tout = w.cross(vo, D.DELAY_TH * vdd, rising_out, t0)
    lo, hi = (D.SLEW_LO, D.SLEW_HI) if rising_out else (D.SLEW_HI, D.SLEW_LO)
    ta, tb = w.cross(vo, lo * vdd, rising_out, t0), w.cross(vo, hi * vdd, rising_out, t0)
    d = "rise" if rising_out else "fall"
    res = {"before": w.at(vo, t0 - 0.001), "after": w.at(vo, t0 + span - 0.001)}
    q = -w.integ(f"i(vin0_{inp.lower()})", t0, t0 + span) * 1e3          # pC
    res["rise_capacitance" if rising_in else "fall_capacitance"] = (q if rising_in else -q) / vdd
    if None in (tin, tout, ta, tb):
        return res
    res[f"cell_{d}"] = tout - tin
    res[f"{d}_transition"] = tb - ta
    res[f"{d}_power"] = -vdd * w.integ("i(vdd0)", t0, t0 + span) * 1e3 - 0.5 * load * vdd * vdd
    return res


def _level_rows(spec, corner_name, cell, out, st, e, vdd, names, always):
    """Function rows: the output before / after an edge against the Liberty function in that state."""
    rows = []
    for key, state in names:
        want = _fn_value(spec, cell, out, state)
        if want is None:
            continue
        ok = abs(e[key] - vdd * want) <= D.SETTLE_TOL * vdd
        if not ok or always:
            rows.append(row(spec, corner_name, "function", f"{out}={want} at {expr_when(state)}", want,
                            round(e[key] / vdd, 3), ok, note="output / VDD"))
    return rows


def _arc(spec, netlist, corner_name, cell, out, inp, senses, hints, workdir):
    rng = random.Random(f"{SEED}:{spec.short}:{corner_name}:{inp}->{out}")
    groups = {s: _lib_group(cell, out, inp, s) for s in senses}
    ref = next((g for g in groups.values() if g), None)
    if ref is None:
        return [row(spec, corner_name, "structure", f"{inp}->{out}: no combinational timing group", None, None, False)]
    slews, loads = ref["tables"]["cell_rise"]["index_1"], ref["tables"]["cell_rise"]["index_2"]
    i, j = rng.randrange(len(slews)), rng.randrange(len(loads))
    span = D.EDGE_SETTLE[_proc(corner_name)] + D.ramp(slews[i])
    t1, t2 = 0.1, 0.1 + span
    got, rows = {s: [] for s in senses}, []
    for sense in senses:
        for n, st in enumerate(S.side_states(spec, out, inp, sense, rng, hints.get((out, inp, sense), ()))):
            dk = Deck(spec, netlist, corner_name, f"arc_{inp}_{out}_{sense[:3]}{n}")
            drive = dict(st)
            drive[inp] = Pwl(0).edge(t1 + D.ramp(slews[i]) / 2, 1, slews[i]).edge(t2 + D.ramp(slews[i]) / 2, 0, slews[i])
            nets = dk.dut(0, drive, loads={out: loads[j]}, float_pins=[p for p in spec.pins if p not in drive])
            dk.save(f"v({nets[inp]})", f"v({nets[out]})", "i(vdd0)", f"i(vin0_{inp.lower()})")
            w = dk.run(t2 + span, workdir / corner_name / spec.short)
            follows = sense == "positive_unate"
            m = {}
            for t0, rising in ((t1, True), (t2, False)):
                e = _edge(w, nets, inp, out, t0, span, rising, rising == follows, dk.vdd, loads[j])
                lv = (0, 1) if rising else (1, 0)
                rows += _level_rows(spec, corner_name, cell, out, st, e, dk.vdd,
                                    (("before", {**st, inp: lv[0]}), ("after", {**st, inp: lv[1]})), rising)
                m.update({x: y for x, y in e.items() if x not in ("before", "after")})
            got[sense].append(m)
    for sense in senses:
        g, where = groups[sense], f"{inp}->{out} {sense}"
        if g is None:
            rows.append(row(spec, corner_name, "structure", f"{where}: no timing group", None, None, False))
            continue
        for t in TABLES:
            vals = [x[t] for x in got[sense] if t in x]
            kind = "delay" if t.startswith("cell") else "transition"
            if len(vals) != len(got[sense]):
                rows.append(row(spec, corner_name, kind, f"{where} {t}[{i}][{j}]: edge not measured", None, None, False))
                continue
            rows.append(compare(spec, corner_name, kind, f"{where} {t}[{i}][{j}]", g["tables"][t]["values"][i][j],
                                max(vals), states=len(vals), at=("timing", out, inp, "combinational", sense, t, i, j),
                                sim_min=min(vals)))
    pg = [g for g in cell["pins"][out]["internal_power"] if g["related_pin"] == inp and not g["when"]]
    allm = [x for s in senses for x in got[s]]
    if not pg:
        return rows + [row(spec, corner_name, "structure", f"{inp}->{out}: no internal_power group", None, None, False)]
    for t in ("rise_power", "fall_power"):
        vals = [x[t] for x in allm if t in x]
        rows.append(compare(spec, corner_name, "internal_power", f"{inp}->{out} {t}[{i}][{j}]",
                            pg[0]["tables"][t]["values"][i][j], max(vals), states=len(vals),
                            at=("power", out, inp, None, t, i, j), sim_min=min(vals)))
    return rows


def _cap_states(spec, inp, arcs, hints, rng):
    """[(out, sense, state)] in which `inp`'s capacitance is measured: every sensitising state of its arcs up to
    CAP_SCAN, else the characteriser's and random ones up to CAP_SCAN."""
    every, seen = [], set()
    for out, sense in arcs:
        for s in S._space(spec, out, inp, rng):
            k = (out, sense, S.key(s))
            if k not in seen and S.sensitising(spec, out, inp, sense, s):
                seen.add(k)
                every.append((out, sense, s))
    if len(every) <= CAP_SCAN:
        return every
    chosen = [(o, s, st) for o, s in arcs for st in S.side_states(spec, o, inp, s, rng, hints.get((o, inp, s), ()))]
    got = {(o, s, S.key(st)) for o, s, st in chosen}
    rest = [x for x in every if (x[0], x[1], S.key(x[2])) not in got]
    return chosen + rng.sample(rest, max(0, min(len(rest), CAP_SCAN - len(chosen))))


def _cap_scan(spec, netlist, corner_name, cell, inp, arcs, hints, workdir):
    rng = random.Random(f"{SEED}:{spec.short}:{corner_name}:{inp} capacitance")
    g = _lib_group(cell, arcs[0][0], inp, arcs[0][1])
    pin = cell["pins"].get(inp, {})
    if g is None:
        return [row(spec, corner_name, "structure", f"{inp}: no timing group to take the axes from", None, None, False)]
    ci, cj = D.CAP_POINT
    slew, load = g["tables"]["cell_rise"]["index_1"][ci], g["tables"]["cell_rise"]["index_2"][cj]
    r = D.ramp(slew)
    win = r + CAP_SETTLE[_proc(corner_name)]
    sts = _cap_states(spec, inp, arcs, hints, rng)
    others = [p for p in S.inputs(spec) + S.inouts(spec) if p != inp and any(p in s for _, _, s in sts)]
    waves = {p: Pwl(sts[0][2].get(p, 0)) for p in others}
    waves[inp] = Pwl(0)
    outs = sorted({o for o, _, _ in sts})
    t, edges = 0.0, []
    for n, (out, sense, st) in enumerate(sts):
        for p in others:                        # the side inputs move, then CAP_QUIET before the edge
            waves[p].edge(t + D.ramp(D.PROG_SLEW), st.get(p, 0), D.PROG_SLEW)
        t += CAP_QUIET
        waves[inp].edge(t + r / 2, 1, slew)
        edges.append((n, t, True))
        t += win
        waves[inp].edge(t + r / 2, 0, slew)
        edges.append((n, t, False))
        t += win
    dk = Deck(spec, netlist, corner_name, f"cap_{inp}")
    nets = dk.dut(0, waves, loads={o: load for o in outs}, float_pins=[p for p in spec.pins if p not in waves])
    dk.save(f"i(vin0_{inp.lower()})", *[f"v({nets[o]})" for o in outs])
    w = dk.run(t + 0.1, workdir / corner_name / spec.short)
    caps, rows = {"rise_capacitance": [], "fall_capacitance": []}, []
    for n, t0, rising in edges:
        out, sense, st = sts[n]
        lvl = expr.value(cell["pins"][out]["function"], {**st, inp: int(rising)}) if cell["pins"][out]["function"] else None
        vo = w.at(f"v({nets[out]})", t0 + win - 0.001)
        if lvl is not None and abs(vo - dk.vdd * lvl) > D.SETTLE_TOL * dk.vdd:
            rows.append(row(spec, corner_name, "function", f"{out}={lvl} at {expr_when({**st, inp: int(rising)})} "
                            f"(capacitance scan)", lvl, round(vo / dk.vdd, 3), False, note="output / VDD"))
        q = -w.integ(f"i(vin0_{inp.lower()})", t0, t0 + win) * 1e3        # pC
        caps["rise_capacitance" if rising else "fall_capacitance"].append((q if rising else -q) / dk.vdd)
    for t, vals in caps.items():
        rows.append(compare(spec, corner_name, "capacitance", f"{inp} {t}", pin.get(t), max(vals), states=len(vals),
                            at=("pin", inp, t), sim_min=min(vals)))
    rows.append(compare(spec, corner_name, "capacitance", f"{inp} capacitance (mean of rise and fall)",
                        pin.get("capacitance"), (max(caps["rise_capacitance"]) + max(caps["fall_capacitance"])) / 2,
                        at=("pin", inp, "capacitance")))
    return rows


def expr_when(st):
    return "&".join(p if v else f"!{p}" for p, v in st.items())


def _fn_value(spec, cell, out, st):
    """The Liberty function of `out` in state st (a latch's Q: the data while open); None if it has none."""
    f = cell["pins"][out]["function"]
    if f is None:
        return None
    if f.strip() in S.STATE_VARS:
        sp = S.storage_pins(spec)
        return st[sp["data"]] if st.get(sp["clock"]) == sp["clock_level"] else None
    return expr.value(f, st)
