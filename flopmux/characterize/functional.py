"""Functional check of an extracted netlist against the cell's Verilog model.

The same vector sequence (combinational: every input combination, counting up then back down, so every input
toggles both ways; stored cells: `vectors` below) is applied (1) in ngspice to the extracted netlist, outputs sampled at fixed times and read as logic
levels (< 20 % VDD -> 0, > 80 % VDD -> 1, else x; a three-state output is read on two instances, pulled by
FUNC_TRI_R to VDD and to ground: z when it follows the pulls), and (2) in Icarus Verilog to the model written by
views.verilog (behavioural and FUNCTIONAL variants, which must agree); expected values come from (2).

  check(spec, netlist, corner_name, workdir, leakage=None)
      -> {passed, mismatches, vectors, corner, unchecked, retention, supply}

Stored cells also get `retention_cases`: each stored value held FUNC_RETENTION ns (one instance per case).

Static supply current: a second deck per sequence (the supply deck) applies the same vectors, each held
FUNC_SUPPLY_PERIOD ns (the holds FUNC_RETENTION as above), integrated with FUNC_SUPPLY_METHOD; every instance
has its own VPWR (VPB) source, the three-state pulls one of their own. VDD x the current drawn from an
instance's source at the vector's sample point (FUNC_PERIOD * (1 - FUNC_SAMPLE) before its end) is compared
with the Liberty leakage of the vector's state (`leakage`, {when: nW} as the Liberty writes it: the inputs,
released inouts at the testbench's value, a stored cell's output at its stored value; a cell without inputs:
{"": cell_leakage_power}, see liberty_leakage) where the Liberty has that state: the check fails when it is
above leak_limit (FUNC_LEAK_RATIO x Liberty + FUNC_LEAK_FLOOR): a transistor stuck on, a short between the
rails, which can leave every logic level right. Compared: every vector of the walk whose state has an entry
(one-hot, binary-select and stored cells: the Liberty holds a subset of the states; released inouts floating
on both sides have none) and the held vector of each retention case; not an instance whose three-state
output is expected high against its pull-down (the pull's current comes from VPWR). The level deck (1) is
unchanged by it.
"""
from __future__ import annotations
import itertools
import re
from pathlib import Path
from .. import ngspice
from ..tools import run, ToolError
from ..views import verilog
from . import definitions as D, logic
from .benches import Ctx


DATA_BITS = (1, 0, 1, 1, 0, 0, 1, 0)
HOLD = "_hold"          # marks a vector held FUNC_RETENTION ns instead of FUNC_PERIOD (retention cases only)


RELEASED = "_released"   # marks a vector in which an inout is released by both the cell and the testbench

# functional check, static supply power (the supply deck, module text). Stated here, not in definitions.py: they
# decide no characterisation result (this module is outside the characterisation code hash, NOT_HASHED).
# Integration: ngspice's default trapezoidal rule leaves an undamped alternating current in the capacitance of
# every node a stiff driver holds: after an edge the VPWR source's current rang +-1 uA from one time step to the
# next for the whole 2 ns vector (cfglat_1 tt), against a settled 0.18 nA; gear (BDF2) damps it.
# Period: after an edge the supply current decays as 1/t (nodes charged through a device at its threshold,
# subthreshold: ~ C n kT/q / t, nearly the same at every corner): 1.8 ns after the edge up to 9100 nW (mux8_1
# ss: the 2 ns vectors of the level deck are not settled), at 20 ns up to 29 nW, at 100 ns up to 5.3 nW
# (muxoh16_1 tt; tcff_1 3.6, every single-stage cell < 0.25 nW, the retention holds < 0.4 nW); the time step
# of the quiet stretches is bounded by FUNC_SUPPLY_TMAX (the same values as at 0.5 ns within 3 %).
FUNC_SUPPLY_PERIOD = 100.0      # ns per vector
FUNC_SUPPLY_TMAX = 5.0          # ns, maximum time step (the holds: FUNC_RETENTION / 50 as in the level deck)
FUNC_SUPPLY_METHOD = "gear"
# Limit (nW): VDD x I(VPWR) <= FUNC_LEAK_RATIO x Liberty leakage of the state + FUNC_LEAK_FLOOR. Measured on
# every cell at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 (extracted netlists, 633 compared vectors x
# instances per corner): the largest is 5.3 nW (muxoh16_1 tt), against Liberty leakages of 6e-6 to 0.09 nW:
# besides the 1/t settling above, the deck's rshunt (1e12 Ohm to ground on every node, the devices' internal
# nodes included) and ngspice's default gmin across the junctions (inv_1 tt: 0.0294 nW, of which rshunt 0.026
# and gmin 0.003; without both the supply deck gives the Liberty's 0.205 and 2.708 pW to 3 digits). So
# measured / Liberty reaches 1.9e6 (tie_1, Liberty 2e-8 nW) and the floor decides: 60 nW, 11x the largest
# good value (a resistor between VPWR and VGND drawing 90 % of the limit passes on every cell); a transistor
# stuck on (gate on the rail that turns it on) with every logic level still right drew 7.7e4 to 3.1e5 nW in
# the cells tried (inv_1, buf_2, tcff_1, cfglat_1), over 1000x the floor. The ratio term keeps the limit
# above a state whose own leakage is large (twice the DC value); it adds below 0.2 nW in every cell today.
FUNC_LEAK_RATIO = 2.0
FUNC_LEAK_FLOOR = 60.0


