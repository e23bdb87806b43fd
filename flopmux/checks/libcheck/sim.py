"""Decks of the independent Liberty check and the measurements on their waveforms, written apart from the
characteriser's benches: own stimulus, own instance wiring, and every measurement taken here in Python from the
transient's binary raw file (threshold crossings by linear interpolation between the simulator's time points,
energies and charges by the trapezoid rule), not by ngspice `meas`. Shared with the characteriser: the
definitions (flopmux.characterize.definitions: thresholds, ramp, windows) and the tool wrapper (flopmux.ngspice:
model files, one thread per run, errors).

  Pwl(level).edge(t50, level, slew) / .pulse(t50, width, level, slew)     stimulus, times in ns
  Deck(spec, netlist, corner_name, name).dut(k, drive, loads, pulls) -> nets; .run(tstop, workdir) -> Waves
  Waves: .at(vec, t), .cross(vec, level, rising, after, before), .integ(vec, t0, t1), .avg, .lo / .hi
Vectors are named as ngspice names them: v(<net>), i(<source>). Time in ns, volts, amperes: an integral of a
current is in A ns (1e-9 C), an energy V x A ns = 1e3 pJ.

Runs are cached by content (deck text plus the bytes of every included file) in build/libcheck-cache, so a
damaged Liberty copy that needs the same decks reads them back, and parallel test workers share one run.
"""
from __future__ import annotations
import array
import bisect
import fcntl
import hashlib
import os
import re
from pathlib import Path
from ... import ngspice
from ...cells import BUILD
from ...names import CORNERS, parse_corner
from ...tools import ToolError
from ...characterize import definitions as D

CACHE = BUILD / "libcheck-cache"
SUPPLY_PINS = {"VPWR", "VPB", "VGND", "VNB"}


class Pwl:
    """Piecewise-linear level (0/1 x VDD) of one source; times in ns."""

    def __init__(self, level):
        self.pts = [(0.0, float(level))]

    @property
    def level(self):
        return self.pts[-1][1]

    def _after(self, t):
        if t < self.pts[-1][0] - 1e-9:
            raise ValueError(f"stimulus point at {t:.4f} ns before the previous one at {self.pts[-1][0]:.4f} ns")

    def edge(self, t50, level, slew):
        """A linear ramp to `level` through 50 % at t50, 0-100 % duration D.ramp(slew) (20-80 % time = slew)."""
        if float(level) == self.level:
            return self
        r = D.ramp(slew)
        self._after(t50 - r / 2)
        self.pts += [(t50 - r / 2, self.level), (t50 + r / 2, float(level))]
        return self

    def pulse(self, t50, width, level, slew):
        """A pulse to `level` and back, both edges at the slope of `slew`, 50 % to 50 % `width` (the definition
        of definitions.MPW_*: for width below the ramp the edges meet and the peak is cut to
        VDD/2 + VDD * width / (2 ramp) from the rest level; width <= 0: no pulse)."""
        base = self.level
        if width <= 0:
            return self
        r = D.ramp(slew)
        self._after(t50 - r / 2)
        if width >= r:
            self.pts += [(t50 - r / 2, base), (t50 + r / 2, float(level)), (t50 + width - r / 2, float(level)),
                         (t50 + width + r / 2, base)]
        else:
            peak = base + (float(level) - base) * (0.5 + width / (2 * r))
            self.pts += [(t50 - r / 2, base), (t50 + width / 2, peak), (t50 + width + r / 2, base)]
        return self

    def spice(self, vdd):
        pts, last = [], None
        for t, lv in self.pts:
            t = round(t, 6)
            if last is not None and t <= last:
                t = last + 1e-6
            pts.append(f"{t:.6f}n {vdd * lv:.6g}")
            last = t
        return "pwl(" + " ".join(pts) + ")"


