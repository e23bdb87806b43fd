"""Functional check of an extracted netlist against the cell's Verilog model.

The same vector sequence (every input combination, counting up then back down, so every input toggles both
ways) is applied (1) in ngspice to the extracted netlist, outputs sampled at fixed times and read as logic
levels (< 20 % VDD -> 0, > 80 % VDD -> 1, else x), and (2) in Icarus Verilog to the model written by
views.verilog (behavioural and FUNCTIONAL variants, which must agree); expected values come from (2).

  check(spec, netlist, corner_name, workdir) -> {passed, mismatches, vectors, corner}
"""
from __future__ import annotations
import re
from pathlib import Path
from .. import ngspice
from ..tools import run, ToolError
from ..views import verilog
from . import definitions as D, logic
from .benches import Ctx


def vectors(spec):
    ins = logic.inputs(spec)
    up = logic.states(ins)
    return up + up[-2::-1] if ins else up


def _iverilog(spec, vecs, wd):
    ins, outs = logic.inputs(spec), logic.outputs(spec)
    T, ts = D.FUNC_PERIOD, D.FUNC_PERIOD * D.FUNC_SAMPLE
    model = verilog.write([spec], wd / "model.v")
    tb = ["`timescale 1ns / 1ps", "module tb;"] + [f"  reg {p};" for p in ins] + [f"  wire {p};" for p in outs]
    tb += [f"  {spec.name} dut (" + ", ".join(f".{p}({p})" for p in outs + ins) + ");", "  initial begin"]
    for k, v in enumerate(vecs):
        tb += [f"    {p} = 1'b{v[p]};" for p in ins]
        tb += [f'    #{ts:g} $display("S {k}' + " %b" * len(outs) + '"' + "".join(f", {p}" for p in outs) + ");",
               f"    #{T - ts:g};"]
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


def _spice(spec, netlist, corner_name, vecs, wd):
    ctx = Ctx(spec, Path(netlist), corner_name)
    ins, outs, v = logic.inputs(spec), logic.outputs(spec), ctx.vdd
    T, r, nets = D.FUNC_PERIOD, D.ramp(D.FUNC_SLEW), ctx.nets(0)
    body = f"vp0 vp0 0 {v}\n" + ngspice.instance(0, spec.name, ctx.ports, nets)
    for p in ins:
        pts = [(0.0, vecs[0][p])]
        for k in range(1, len(vecs)):
            pts += [(k * T, vecs[k - 1][p]), (k * T + r, vecs[k][p])]
        body += f"vi_{p.lower()} {nets[p]} 0 pwl(" + " ".join(f"{t:.6g}n {v * b:g}" for t, b in pts) + ")\n"
    body += "".join(f"cl_{p.lower()} {nets[p]} 0 {D.FUNC_LOAD:g}p\n" for p in outs)
    ctl, expect = f"tran {D.TRAN_STEP} {len(vecs) * T:g}n\n", []
    for k in range(len(vecs)):
        for p in outs:
            ctl += f"meas tran s{k}_{p.lower()} find v({nets[p]}) at={(k + D.FUNC_SAMPLE) * T:.6g}n\n"
            expect.append(f"s{k}_{p.lower()}")
    # rshunt keeps a damaged netlist (floating gate) solvable so that it fails the comparison, not the solver
    deck = ctx.header(f"{D.TRAN_OPTIONS} rshunt=1e12") + body + f".control\n{ctl}.endc\n"
    res = ngspice.run_job(ctx.job("functional", deck, "functional", expect), wd)
    return [{p: res[f"s{k}_{p.lower()}"] for p in outs} for k in range(len(vecs))]


def level(volts, vdd):
    return "0" if volts < D.FUNC_VIL * vdd else "1" if volts > D.FUNC_VIH * vdd else "x"


def check(spec, netlist, corner_name, workdir):
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    vecs = vectors(spec)
    want = _iverilog(spec, vecs, wd)
    volts = _spice(spec, netlist, corner_name, vecs, wd)
    vdd = Ctx(spec, Path(netlist), corner_name).vdd
    bad = [{"vector": k, "inputs": vecs[k], "pin": p, "expected": want[k][p], "got": level(x, vdd), "volts": x}
           for k in range(len(vecs)) for p, x in volts[k].items() if want[k][p] != level(x, vdd)]
    return {"passed": not bad, "mismatches": bad, "vectors": len(vecs), "corner": corner_name}