def durations(vecs, period=None):
    """Length (ns) of each vector: FUNC_RETENTION for a hold, FUNC_RELEASE_PERIOD (at least `period`) for a
    released inout, else `period` (default FUNC_PERIOD; the supply deck's FUNC_SUPPLY_PERIOD)."""
    period = period or D.FUNC_PERIOD
    return [D.FUNC_RETENTION if v.get(HOLD) else max(D.FUNC_RELEASE_PERIOD, period) if v.get(RELEASED) else period
            for v in vecs]


def retention_cases(spec):
    """Stored cells: short sequences each ending in a vector held FUNC_RETENTION ns with data at the opposite
    of the stored value (ff: clock idle and active; latch: closed), so that a storage node kept only by its
    charge (keeper missing) is caught. One instance per case, the hold last in its deck (no edge follows a
    long time step)."""
    seq, ins = logic.describe(spec), logic.inputs(spec)
    if not seq:
        return []
    act, c, d = int(seq.clock_high), seq.clock, seq.data
    base = {p: 0 for p in ins}
    base.update(logic.inactive(seq))
    out = []
    for q in (1, 0):
        for ck in ((1 - act, act) if seq.kind == "ff" else (1 - act,)):
            cur, vs = dict(base), []

            def step(**kw):
                cur.update(kw)
                vs.append(dict(cur))
            step(**{d: q})
            step(**{c: act})                          # ff: capture / latch: open
            step(**{c: ck} if seq.kind == "ff" else {c: 1 - act})
            step(**{d: 1 - q})
            vs[-1][HOLD] = True
            out.append(vs)
    return out


def _starts(vecs, period=None):
    out, t = [], 0.0
    for d in durations(vecs, period):
        out.append(t)
        t += d
    return out, t


def _sample(vecs, period=None):
    """Sample time (ns) per vector: FUNC_SAMPLE of a period after its start, or as long before its end."""
    st, _ = _starts(vecs, period)
    T = D.FUNC_PERIOD
    return [t + (d - (1 - D.FUNC_SAMPLE) * T) for t, d in zip(st, durations(vecs, period))]


