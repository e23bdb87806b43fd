"""Command line: python -m flopmux build [CELL ...] [--jobs N] [--out DIR]"""
import argparse
import sys
import time
from . import cells, library
from .tools import ToolError


def main(argv=None):
    ap = argparse.ArgumentParser(prog="flopmux")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="build cells from source and write every view")
    b.add_argument("cells", nargs="*", help="cell names (default: all)")
    b.add_argument("--jobs", type=int, default=None)
    b.add_argument("--out", default=str(library.LIB))
    b.add_argument("--no-views", action="store_true", help="only build and check layouts")
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        specs = [cells.get(c) for c in a.cells] if a.cells else cells.all_specs()
        arts = library.build_cells(cells.all_specs() if not a.cells else specs, a.jobs)
        print(f"built {len(arts)} cells in {time.time() - t0:.1f} s")
        if not a.no_views:
            if a.cells:   # views of a library hold every cell: a per-cell target checks its own build only
                from . import netgen
                for s in specs:
                    x = arts[s.short]
                    r = netgen.lvs(x.lvs_spice, s.name, x.sch_spice, s.name, s.build / "lvs", s.short)
                    print(f"{s.short}: LVS {'match' if r['match'] else 'MISMATCH'}")
                    if not r["match"]:
                        return 1
            else:
                library.write_views(arts, a.out, a.jobs)
                print(f"views written to {a.out} in {time.time() - t0:.1f} s")
    except ToolError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
