"""Shared, per-process cached inputs of the characterisation tests (imported by test_char_*, test_liberty*,
test_verilog*). Netlists are copied out of build/ under the build lock, so a concurrent rebuild cannot pull
them away mid-test."""
import functools
import shutil
import tempfile
from pathlib import Path
import pytest
from flopmux import build, cells, library
from flopmux.characterize import run_all
from flopmux.names import LIB_CORNERS

TMP = Path(tempfile.mkdtemp(prefix="flopmux-char-"))


@functools.lru_cache(maxsize=None)
def _netlists():
    library.build_cells(cells.all_specs())            # build.build_cell for every cell, once per source state
    out = TMP / "netlists"
    out.mkdir(exist_ok=True)
    with library._lock():
        for s in cells.all_specs():
            shutil.copy(build.paths(s).pex_spice, out / build.paths(s).pex_spice.name)
    return {s.short: out / build.paths(s).pex_spice.name for s in cells.all_specs()}


@functools.lru_cache(maxsize=None)
def _char():
    return run_all(cells.all_specs(), LIB_CORNERS, workdir=TMP / "char", netlists=_netlists())


@pytest.fixture(scope="session")
def netlists():
    return _netlists()


@pytest.fixture(scope="session")
def char_data(netlists):
    """run_all over every cell at LIB_CORNERS: {corner: {cell name: dict}}."""
    return _char()


@pytest.fixture
def spec_of():
    return cells.get
