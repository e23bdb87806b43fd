"""Sizing exploration: for each candidate, the 15 corner/temperature cases at nominal supply, at 0.8x
supply, and with a 0.5 ns CLK slew; prints pass counts, worst CLK->Q and the tt CLK pin C.

  python cells/tcff/bench/explore.py '{P6: 0.84}' '{P6: 0.64, P2: 1.0}' ...
"""
import sys, tempfile
from pathlib import Path
import yaml
sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench, devices  # noqa: E402

VARIANTS = {"nom": dict(), "0.8V": dict(vscale=0.8), "slew0.5": dict(clk_slew=0.5)}


def evaluate(sizing, variants=VARIANTS, tag="x"):
    net = Path(tempfile.gettempdir()) / f"tcff_explore_{tag}.spice"
    bench.sch_netlist(sizing, net)
    out = {}
    for v, kw in variants.items():
        rows = []
        for c in bench.CORNERS:
            k = dict(kw)
            vs = k.pop("vscale", 1.0)
            rows += bench.sweep(net, "tcff", corners=[c], vdd=bench.VDD[c] * vs, **k)
        out[v] = rows
    return out


def summary(res):
    s = []
    for v, rows in res.items():
        fails = [f"{r['corner']}{r['temp']}" for r in rows if not r["ok"]]
        tcq = max((r["tcq_ps"] or 0) for r in rows if r["ok"]) if any(r["ok"] for r in rows) else 0
        s.append(f"{v}: {15 - len(fails)}/15 worst {tcq:.0f}ps" + (f" fails {fails}" if fails else ""))
    tt = [r for r in res["nom"] if r["corner"] == "tt" and r["temp"] == 25][0]
    s.append(f"Cclk {tt['cclk_ff']:.2f}fF tcq {tt['tcq_ps']:.0f}ps")
    return "; ".join(s)


if __name__ == "__main__":
    for i, a in enumerate(sys.argv[1:]):
        sz = {**devices.NOTES_SIZING, **(yaml.safe_load(a) or {})}
        print(a, "->", summary(evaluate(sz, tag=str(i))), flush=True)


def vmin(sizing, corner, temp, lo=0.9, hi=2.0, steps=6, tag="v", **kw):
    """Lowest supply (V) at which the bench passes, by bisection (assumes pass at hi)."""
    net = Path(tempfile.gettempdir()) / f"tcff_vmin_{tag}_{corner}{temp}.spice"
    bench.sch_netlist(sizing, net)
    if not bench.run(net, "tcff", corner, temp, vdd=hi, **kw)["ok"]:
        return None
    for _ in range(steps):
        mid = (lo + hi) / 2
        if bench.run(net, "tcff", corner, temp, vdd=mid, **kw)["ok"]:
            hi = mid
        else:
            lo = mid
    return hi


def vmins(sizing, cases=(("ss", -40), ("tt", -40), ("sf", -40), ("fs", -40), ("ff", -40)), tag="v", **kw):
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(len(cases)) as ex:
        return dict(zip([f"{c}{t}" for c, t in cases],
                        ex.map(lambda ct: vmin(sizing, *ct, tag=tag, **kw), cases)))


SCALES = (1.0, 0.96, 0.92, 0.88, 0.84, 0.80)
MARGIN_CASES = (("ss", -40), ("sf", -40), ("tt", -40), ("fs", -40), ("ff", -40), ("ss", 100))


def margin(sizing, cases=MARGIN_CASES, scales=SCALES, tag="m", jobs=None, **kw):
    """Per case, the lowest supply scale s (of the nominal) such that every scale >= s passes."""
    import os
    from concurrent.futures import ThreadPoolExecutor
    net = Path(tempfile.gettempdir()) / f"tcff_margin_{tag}.spice"
    bench.sch_netlist(sizing, net)
    todo = [(c, t, s) for c, t in cases for s in scales]
    with ThreadPoolExecutor(jobs or os.cpu_count()) as ex:
        ok = dict(zip(todo, ex.map(lambda x: bench.run(net, "tcff", x[0], x[1], vdd=bench.VDD[x[0]] * x[2],
                                                           **kw)["ok"], todo)))
    out = {}
    for c, t in cases:
        best = None
        for s in scales:
            if not ok[(c, t, s)]:
                break
            best = s
        out[f"{c}{t}"] = best
    return out
