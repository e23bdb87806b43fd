"""`make bench`: wall time of a from-source build of every cell and view, and of the whole test suite.
Writes reports/bench.md (numbers from this run only)."""
import os
import platform
import shutil
import subprocess
import sys
import time
from pathlib import Path
from . import cells, library


def _timed(cmd, env):
    t = time.time()
    p = subprocess.run(cmd, cwd=cells.ROOT, capture_output=True, text=True, env=env)
    return time.time() - t, p.returncode, (p.stdout + p.stderr).strip().splitlines()[-1:]


def main():
    n = len(os.sched_getaffinity(0))
    import tempfile
    fresh = Path(tempfile.mkdtemp(prefix="flopmux-bench-"))        # an empty build folder: nothing reused
    env = dict(os.environ, FLOPMUX_BUILD=str(fresh / "build"))
    out = fresh / "lib"
    t_build, rc_b, tail_b = _timed([sys.executable, "-m", "flopmux", "build", "--jobs", str(n), "--out", str(out)], env)
    t_test, rc_t, tail_t = _timed([sys.executable, "-m", "pytest", "-n", str(n), "-q", "tests"], env)
    shutil.rmtree(fresh, ignore_errors=True)
    specs = cells.all_specs()
    rep = cells.ROOT / "reports" / "bench.md"
    rep.parent.mkdir(exist_ok=True)
    rep.write_text("\n".join([
        "# Build and test wall time (written by `make bench`)", "",
        f"Machine: {n} cores usable, Python {platform.python_version()}; {len(specs)} cells.", "",
        "| stage | wall time (s) | result |", "|---|---|---|",
        f"| build from source + all views (empty build folder) | {t_build:.0f} | {'ok' if rc_b == 0 else 'FAILED'} |",
        f"| pytest, every check (-n {n}) | {t_test:.0f} | {'ok' if rc_t == 0 else 'FAILED'}: {' '.join(tail_t)} |",
        f"| total | {t_build + t_test:.0f} | |", ""]))
    print(rep.read_text())
    return 0 if rc_b == 0 and rc_t == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