class Waves:
    def __init__(self, t, cols):
        self.t, self.cols = t, cols

    def __contains__(self, vec):
        return vec.lower() in self.cols

    def vec(self, name):
        try:
            return self.cols[name.lower()]
        except KeyError:
            raise KeyError(f"vector {name} not saved (have {sorted(self.cols)[:8]}...)")

    def at(self, name, t):
        y, ts = self.vec(name), self.t
        k = bisect.bisect_left(ts, t)
        if k <= 0:
            return y[0]
        if k >= len(ts):
            return y[-1]
        f = (t - ts[k - 1]) / (ts[k] - ts[k - 1])
        return y[k - 1] + f * (y[k] - y[k - 1])

    def cross(self, name, level, rising, after=0.0, before=None):
        """First time in (after, before] at which the vector passes `level` going up (rising True), down (False)
        or either way (None); None when it does not."""
        y, ts = self.vec(name), self.t
        k = max(1, bisect.bisect_right(ts, after))
        prev = self.at(name, after)
        tp = after
        for n in range(k, len(ts)):
            if before is not None and ts[n] > before:
                break
            a, b = prev, y[n]
            up, dn = a < level <= b, a > level >= b
            if (up and rising in (True, None)) or (dn and rising in (False, None)):
                return tp + (level - a) / (b - a) * (ts[n] - tp)
            prev, tp = b, ts[n]
        return None

    def integ(self, name, t0, t1):
        """Trapezoid integral over [t0, t1] (ns x the vector's unit)."""
        y, ts = self.vec(name), self.t
        a, b = bisect.bisect_right(ts, t0), bisect.bisect_left(ts, t1)
        xs = [t0] + list(ts[a:b]) + [t1]
        vs = [self.at(name, t0)] + list(y[a:b]) + [self.at(name, t1)]
        return sum((xs[n + 1] - xs[n]) * (vs[n + 1] + vs[n]) / 2 for n in range(len(xs) - 1))

    def avg(self, name, t0, t1):
        return self.integ(name, t0, t1) / (t1 - t0)

    def lo(self, name, t0, t1):
        y, ts = self.vec(name), self.t
        return min([self.at(name, t0), self.at(name, t1)] + list(y[bisect.bisect_right(ts, t0):bisect.bisect_left(ts, t1)]))

    def hi(self, name, t0, t1):
        y, ts = self.vec(name), self.t
        return max([self.at(name, t0), self.at(name, t1)] + list(y[bisect.bisect_right(ts, t0):bisect.bisect_left(ts, t1)]))


def read_raw(path):
    """Waves of an ngspice binary raw file (one real transient plot); time converted to ns."""
    data = Path(path).read_bytes()
    head, sep, body = data.partition(b"Binary:\n")
    if not sep:
        raise ValueError(f"{path}: not a binary raw file")
    text = head.decode(errors="replace")
    nv = int(re.search(r"No\. Variables:\s*(\d+)", text).group(1))
    npt = int(re.search(r"No\. Points:\s*(\d+)", text).group(1))
    names = [ln.split()[1].lower() for ln in text.split("Variables:\n", 1)[1].splitlines()[:nv]]
    vals = array.array("d")
    vals.frombytes(body[:8 * nv * npt])
    cols = {n: array.array("d", vals[m::nv]) for m, n in enumerate(names)}
    t = array.array("d", (x * 1e9 for x in cols.pop(names[0])))
    return Waves(t, cols)


