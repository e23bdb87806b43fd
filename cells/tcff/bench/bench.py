"""TCFF functional bench: capture on the rising CLK edge and hold, over corners / temperatures.

  python cells/tcff/bench/bench.py sch [--sizing notes|cell] [--drive 1]   schematic-level (devices.py)
  python cells/tcff/bench/bench.py net FILE.spice SUBCKT                  any netlist (xschem, Magic pex)

Stimulus: CLK period 4 ns (per=4); D is set 1.5 ns before each rising edge and toggled to
the opposite value 0.5 ns after it (the master must hold while CLK is high, the slave while CLK is low).
A pass needs Q within 10 % of the rail over the whole of every window [edge + per/4, next edge + 0.03 ns].
Also measured: CLK->Q (50 %-50 %) and the CLK pin charge per rising edge with D and Q unchanged (C = Q/VDD).
"""
from __future__ import annotations
import os, re, subprocess, sys, tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
SPINIT = Path(PDK_ROOT) / "sky130A/libs.tech/combined/spinit"
VDD = {"tt": 1.80, "ss": 1.60, "ff": 1.95, "sf": 1.80, "fs": 1.80}
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [-40, 25, 100]
BITS = [1, 0, 0, 1, 1, 0, 1, 0, 1, 1]
PER, T0 = 4.0, 2.0                      # ns; rising edges at T0 + k*PER


def ports(netlist, subckt):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    m = re.search(rf"^\s*\.subckt\s+{re.escape(subckt)}\s+([^\n]*)$", text, re.M | re.I)
    return [p for p in m.group(1).split() if "=" not in p]


def pwl(points):
    return "PWL(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in points) + ")"


