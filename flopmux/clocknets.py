"""Clock-connected transistors of a flat cell netlist (xschem, Magic extraction or the kit's SPICE), by topology.

A net is a clock net when it is the clock pin, or when it is a logic function of clock nets only: every net of a
channel-connected component (nets joined through transistor channels, supply rails excluded) is a clock net when
no port lies in the component and every transistor of the component has its gate on a clock net -- e.g. the
output of a local inverter whose input is CLK, then the output of an inverter of that, and so on. A transistor is
clock-connected when its gate is on a clock net.

  count(netlist, subckt, clock="CLK") -> {"clocked": n, "total": n, "clock_nets": [...], "devices": [...]}
"""
from __future__ import annotations
import re
from pathlib import Path
from .tools import ToolError

RAILS = {"vpwr", "vgnd", "vpb", "vnb", "0", "vdd", "vss", "gnd"}


def devices(text, subckt):
    """Ports (lower case) and [(instance, drain, gate, source, bulk, model)] of .subckt `subckt` in `text`."""
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\s*\.subckt\s+{re.escape(subckt)}\s+([^\n]*)$(.*?)^\s*\.ends", text, re.M | re.I | re.S)
    if not m:
        raise ToolError(subckt, "clock-count", f"no .subckt {subckt} in the netlist")
    ports = [p.lower() for p in m.group(1).split() if "=" not in p]
    devs = []
    for line in m.group(2).splitlines():
        w = line.split()
        if not w or w[0][0] in "*.":
            continue
        if w[0][0].upper() in "XM":
            model = next((t for t in w[1:] if t.lower().startswith("sky130_fd_pr__")), None)
            if model is None:
                raise ToolError(subckt, "clock-count", f"not a flat netlist of transistors: {line.strip()}")
            if "fet" not in model:
                continue
            d, g, s, b = (t.lower() for t in w[1:5])
            devs.append((w[0], d, g, s, b, model))
    return ports, devs


def clock_nets(ports, devs, clock="CLK"):
    clk = {clock.lower()}
    if clock.lower() not in ports:
        raise ToolError("?", "clock-count", f"clock {clock} is not a port")
    parent = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n
    for _, d, g, s, b, _ in devs:
        for n in (d, s):
            if n not in RAILS:
                find(n)
        if d not in RAILS and s not in RAILS:
            parent[find(d)] = find(s)
    comps = {}
    for n in list(parent):
        comps.setdefault(find(n), set()).add(n)
    members = {r: [] for r in comps}
    for x in devs:
        for r in {find(n) for n in (x[1], x[3]) if n not in RAILS}:
            members[r].append(x)
    changed = True
    while changed:
        changed = False
        for r, nets in comps.items():
            if nets <= clk or nets & set(ports):
                continue
            if members[r] and all(x[2] in clk for x in members[r]):
                clk |= nets
                changed = True
    return clk


def count(netlist, subckt, clock="CLK"):
    """Clock-connected transistors of .subckt `subckt` in file (or text) `netlist`."""
    text = Path(netlist).read_text() if isinstance(netlist, Path) or "\n" not in str(netlist) else str(netlist)
    ports, devs = devices(text, subckt)
    try:
        clk = clock_nets(ports, devs, clock)
    except ToolError as e:
        raise ToolError(subckt, "clock-count", str(e).split(": ", 1)[-1])
    on = [x[0] for x in devs if x[2] in clk]
    return {"clocked": len(on), "total": len(devs), "clock_nets": sorted(clk), "devices": on}
