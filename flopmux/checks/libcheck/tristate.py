"""Three-state arcs at a seeded table point: three_state_enable (delay, transition), three_state_disable (delay;
its transitions scalar 0), the enable pin's internal power (`when` data and !data) and rise / fall capacitance.

  tristate_rows(spec, netlist, corner_name, cell, workdir) -> [row]
Per three-state output `out` (cell.yaml three_state: a literal of the enable pin `en`) with data input `inp` (its
one combinational arc; an inout of trkbuf_1 driven by the testbench), other inputs at 0: a table point (i, j)
drawn by random.Random(f"{SEED}:{spec.short}:{corner}:{en}->{out}"), one deck per cell and corner:
- loaded instances, data 1 and 0, at (i, j) and at D.CAP_POINT: the output held at the opposite rail through a
  1 Ohm switch until D.TRI_RELEASE before the enable ramp starts (t1), enable on at t1 and off at t2 = t1 + W
  (W = EDGE_SETTLE + the largest ramp): enable delay en 50 % -> out 50 % (cell_rise data 1, cell_fall data 0),
  transition 20-80 %; energy from VPWR over [t1, t1 + W] minus 1/2 C VDD^2 (`when` inp rise_power, `when` !inp
  fall_power) and over [t2, t2 + W] (disable: `when` inp fall_power, `when` !inp rise_power); the enable pin's
  charge over each window / VDD at CAP_POINT, rise / fall capacitance the mean over both data values;
- disable probes, data 1 and 0, slew i: the output tied to an ideal VDD/2 source; delay from en 50 % (turning
  off) to the driver's current into that source first reaching D.TRI_DISABLE_FRAC of its value just before the
  disable ramp (searched from the ramp's start, so it may be negative): cell_fall data 1 (1 -> Z), cell_rise
  data 0; load-independent, compared at (i, j); measured only when the enabled current is at least DRIVEN_MIN
  and falls below the fraction by the window's end. The disable group's rise / fall_transition must be scalar 0.
"""
from __future__ import annotations
import random
from ...characterize import definitions as D
from . import expr, states as S
from .limits import SEED
from .rows import row, compare
from .sim import Deck, Pwl


DRIVEN_MIN = 1e-6        # A: the enabled driver's current into the VDD/2 source, at least (else it does not drive)


def _group(cell, out, en, ttype):
    return next((g for g in cell["pins"].get(out, {}).get("timing", []) if g["related_pin"] == en
                 and g["timing_type"] == ttype), None)


def _power_group(cell, out, en, when):
    return next((g for g in cell["pins"].get(out, {}).get("internal_power", []) if g["related_pin"] == en
                 and g["when"] == when), None)


