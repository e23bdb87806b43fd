import os
import pytest
from flopmux import cells, library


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