class Deck:
    """Instances of one cell (dut k: own VPWR source `vdd{k}` on node `pw{k}`, VPB on it, VGND / VNB on 0),
    inputs from own sources `vin{k}_{pin}` on nodes `k{k}_{pin}`."""

    def __init__(self, spec, netlist, corner_name, name):
        self.spec, self.netlist, self.corner_name, self.name = spec, Path(netlist), corner_name, name
        self.corner = CORNERS.get(corner_name) or parse_corner(corner_name)
        self.vdd = self.corner.vdd
        self.ports = ngspice.subckt_ports(self.netlist, spec.name)
        self.body, self.saves = [], []

    def net(self, k, pin):
        if pin in ("VPWR", "VPB"):
            return f"pw{k}"
        if pin in ("VGND", "VNB"):
            return "0"
        return f"k{k}_{pin.lower()}"

    def dut(self, k, drive, loads=None, pulls=(), float_pins=()):
        """drive {pin: Pwl or 0/1}; loads {pin: pF}; pulls [(pin, ohms, volts)] through resistors;
        float_pins: ports left to the cell (outputs, released inouts). Returns {port: net}."""
        nets = {p: self.net(k, p) for p in self.ports}
        v = self.vdd
        self.body.append(f"vdd{k} pw{k} 0 {v}")
        for p, w in drive.items():
            src = w.spice(v) if isinstance(w, Pwl) else f"{v * float(w):.6g}"
            self.body.append(f"vin{k}_{p.lower()} {nets[p]} 0 {src}")
        for p, c in (loads or {}).items():
            self.body.append(f"cload{k}_{p.lower()} {nets[p]} 0 {c:.6g}p")
        for n, (p, ohms, volts) in enumerate(pulls):
            self.body.append(f"vpull{k}_{n} pull{k}_{n} 0 {volts:.6g}")
            self.body.append(f"rpull{k}_{n} {nets[p]} pull{k}_{n} {ohms:g}")
        undriven = [p for p in self.ports if p not in SUPPLY_PINS and p not in drive and p not in float_pins
                    and self.spec.pins.get(p) == "input"]
        if undriven:
            raise ToolError(self.spec.short, "libcheck", f"{self.name}: inputs {undriven} of dut {k} not driven")
        self.body.append(f"xdut{k} " + " ".join(nets[p] for p in self.ports) + f" {self.spec.name}")
        return nets

    def line(self, text):
        self.body.append(text)

    def save(self, *vecs):
        self.saves += [x for x in vecs if x not in self.saves]

    def text(self, tstop, step, options, analysis=None):
        head = ngspice.header(self.corner, [self.netlist], f"libcheck {self.spec.name} {self.corner_name} {self.name}",
                              options)
        analysis = analysis or f"tran {step} {tstop:.6f}n"
        return (head + "\n".join(self.body) + "\n.control\nset filetype=binary\n"
                f"{analysis}\nwrite RAWFILE {' '.join(self.saves)}\n.endc\n.end\n")

    def run(self, tstop, workdir, step=D.ARC_TRAN_STEP, options=D.ARC_TRAN_OPTIONS):
        deck = self.text(tstop, step, options)
        return run_cached(deck, self.spec.short, f"libcheck {self.name}", workdir)

    def op(self, workdir, options=""):
        """The DC operating point: Waves of one point (`at` any time reads it). ngspice writes the op plot's
        scale (a node voltage of its choice) first; read_raw takes it for the time."""
        deck = self.text(0, "", options, analysis="op")
        return run_cached(deck, self.spec.short, f"libcheck {self.name}", workdir)


def _key(deck):
    h = hashlib.sha256(deck.encode())
    for inc in re.findall(r"^\.include\s+(\S+)", deck, re.M):
        h.update(Path(inc).read_bytes())
    return h.hexdigest()[:32]


def run_cached(deck, cell, step, workdir):
    """Run `deck` (its `write RAWFILE ...` names the raw file) unless a run of the same content is cached."""
    CACHE.mkdir(parents=True, exist_ok=True)
    key = _key(deck)
    raw = CACHE / f"{key}.raw"
    with open(CACHE / f"{key}.lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        if not raw.exists():
            wd = Path(workdir)
            wd.mkdir(parents=True, exist_ok=True)
            tmp = wd / f"{key}.raw"
            job = ngspice.Job(f"lc_{key}", deck.replace("RAWFILE", tmp.name), cell, step)
            ngspice.run_job(job, wd, raw=True)
            if not tmp.exists():
                raise ToolError(cell, step, f"ngspice wrote no raw file (see {wd / job.name}.log)")
            part = CACHE / f".{key}.{os.getpid()}.tmp"
            part.write_bytes(tmp.read_bytes())
            part.replace(raw)
            tmp.unlink()
    return read_raw(raw)