def tristate_rows(spec, netlist, corner_name, cell, workdir):
    dk = Deck(spec, netlist, corner_name, "tristate")
    proc = dk.corner.process
    dk.line(".model lcswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12")
    arcs, rows = [], []
    for out, text in (spec.data.get("three_state") or {}).items():
        en = next(iter(expr.names(text)))
        on = 1 - expr.value(text, {en: 1})           # the enable level that drives the output
        inp = next(i for o, i, _ in S.comb_arcs(spec) if o == out and i != en)
        g = _group(cell, out, en, "three_state_enable")
        if g is None or _group(cell, out, en, "three_state_disable") is None:
            rows.append(row(spec, corner_name, "structure", f"{en}->{out}: no three_state_enable / _disable group",
                            None, None, False))
            continue
        slews, loads = g["tables"]["cell_rise"]["index_1"], g["tables"]["cell_rise"]["index_2"]
        rng = random.Random(f"{SEED}:{spec.short}:{corner_name}:{en}->{out}")
        arcs.append((out, en, on, inp, rng.randrange(len(slews)), rng.randrange(len(loads)), slews, loads))
    if not arcs:
        return rows
    W = D.EDGE_SETTLE[proc] + max(D.ramp(a[6][x]) for a in arcs for x in (a[4], D.CAP_POINT[0]))
    t1 = D.TRI_RELEASE + 0.3
    t2 = t1 + W
    plan, k = [], 0
    for out, en, on, inp, i, j, slews, loads in arcs:
        others = {p: 0 for p in S.inputs(spec) if p not in (en, inp)}
        for dval in (1, 0):
            if not (S.legal(spec, {**others, inp: dval, en: on}) and S.legal(spec, {**others, inp: dval, en: 1 - on})):
                raise ValueError(f"{spec.short}: {en}->{out} with the other inputs at 0 is not legal")
            points = [(i, j, "arc"), (*D.CAP_POINT, "cap")] if (i, j) != D.CAP_POINT else [(i, j, "arc+cap")]
            for a, b, why in points + [(i, None, "disable")]:
                r = D.ramp(slews[a])
                drive = {**others, inp: dval, en: Pwl(1 - on).edge(t1 + r / 2, on, slews[a]).edge(t2 + r / 2, 1 - on,
                                                                                                    slews[a])}
                floats = [p for p in spec.pins if p not in drive]
                if b is None:
                    nets = dk.dut(k, drive, float_pins=floats)
                    dk.line(f"vmid{k} {nets[out]} 0 {dk.vdd / 2:g}")
                    dk.save(f"i(vmid{k})")
                else:
                    nets = dk.dut(k, drive, loads={out: loads[b]}, float_pins=floats)
                    rel = t1 - D.TRI_RELEASE
                    dk.line(f"vhold{k} hold{k} 0 {dk.vdd * (1 - dval):g}")
                    dk.line(f"vsw{k} sw{k} 0 pwl(0 1 {rel:.6f}n 1 {rel + 0.01:.6f}n 0)")
                    dk.line(f"shold{k} {nets[out]} hold{k} sw{k} 0 lcswitch")
                    dk.save(f"v({nets[out]})", f"i(vdd{k})", f"i(vin{k}_{en.lower()})")
                dk.save(f"v({nets[en]})")
                plan.append((k, out, en, on, dval, None if b is None else loads[b], why, nets))
                k += 1
    w = dk.run(t2 + W, workdir / corner_name / spec.short)
    v = dk.vdd
    got = {}                      # (out, what, dval) -> value
    for k, out, en, on, dval, load, why, nets in plan:
        ve = f"v({nets[en]})"
        if why == "disable":
            va = f"i(vmid{k})"
            i0 = w.at(va, t2 - 0.001)
            te = w.cross(ve, D.DELAY_TH * v, on == 0, t2)
            tc = w.cross(va, D.TRI_DISABLE_FRAC * i0, i0 < 0, t2)
            left = w.at(va, t2 + W - 0.001)
            if None not in (te, tc) and abs(i0) >= DRIVEN_MIN and abs(left) <= D.TRI_DISABLE_FRAC * abs(i0):
                got[(out, "dis_delay", dval)] = tc - te
            continue
        vo = f"v({nets[out]})"
        before, driven = w.at(vo, t1 - 0.001), w.at(vo, t2 - 0.001)
        if abs(before - v * (1 - dval)) > D.SETTLE_TOL * v or abs(driven - v * dval) > D.SETTLE_TOL * v:
            rows.append(row(spec, corner_name, "three_state_enable", f"{en}->{out} data {dval}: output "
                            f"{before / v:.3f} x VDD before enable, {driven / v:.3f} enabled", None, None, False))
            continue
        if why in ("arc", "arc+cap"):
            lo, hi = (D.SLEW_LO, D.SLEW_HI) if dval else (D.SLEW_HI, D.SLEW_LO)
            te = w.cross(ve, D.DELAY_TH * v, on == 1, t1)
            to = w.cross(vo, D.DELAY_TH * v, dval == 1, t1)
            ta, tb = w.cross(vo, lo * v, dval == 1, t1), w.cross(vo, hi * v, dval == 1, t1)
            if None not in (te, to, ta, tb):
                got[(out, "en_delay", dval)] = to - te
                got[(out, "en_tr", dval)] = tb - ta
            got[(out, "en_power", dval)] = -v * w.integ(f"i(vdd{k})", t1, t1 + W) * 1e3 - 0.5 * load * v * v
            got[(out, "dis_power", dval)] = -v * w.integ(f"i(vdd{k})", t2, t2 + W) * 1e3
        if why in ("cap", "arc+cap"):
            q_on = w.integ(f"i(vin{k}_{en.lower()})", t1, t1 + W) * 1e3      # pC, the edge to `on`
            q_off = w.integ(f"i(vin{k}_{en.lower()})", t2, t2 + W) * 1e3
            qr, qf = (q_on, q_off) if on else (q_off, q_on)
            got[(out, "rise_cap", dval)], got[(out, "fall_cap", dval)] = -qr / v, qf / v
    for out, en, on, inp, i, j, slews, loads in arcs:
        rows += _arc_rows(spec, corner_name, cell, got, out, en, inp, i, j)
    return rows