def vectors(spec):
    """Combinational (and three-state) cells: every input combination up then down; one-hot cells (cell.yaml
    `onehot`): logic.check_states, each legal select code with its data pin rising and falling, then
    illegal codes (every select high); binary-select cells (cell.yaml `select`): logic.check_states too. Stored cells: a walk
    that changes one input per vector (no races between clock and data): for each of DATA_BITS, data set,
    clock to its active level (ff: capture; latch: open), data toggled (ff: must not capture; latch: must
    follow), clock back idle (ff: hold; latch: close, then data toggled again: must hold); then each
    asynchronous clear / preset asserted with the opposite value stored, the clock pulsed while it is
    asserted, released, and a capture after the release; a ff repeats this with the clock held at its active
    level while the pin is asserted and released."""
    ins = logic.inputs(spec)
    seq = logic.describe(spec)
    if not seq and logic.inouts(spec):
        up = inout_vectors(spec)
        return up + up[-2::-1]
    if logic.onehot(spec) or logic.binsel(spec):
        return logic.check_states(spec)
    if not seq:
        up = logic.states(ins)
        return up + up[-2::-1] if ins else up
    cur = {p: 0 for p in ins}
    cur.update(logic.inactive(seq))
    out = [dict(cur)]

    def step(**kw):
        for p, v in kw.items():
            if cur[p] != v:
                cur[p] = v
                out.append(dict(cur))
    act, c, d = int(seq.clock_high), seq.clock, seq.data
    for b in DATA_BITS:
        step(**{d: b}); step(**{c: act}); step(**{d: 1 - b}); step(**{c: 1 - act})
        if seq.kind == "latch":
            step(**{d: b})
    for pl, val in ((seq.clear, 0), (seq.preset, 1)):
        if not pl:
            continue
        pin, lvl = pl
        step(**{d: 1 - val}); step(**{c: act}); step(**{c: 1 - act})         # store the opposite value
        step(**{pin: lvl})                                                  # assert: forces val
        step(**{c: act}); step(**{c: 1 - act})                              # clock while asserted: no effect
        step(**{pin: 1 - lvl})                                              # release: still val
        step(**{c: act}); step(**{c: 1 - act})                              # capture after the release
        if seq.kind == "ff":                          # the same with the clock at its active level
            step(**{d: 1 - val}); step(**{c: act}); step(**{c: 1 - act})     # store the opposite value
            step(**{c: act})                                                # clock active, holds
            step(**{pin: lvl})                                              # assert: forces val
            step(**{pin: 1 - lvl})                                          # release, clock active: still val
            step(**{d: val}); step(**{d: 1 - val})                          # data moves, clock active: no capture
            step(**{c: 1 - act})                                            # clock idle: still val
            step(**{c: act}); step(**{c: 1 - act})                          # capture after the release
    return out


Z = "z"         # an inout's value in a vector: released by the testbench (its external driver off)


def inout_vectors(spec):
    """Cells with inout pins: every legal input state; each inout the cell drives is released by the testbench
    (value z, read back), each inout it releases is driven from outside to 0 and 1, or released too (z: the
    cell must leave it floating) unless it is the data input of a driven pin (whose value would be x). A vector
    with a floating inout lasts FUNC_RELEASE_PERIOD: the pulls charge the pin's own capacitance (gates and
    both drivers' diffusions)."""
    tri, fn = logic.tristate(spec), spec.data["function"]
    out = []
    for st in logic.states(logic.inputs(spec)):
        if not logic.legal(spec, st):
            continue
        rel = logic.released(spec, st)
        used = {i for o in logic.inouts(spec) if o not in rel for i in logic.support(fn[o])}
        opts = [[0, 1] if p in used else [0, 1, Z] if p in rel else [Z] for p in logic.inouts(spec)]
        for combo in itertools.product(*opts):
            v = {**st, **dict(zip(logic.inouts(spec), combo))}
            if any(v[p] == Z for p in rel):
                v[RELEASED] = True
            out.append(v)
    return out


def _iverilog(spec, vecs, wd):
    ins, ios, outs = logic.inputs(spec), logic.inouts(spec), logic.driven(spec)
    T = D.FUNC_PERIOD
    model = verilog.write([spec], wd / "model.v")
    tb = ["`timescale 1ns / 1ps", "module tb;"] + [f"  reg {p};" for p in ins] + [f"  wire {p};" for p in outs]
    tb += [f"  reg {p}_x;\n  assign {p} = {p}_x;" for p in ios]         # the testbench's driver of an inout
    tb += [f"  {spec.name} dut (" + ", ".join(f".{p}({p})" for p in outs + ins) + ");", "  initial begin"]
    for k, (v, dur) in enumerate(zip(vecs, durations(vecs))):
        ts = dur - (1 - D.FUNC_SAMPLE) * T
        tb += [f"    {p} = 1'b{v[p]};" for p in ins]
        tb += [f"    {p}_x = 1'b{v[p]};" for p in ios]
        tb += [f'    #{ts:.4f} $display("S {k}' + " %b" * len(outs) + '"' + "".join(f", {p}" for p in outs) + ");",
               f"    #{dur - ts:.4f};"]
    tb += ["    $finish;", "  end", "endmodule", ""]
    (wd / "tb.v").write_text("\n".join(tb))
    got = []
    for tag, defs in (("beh", []), ("func", ["-DFUNCTIONAL"])):
        run(["iverilog", "-g2005", *defs, "-o", f"tb_{tag}.vvp", "tb.v", model.name], spec.short, "iverilog", cwd=wd)
        p = run(["vvp", "-n", f"tb_{tag}.vvp"], spec.short, "vvp", cwd=wd)
        rows = {int(k): v.split() for k, v in re.findall(r"^S (\d+) ?(.*)$", p.stdout, re.M)}
        if sorted(rows) != list(range(len(vecs))):
            raise ToolError(spec.short, "vvp", f"testbench printed {len(rows)} of {len(vecs)} samples")
        got.append([dict(zip(outs, rows[k])) for k in range(len(vecs))])
    if got[0] != got[1]:
        raise ToolError(spec.short, "verilog", "behavioural and FUNCTIONAL models disagree")
    return got[0]