def deck(netlist, subckt, corner, temp, vdd=None, clk_slew=0.05, d_slew=0.1, load_ff=5.0, bits=BITS, per=PER):
    """One deck; `per` scales the whole time base (setup = 3/8 per, D toggled per/8 after the edge)."""
    vdd = vdd or VDD[corner]
    edges = [T0 * per / PER + k * per for k in range(len(bits))]
    # CLK: high for PER/2 from each edge
    c = [(0, 0)]
    for e in edges:
        c += [(e - clk_slew / 2, 0), (e + clk_slew / 2, vdd), (e + PER / 2 - clk_slew / 2, vdd),
              (e + PER / 2 + clk_slew / 2, 0)]
    d = [(0, 0)]
    cur = 0
    for e, b in zip(edges, bits):
        for t, v in ((e - 0.375 * per, b), (e + per / 8, 1 - b)):
            if v != cur:
                d += [(t - d_slew / 2, cur * vdd), (t + d_slew / 2, v * vdd)]
                cur = v
    tstop = edges[-1] + per
    nets = {"D": "d", "CLK": "clk", "Q": "q", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
    pp = ports(netlist, subckt)
    inst = "xdut " + " ".join(nets[p.upper()] if p.upper() in nets else p for p in pp) + f" {subckt}\n"
    meas = []
    for k, e in enumerate(edges):
        w0, w1 = e + per / 4, e + per + 0.03
        meas.append(f".meas tran q{k} {'min' if bits[k] else 'max'} v(q) from={w0:.3f}n to={w1:.3f}n")
        prev = bits[k - 1] if k else None
        if prev is not None and prev != bits[k]:
            meas.append(f".meas tran tcq{k} trig v(clk) val={vdd/2} td={e-0.5:.3f}n rise=1 "
                        f"targ v(q) val={vdd/2} td={e-0.5:.3f}n {'rise' if bits[k] else 'fall'}=1")
        if prev is not None and prev == bits[k]:
            meas.append(f".meas tran qc{k} integ i(vclk) from={e-0.3:.3f}n to={e+0.6:.3f}n")
    return (f"* tcff bench {corner} {temp}C {vdd}V\n.lib {MODELS} {corner}\n.include {Path(netlist).resolve()}\n"
            f".temp {temp}\n.option method=gear reltol=1e-4\n"
            f"vdd vdd 0 {vdd}\nvclk clk 0 {pwl(c)}\nvd d 0 {pwl(d)}\n{inst}cl q 0 {load_ff}f\n"
            f".tran 2p {tstop}n 0 {5 * per / PER:g}p\n" + "\n".join(meas) + "\n.end\n"), dict(vdd=vdd, bits=bits)


def run(netlist, subckt, corner, temp, **kw):
    text, info = deck(netlist, subckt, corner, temp, **kw)
    with tempfile.TemporaryDirectory() as wd:
        if SPINIT.exists():
            (Path(wd) / ".spiceinit").write_text(SPINIT.read_text())
        (Path(wd) / "b.sp").write_text(text)
        p = subprocess.run(["ngspice", "-b", "b.sp"], cwd=wd, capture_output=True, text=True, timeout=900,
                           env={**os.environ, "OMP_NUM_THREADS": "1"})
    out = p.stdout + p.stderr
    res = {k.lower(): float(v) for k, v in
           re.findall(r"^\s*(q\d+|tcq\d+|qc\d+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    vdd, bits = info["vdd"], info["bits"]
    bad = []
    for k, b in enumerate(bits):
        v = res.get(f"q{k}")
        if v is None or (b and v < 0.9 * vdd) or (not b and v > 0.1 * vdd):
            bad.append(k)
    tcq = [v for k, v in res.items() if k.startswith("tcq")]
    qc = [-v / vdd for k, v in res.items() if k.startswith("qc")]
    return dict(corner=corner, temp=temp, vdd=vdd, ok=not bad, bad=bad,
                tcq_ps=1e12 * max(tcq) if tcq else None, cclk_ff=1e15 * sum(qc) / len(qc) if qc else None,
                log=None if res else out[-2000:])


def sweep(netlist, subckt, corners=CORNERS, temps=TEMPS, jobs=None, **kw):
    cases = [(c, t) for c in corners for t in temps]
    with ThreadPoolExecutor(jobs or os.cpu_count()) as ex:
        return list(ex.map(lambda ct: run(netlist, subckt, ct[0], ct[1], **kw), cases))


def table(rows):
    lines = ["| corner | V | -40C | 25C | 100C |", "|---|---|---|---|---|"]
    by = {}
    for r in rows:
        by.setdefault((r["corner"], r["vdd"]), {})[r["temp"]] = r
    for (c, v), d in by.items():
        cell = lambda r: ("pass" if r["ok"] else f"FAIL{r['bad']}") + (f" {r['tcq_ps']:.0f}ps" if r["tcq_ps"] else "")
        lines.append(f"| {c} | {v:.2f} | " + " | ".join(cell(d[t]) if t in d else "-" for t in TEMPS) + " |")
    return "\n".join(lines)


def sch_netlist(sizing, path, name="tcff"):
    Path(path).write_text(devices.spice(name, sizing))
    return path


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("mode", choices=["sch", "net"])
    ap.add_argument("args", nargs="*")
    ap.add_argument("--clk-slew", type=float, default=0.05)
    ap.add_argument("--vscale", type=float, default=1.0, help="supply = nominal * vscale")
    ap.add_argument("--load", type=float, default=5.0)
    a = ap.parse_args()
    if a.mode == "sch":
        import yaml
        net = Path(tempfile.mkdtemp(prefix="tcff_sch_")) / "tcff_sch.spice"
        sizing = devices.NOTES_SIZING
        if a.args and a.args[0] != "notes":
            sizing = {**sizing, **yaml.safe_load(a.args[0])}
        sch_netlist(sizing, net)
        netlist, sub = net, "tcff"
    else:
        netlist, sub = a.args
    rows = []
    for c in CORNERS:
        rows += sweep(netlist, sub, corners=[c], vdd=VDD[c] * a.vscale, clk_slew=a.clk_slew, load_ff=a.load)
    print(table(rows))
    tt = [r for r in rows if r["corner"] == "tt" and r["temp"] == 25][0]
    print(f"tt 25C: CLK->Q {tt['tcq_ps']} ps, CLK pin C {tt['cclk_ff']:.2f} fF")
    for r in rows:
        if r["log"]:
            print(r["corner"], r["temp"], r["log"])
