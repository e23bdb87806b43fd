import os
import pytest
from flopmux import cells, library

# characterisation data of a cell whose netlist, spec and code are unchanged comes from its committed record
# (lib/char, flopmux/characterize/records.py); tests/test_char_records.py checks the records against the source
# and re-simulates a sample of every cell's decks. Any other cell is characterised in full.
os.environ.setdefault("FLOPMUX_CHAR_RECORDS", "1")


@pytest.fixture(scope="session")
def specs():
    return cells.all_specs()


@pytest.fixture(scope="session")
def artifacts(specs):
    """Every cell rebuilt from source once per source state (shared by xdist workers through a lock)."""
    return library.build_cells(specs)


def pytest_generate_tests(metafunc):
    if "cell" in metafunc.fixturenames:
        metafunc.parametrize("cell", [s.short for s in cells.all_specs()])


# ------------------------------------------------------------------ end-of-run summary (issue: landing check)
import re
import time
from collections import defaultdict

_REPORTS = []
_T0 = time.time()


def pytest_runtest_logreport(report):
    _REPORTS.append((report.nodeid, report.when, report.outcome, report.duration))


def pytest_terminal_summary(terminalreporter):
    names = {s.short for s in cells.all_specs()}
    grid = defaultdict(dict)          # cell -> check -> outcome
    stage = defaultdict(float)        # test file -> seconds (summed over workers)
    for nodeid, when, outcome, dur in _REPORTS:
        f, _, rest = nodeid.partition("::")
        check = f.split("/")[-1].removeprefix("test_").removesuffix(".py") + ":" + rest.split("[")[0].removeprefix("test_")
        stage[f.split("/")[-1]] += dur
        if when != "call" and outcome == "passed":
            continue
        params = re.findall(r"[\[-]([a-z][a-z0-9]*_\d+)", rest)
        cell = next((p for p in params if p in names), "(library)")
        prev = grid[cell].get(check)
        grid[cell][check] = "FAIL" if outcome == "failed" or prev == "FAIL" else outcome
    w = terminalreporter
    w.section("flopmux summary: checks per cell")
    for cell in sorted(grid):
        res = grid[cell]
        bad = sorted(c for c, o in res.items() if o == "FAIL")
        w.write_line(f"{cell:12s} {sum(o == 'passed' for o in res.values()):3d} passed, "
                     f"{len(bad)} failed, {sum(o == 'skipped' for o in res.values())} skipped"
                     + (f"  FAILED: {', '.join(bad)}" if bad else ""))
    if any(n.startswith("tests/test_kitedges.py::test_cell_beside_every_kit_edge") and w_ == "call"
           for n, w_, _, _ in _REPORTS):
        from flopmux.checks import kitedges
        beside = sorted({n.split("[")[1].rstrip("]") for n, w_, o, _ in _REPORTS if w_ == "call" and o == "passed"
                         and n.startswith("tests/test_kitedges.py::test_cell_beside_every_kit_edge")})
        w.section("flopmux summary: kit edges")
        w.write_line(f"{len(kitedges.kit_core_cells())} kit single-height core cells ({len(kitedges.left_out())} left "
                     f"out: {', '.join(kitedges.left_out())}), {len(kitedges.edge_types())} edge types, "
                     f"{len(kitedges.cover())} kit cells hold them all; {len(beside)} library cells clean beside every "
                     "type on both sides")
    w.section("flopmux summary: time per stage (test file, summed over workers)")
    for f, t in sorted(stage.items(), key=lambda x: -x[1]):
        w.write_line(f"{f:32s} {t:7.1f} s")
    w.write_line(f"{'wall time':32s} {time.time() - _T0:7.1f} s")