def _spice(spec, netlist, corner_name, groups, wd, name="functional", supply=False):
    """`groups`: vector sequences, each applied to instances of its own (each instance with a VPWR / VPB source
    of its own, the pulls of the three-state outputs with one of theirs). Output volts per group and vector:
    {pin: volts} or, for a three-state output, {pin: (volts pulled up, volts pulled down)} from a second
    instance (FUNC_TRI_R to VDD on the first, to ground on the second). `supply`: the supply deck instead
    (vectors FUNC_SUPPLY_PERIOD long, FUNC_SUPPLY_METHOD): per group and vector the current (A) drawn from each
    instance's VPWR source at the sample point, [instance 0, instance 1]."""
    ctx = Ctx(spec, Path(netlist), corner_name)
    ins, outs, v = logic.inputs(spec), logic.driven(spec), ctx.vdd
    ios = logic.inouts(spec)
    tri = logic.tristate(spec)
    insts = (0, 1) if tri else (0,)
    period = FUNC_SUPPLY_PERIOD if supply else None
    r = D.ramp(D.FUNC_SLEW)
    vpwr = lambda pre, inst: f"vp{pre}_{inst}"          # node and source of an instance's VPWR / VPB
    body, tstop, hold = f"vpull vpull 0 {v}\n" if tri else "", 0.0, False
    for g, vecs in enumerate(groups):
        starts, end = _starts(vecs, period)
        tstop, hold = max(tstop, end), hold or any(x.get(HOLD) for x in vecs)
        pre = "" if len(groups) == 1 else f"g{g}"
        for p in ins:
            pts = [(0.0, vecs[0][p])]
            for k in range(1, len(vecs)):
                pts += [(starts[k], vecs[k - 1][p]), (starts[k] + r, vecs[k][p])]
            body += (f"vi{pre}_{p.lower()} n{pre}_{p.lower()} 0 pwl(" +
                     " ".join(f"{t * 1e-9:.9e} {v * b:g}" for t, b in pts) + ")\n")
        for p in ios:         # external driver of an inout: a source behind a switch (open while the value is z)
            lv = [(0 if x[p] == Z else x[p], 0 if x[p] == Z else 1) for x in vecs]
            for idx, (node, scale) in enumerate(((f"xd{pre}_{p.lower()}", v), (f"xe{pre}_{p.lower()}", 1))):
                pts = [(0.0, lv[0][idx])]
                for k in range(1, len(vecs)):
                    pts += [(starts[k], lv[k - 1][idx]), (starts[k] + r, lv[k][idx])]
                body += (f"v{node} {node} 0 pwl(" + " ".join(f"{t * 1e-9:.9e} {scale * b:g}" for t, b in pts) + ")\n")
            for inst in insts:
                body += (f"sx{pre}{inst}_{p.lower()} n{pre}{inst}_{p.lower()} xd{pre}_{p.lower()} "
                         f"xe{pre}_{p.lower()} 0 swdrive\n")
        for inst in insts:
            vp = vpwr(pre, inst)
            nets = {**ctx.nets(0), **{p: vp for p in ("VPWR", "VPB") if p in ctx.ports},
                    **{p: f"n{pre}_{p.lower()}" for p in ins}, **{p: f"n{pre}{inst}_{p.lower()}" for p in outs}}
            body += f"{vp} {vp} 0 {v}\n"
            body += ngspice.instance(f"{pre}{inst}", spec.name, ctx.ports, nets)
            body += "".join(f"cl{pre}{inst}_{p.lower()} {nets[p]} 0 {D.FUNC_LOAD:g}p\n" for p in outs
                            if p not in tri)             # a three-state output carries only its pull
            body += "".join(f"rt{pre}{inst}_{p.lower()} {nets[p]} {'vpull' if inst == 0 else '0'} {D.FUNC_TRI_R:g}\n"
                            for p in tri)
    if ios:
        body += f".model swdrive sw vt=0.5 vh=0.1 ron={D.FUNC_DRIVE_R:g} roff=1e12\n"
    # a long hold (last in its group): the maximum step grows with it; minbreak stays small (ngspice's default
    # is 5e-5 of the maximum step, which would merge the nanosecond edges)
    tmax = (f" 0 {D.FUNC_RETENTION / 50 * 1e-9:.3e}" if hold else f" 0 {FUNC_SUPPLY_TMAX * 1e-9:.3e}" if supply
            else "")
    tstop += 0.01 * D.FUNC_RETENTION if hold else 0          # ngspice reads at= to 6 digits: keep clear of the end
    ctl, expect = f"tran {D.TRAN_STEP} {tstop * 1e-9:.9e}{tmax}\n", []
    for g, vecs in enumerate(groups):
        pre = "" if len(groups) == 1 else f"g{g}"
        for k, ts in enumerate(_sample(vecs, period)):
            meas = ([(f"i{pre}_{k}_{inst}", f"i({vpwr(pre, inst)})") for inst in insts] if supply else
                    [(f"s{pre}{k}_{inst}_{p.lower()}", f"v(n{pre}{inst}_{p.lower()})")
                     for p in outs for inst in ((0, 1) if p in tri else (0,))])
            for m, x in meas:
                ctl += f"meas tran {m} find {x} at={ts * 1e-9:.9e}\n"
                expect.append(m)
    # rshunt keeps a damaged netlist (floating gate) solvable so that it fails the comparison, not the solver
    opts = (f"{D.TRAN_OPTIONS} rshunt=1e12" + (f" method={FUNC_SUPPLY_METHOD}" if supply else "") +
            (" minbreak=1e-13" if hold else ""))
    deck = ctx.header(opts) + body + f".control\n{ctl}.endc\n"
    res = ngspice.run_job(ctx.job(name + ("_supply" if supply else ""), deck, "functional", expect), wd)
    out = []
    for g, vecs in enumerate(groups):
        pre = "" if len(groups) == 1 else f"g{g}"
        if supply:
            out.append([[-res[f"i{pre}_{k}_{inst}"] for inst in insts] for k in range(len(vecs))])
            continue
        val = lambda k, p: ((res[f"s{pre}{k}_0_{p.lower()}"], res[f"s{pre}{k}_1_{p.lower()}"]) if p in tri
                            else res[f"s{pre}{k}_0_{p.lower()}"])
        out.append([{p: val(k, p) for p in outs} for k in range(len(vecs))])
    return out


