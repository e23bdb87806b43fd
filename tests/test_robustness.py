"""Robustness of every storage cell (issue 3): its extracted netlist captures and holds correctly -- the whole
functional walk against the Verilog model plus the retention holds -- at every process corner (tt, ss, ff, sf,
fs) at -40, 25 and 100 C, each at the corner's nominal supply (slow 1.60 V, typical 1.80 V, fast 1.95 V)."""
import functools
from concurrent.futures import ThreadPoolExecutor
import pytest
from flopmux import cells
from flopmux.characterize import functional, logic
from flopmux.names import parse_corner
from char_support import netlists, TMP  # noqa: F401 (fixtures)

SUPPLY = {"tt": "1v80", "ss": "1v60", "ff": "1v95", "sf": "1v80", "fs": "1v80"}
TEMPS = ("n40", "025", "100")
POINTS = [f"{p}_{t}C_{v}" for p, v in SUPPLY.items() for t in TEMPS]
STORED = [s.short for s in cells.all_specs() if logic.describe(s)]


def test_points_are_the_mission_grid():
    got = {(c.process, c.temp, c.vdd) for c in map(parse_corner, POINTS)}
    assert len(got) == 15
    assert {c.vdd for c in map(parse_corner, POINTS) if c.process in ("sf", "fs", "tt")} == {1.8}


@functools.lru_cache(maxsize=None)
def _run(short, path):
    s = cells.get(short)
    with ThreadPoolExecutor() as ex:
        return dict(zip(POINTS, ex.map(lambda c: functional.check(s, path, c, TMP / "robust" / short / c), POINTS)))


@pytest.mark.parametrize("point", POINTS)
@pytest.mark.parametrize("stored", STORED)
def test_captures_and_holds(netlists, stored, point):
    r = _run(stored, netlists[stored])[point]
    assert r["passed"], (stored, point, r["mismatches"][:4])
    s = cells.get(stored)
    assert r["vectors"] == len(functional.vectors(s)) and r["retention"] == len(functional.retention_cases(s)) >= 2
