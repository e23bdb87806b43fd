"""`python -m flopmux.checks.libcheck [--jobs N] [--cells a,b] [--corners c,d]`: the independent Liberty check
of lib/ over every cell and corner; writes reports/libcheck.md (per entry kind and corner: rows compared, the
largest difference between lib/ and the bench, relative and as a share of the tolerance) and exits 1 when any
row fails. `make report-libcheck` runs it."""
from __future__ import annotations
import argparse
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from ... import build, cells, library
from ...names import LIB_CORNERS
from ...cells import BUILD, ROOT
from . import check_cell, libview, limits, rows as R

CONSTRAINTS = ("setup", "hold", "recovery", "removal", "min_pulse_width")

REPORT = ROOT / "reports" / "libcheck.md"


def _one(args):
    short, corner = args
    s = cells.get(short)
    t0 = _cpu()
    lib = library.LIB / f"flopmux__{corner}.lib"
    rows = check_cell(s, build.paths(s).pex_spice, corner, lib, BUILD / "libcheck")
    cell = None
    for r in rows:                 # the report's figure of a constraint: the bench's own limit, bisected
        if r["kind"] in CONSTRAINTS and r["at"] and r["ok"] and isinstance(r["lib"], float):
            from .stored import limit
            cell = cell or libview.read(lib)[s.name]
            r["sim"] = limit(s, build.paths(s).pex_spice, corner, cell, r["at"], BUILD / "libcheck")[0]
            r["tol"] = limits.tol(r["kind"], r["sim"])
            r["note"] = (r["note"] + "; " if r["note"] else "") + "sim: the limit bisected to 0.5 ps"
    return short, corner, rows, _cpu() - t0


def _cpu():
    """CPU seconds of this process and of its finished children (the ngspice runs)."""
    a, b = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


def table(rows, corners):
    """Markdown lines: per kind, per corner: n / largest |lib - sim| / sim (%) / largest |lib - sim| / tol."""
    out = ["| kind | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for kind in limits.KINDS:
        cells_ = []
        for c in corners:
            rs = [r for r in rows if r["kind"] == kind and r["corner"] == c]
            num = [r for r in rs if isinstance(r["lib"], float) and isinstance(r["sim"], float) and r["tol"]]
            if not rs:
                cells_.append("-")
            elif num:
                rel = max(abs(r["lib"] - r["sim"]) / abs(r["sim"]) if r["sim"] else 0.0 for r in num)
                frac = max(abs(r["lib"] - r["sim"]) / r["tol"] for r in num)
                cells_.append(f"{len(rs)}: {100 * rel:.2f} % / {frac:.2f} tol")
            else:
                cells_.append(f"{len(rs)}: {sum(r['ok'] for r in rs)} equal")
        out.append(f"| {kind} | " + " | ".join(cells_) + " |")
    return out


def closest(rows):
    """Markdown lines: per numeric kind, the row closest to its tolerance over every cell and corner."""
    out = []
    for kind in limits.TOL:
        num = [r for r in rows if r["kind"] == kind and isinstance(r["lib"], float) and isinstance(r["sim"], float)
               and r["tol"]]
        if num:
            r = max(num, key=lambda r: abs(r["lib"] - r["sim"]) / r["tol"])
            out.append(f"- {R.fmt(r)} ({abs(r['lib'] - r['sim']) / r['tol']:.2f} tol)")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m flopmux.checks.libcheck")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--cells", default="")
    ap.add_argument("--corners", default=",".join(LIB_CORNERS))
    a = ap.parse_args(argv)
    specs = [cells.get(c) for c in a.cells.split(",")] if a.cells else cells.all_specs()
    corners = a.corners.split(",")
    library.build_cells(specs)
    t0 = time.time()
    with ProcessPoolExecutor(a.jobs) as ex:
        res = list(ex.map(_one, [(s.short, c) for c in corners for s in specs]))
    wall = time.time() - t0
    rows = [r for _, _, rs, _ in res for r in rs]
    bad = R.failed(rows)
    cpu = sum(t for *_, t in res)
    lines = ["# The Liberty against the independent bench", "",
             "Written by `make report-libcheck` (python -m flopmux.checks.libcheck); do not edit. The bench: "
             "flopmux/checks/libcheck (own decks and measurements, sharing only the definitions with the "
             "characteriser); tolerances: flopmux/checks/libcheck/limits.py; the same rows are `make test`'s "
             "tests/test_libcheck.py.", "",
             f"{len(specs)} cells x {len(corners)} corners, {len(rows)} rows, {len(bad)} failed. Per entry kind and "
             "corner: rows compared: the largest |lib - sim| / |sim|, and the largest |lib - sim| as a share of "
             "the tolerance (constraints: `make test` holds the bracket limits.bracket(kind, lib); here sim is the bench's own limit, bisected to 0.5 ps; exact kinds: rows equal).", ""]
    lines += table(rows, corners)
    lines += ["", "Per kind, the row nearest its tolerance (values in ns, pF, pJ, nW):", ""] + closest(rows)
    lines += ["", f"Bench time: {wall:.0f} s wall on {a.jobs} workers, {cpu / 60:.1f} CPU-min (Python and ngspice; "
              "runs found in build/libcheck-cache cost nothing: clear it to time a cold run)."]
    per = sorted(res, key=lambda x: -x[3])[:5]
    lines += ["Most expensive (CPU, Python and ngspice): " + ", ".join(f"{s_} {c} {t:.0f} s" for s_, c, _, t in per) + "."]
    if bad:
        lines += ["", "## Failed rows", ""] + [f"- {R.fmt(r)}" for r in bad]
    REPORT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