def level(volts, vdd):
    """Logic value of a sample: volts, or (pulled up, pulled down) volts of a three-state output: both 1 ->
    1, both 0 -> 0, following the pulls -> z, else x."""
    if isinstance(volts, tuple):
        up, dn = (level(x, vdd) for x in volts)
        return up if up == dn and up != "x" else "z" if (up, dn) == ("1", "0") else "x"
    return "0" if volts < D.FUNC_VIL * vdd else "1" if volts > D.FUNC_VIH * vdd else "x"


def liberty_leakage(data):
    """{when: nW} of a characterised cell dict (the Liberty's leakage_power groups); a cell without inputs has
    one state, whose leakage the Liberty writes as cell_leakage_power only: {"": it}."""
    return dict(data["leakage"]) or {"": data["cell_leakage_power"]}


def leak_limit(liberty_nw):
    """Largest static supply power (nW) the functional check accepts in a state whose Liberty leakage is
    `liberty_nw`."""
    return FUNC_LEAK_RATIO * liberty_nw + FUNC_LEAK_FLOOR


def leak_state(spec, vec, want):
    """The Liberty leakage state of a held vector, {pin: 0/1}, or None when the Liberty has no such state's
    kind: the inputs; inouts the cell releases at the value the testbench drives (None when it releases them
    too); a stored cell's output at its stored value (the model's; None while it is x)."""
    st = {p: vec[p] for p in logic.inputs(spec)}
    seq = logic.describe(spec)
    if seq:
        if want[seq.out] not in ("0", "1"):
            return None
        st[seq.out] = int(want[seq.out])
        return st
    for p in logic.released(spec, vec):
        if vec[p] == Z:
            return None
        st[p] = vec[p]
    return st