def _arc_rows(spec, corner, cell, got, out, en, inp, i, j):
    rows = []
    ge, gd = _group(cell, out, en, "three_state_enable"), _group(cell, out, en, "three_state_disable")

    def cmp(kind, where, lib, key, at):
        if key not in got:
            return row(spec, corner, kind, f"{where}: not measured", lib, None, False, at=at)
        return compare(spec, corner, kind, where, lib, got[key], at=at)

    for table, key in (("cell_rise", ("en_delay", 1)), ("cell_fall", ("en_delay", 0)),
                       ("rise_transition", ("en_tr", 1)), ("fall_transition", ("en_tr", 0))):
        at = ("timing", out, en, "three_state_enable", ge["timing_sense"], table, i, j)
        rows.append(cmp("three_state_enable", f"{en}->{out} enable {table}[{i}][{j}] (data {key[1]})",
                        ge["tables"][table]["values"][i][j], (out, *key), at))
    for table, dval in (("cell_rise", 0), ("cell_fall", 1)):
        at = ("timing", out, en, "three_state_disable", gd["timing_sense"], table, i, j)
        rows.append(cmp("three_state_disable", f"{en}->{out} disable {table}[{i}][{j}] (data {dval})",
                        gd["tables"][table]["values"][i][j], (out, "dis_delay", dval), at))
    for table in ("rise_transition", "fall_transition"):
        t = gd["tables"].get(table)
        lib = t["values"] if t else None
        ok = isinstance(lib, float) and lib == 0.0
        rows.append(row(spec, corner, "three_state_disable", f"{en}->{out} disable {table} (scalar 0)", lib, 0.0, ok,
                        at=("timing", out, en, "three_state_disable", gd["timing_sense"], table, None, None)))
    for when, dval in ((inp, 1), (f"!{inp}", 0)):
        g = _power_group(cell, out, en, when)
        # the output rises to data 1 on enable and from data 0 to Z on disable (rise_power), the reverse falls
        for table, what in (("rise_power", "en_power" if dval else "dis_power"),
                            ("fall_power", "dis_power" if dval else "en_power")):
            if g is None:
                rows.append(row(spec, corner, "structure", f"{en}->{out}: no internal_power when {when}", None, None,
                                False))
                break
            rows.append(cmp("internal_power", f"{en}->{out} when {when} {table}[{i}][{j}]",
                            g["tables"][table]["values"][i][j], (out, what, dval),
                            ("power", out, en, when, table, i, j)))
    pin = cell["pins"].get(en, {})
    caps = {}
    for t in ("rise_capacitance", "fall_capacitance"):
        vals = [got.get((out, t[:4] + "_cap", d)) for d in (1, 0)]
        caps[t] = None if None in vals else sum(vals) / 2
        rows.append(row(spec, corner, "capacitance", f"{en} {t}: not measured", pin.get(t), None, False)
                    if caps[t] is None else compare(spec, corner, "capacitance", f"{en} {t} (mean of data 1 / 0)",
                                                    pin.get(t), caps[t], at=("pin", en, t)))
    if None not in caps.values():
        rows.append(compare(spec, corner, "capacitance", f"{en} capacitance (mean of rise / fall)",
                            pin.get("capacitance"), sum(caps.values()) / 2, at=("pin", en, "capacitance")))
    return rows