def _supply_checks(spec, vecs, want, amps, vdd, leakage, label):
    """Compared entries of one vector sequence, {vector: label(k), instance, state (when), measured, liberty}
    (nW), for every vector and instance whose state has a Liberty entry; left out: the pulled-down instance
    (1) while the cell drives a three-state output to anything but 0 (the pull then draws from VPWR)."""
    lib = {frozenset(logic.parse_when(k).items()): x for k, x in leakage.items()}
    tri = logic.tristate(spec)
    out = []
    for k, (vec, w, cur) in enumerate(zip(vecs, want, amps)):
        st = leak_state(spec, vec, w)
        key = frozenset(st.items()) if st is not None else None
        if key not in lib:
            continue
        for inst, i in enumerate(cur):
            if inst == 1 and any(vec[en] == lvl and w[p] != "0" for p, (en, lvl) in tri.items()):
                continue
            out.append({"vector": label(k), "instance": inst, "state": logic.when(st),
                        "measured": vdd * i * 1e9, "liberty": lib[key]})
    return out


def check(spec, netlist, corner_name, workdir, leakage=None):
    """Expected values from the Verilog model; a sample whose expected value is x (a stored cell before its
    first capture) is not compared and is counted in `unchecked`. `leakage`: the Liberty leakage {when: nW}
    of the cell at this corner (see the module text); None: no supply deck (the logic levels only).
    `supply`: {compared: entries compared, states: distinct Liberty states among them, worst_ratio: the
    largest measured / Liberty, worst_of_limit: the largest measured / limit, entries: [{vector, instance,
    state, measured, liberty, limit, ratio}]}. A mismatch is {kind: "level", ...} (an output level) or
    {kind: "supply", vector, instance, state, measured, liberty, limit} (nW)."""
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    vecs = vectors(spec)
    ret = retention_cases(spec)
    want = _iverilog(spec, vecs, wd)
    volts = _spice(spec, netlist, corner_name, [vecs], wd)[0]
    amps = _spice(spec, netlist, corner_name, [vecs], wd, supply=True)[0] if leakage is not None else None
    vdd = Ctx(spec, Path(netlist), corner_name).vdd
    bad = [{"kind": "level", "vector": k, "inputs": vecs[k], "pin": p, "expected": want[k][p], "got": level(x, vdd),
            "volts": x}
           for k in range(len(vecs)) for p, x in volts[k].items()
           if want[k][p] != "x" and want[k][p] != level(x, vdd)]
    unchecked = sum(want[k][p] == "x" for k in range(len(vecs)) for p in volts[k])
    sup = _supply_checks(spec, vecs, want, amps, vdd, leakage, lambda k: k) if leakage is not None else []
    if ret:                                   # retention: the held (last) vector of each case
        rv = _spice(spec, netlist, corner_name, ret, wd, name="retention")
        ra = _spice(spec, netlist, corner_name, ret, wd, name="retention", supply=True) if leakage is not None else None
        for n, case in enumerate(ret):
            w = _iverilog(spec, case, wd / f"retention{n}")[-1]
            for p, x in rv[n][-1].items():
                if w[p] == "x" or w[p] != level(x, vdd):
                    bad.append({"kind": "level", "vector": f"retention {n}", "inputs": case[-1], "pin": p,
                                "expected": w[p], "got": level(x, vdd), "volts": x})
            if leakage is not None:
                sup += _supply_checks(spec, case[-1:], [w], ra[n][-1:], vdd, leakage, lambda k, n=n: f"retention {n}")
    for e in sup:
        e["limit"] = leak_limit(e["liberty"])
        e["ratio"] = e["measured"] / e["liberty"] if e["liberty"] > 0 else float("inf")
        if e["measured"] > e["limit"]:
            bad.append({"kind": "supply", **{x: e[x] for x in ("vector", "instance", "state", "measured", "liberty",
                                                                "limit")}})
    supply = {"compared": len(sup), "states": len({e["state"] for e in sup}),
              "worst_ratio": max((e["ratio"] for e in sup), default=None),
              "worst_of_limit": max((e["measured"] / e["limit"] for e in sup), default=None), "entries": sup}
    return {"passed": not bad, "mismatches": bad, "vectors": len(vecs), "corner": corner_name,
            "unchecked": unchecked, "retention": len(ret), "supply": supply}
