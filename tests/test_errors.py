"""Bad input gets a clear error naming the cell and the step, and never a half-written view."""
import os
import shutil
import pytest
from pathlib import Path
from flopmux import cells, library, magic, xschem, tools
from flopmux.tools import ToolError

CASES = Path(__file__).parent / "cases"


def test_missing_tool_names_cell_and_step(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))          # no magic anywhere
    with pytest.raises(ToolError) as e:
        magic.drc(tmp_path / "x.gds", "flopmux__inv_1", tmp_path, cell="inv_1")
    assert e.value.cell == "inv_1" and e.value.step == "magic-drc" and "not found" in str(e.value)


def test_malformed_schematic(tmp_path):
    with pytest.raises(ToolError) as e:
        xschem.netlist(CASES / "errors" / "flopmux__broken_1.sch", tmp_path, "broken_1")
    assert e.value.cell == "broken_1" and e.value.step == "xschem"


def test_malformed_cell_spec(tmp_path, monkeypatch):
    d = tmp_path / "cells" / "bad"
    d.mkdir(parents=True)
    shutil.copy(CASES / "errors" / "bad_cell.yaml", d / "cell.yaml")
    monkeypatch.setattr(cells, "CELLS", tmp_path / "cells")
    with pytest.raises(ToolError) as e:
        cells.load_family("bad")
    assert e.value.cell == "bad" and e.value.step == "spec"


def test_failing_layout_script(tmp_path, monkeypatch):
    d = tmp_path / "cells" / "inv"
    shutil.copytree(cells.CELLS / "inv", d)
    shutil.copy(CASES / "errors" / "layout_raises.py", d / "layout.py")
    monkeypatch.setattr(cells, "CELLS", tmp_path / "cells")
    spec = cells.load_family("inv")[0]
    with pytest.raises(ToolError) as e:
        cells.make_layout(spec)
    assert e.value.cell == spec.short and e.value.step == "layout"


def test_layout_rule_violation_is_refused(tmp_path, monkeypatch):
    """A layout source asking for an impossible pin (no second track hit) is refused by the generator."""
    d = tmp_path / "cells" / "inv"
    shutil.copytree(cells.CELLS / "inv", d)
    (d / "layout.py").write_text((CASES / "errors" / "layout_crowded.py").read_text())
    monkeypatch.setattr(cells, "CELLS", tmp_path / "cells")
    with pytest.raises(ToolError) as e:
        cells.make_layout(cells.load_family("inv")[0])
    assert e.value.step == "layout" and "li1" in str(e.value)


@pytest.mark.parametrize("gap,refused", [(0.135, True), (0.14, False)])
def test_pin_without_room_is_refused(tmp_path, monkeypatch, gap, refused):
    """met1 over the cell 0.005 too near the via pads of the one free track row leaves no pin room: refused, naming
    cell, step and pin; at m1.2 (0.14) the pins have room and the cell builds."""
    d = tmp_path / "cells" / "inv"
    shutil.copytree(cells.CELLS / "inv", d)
    (d / "layout.py").write_text((CASES / "errors" / "layout_no_room.py").read_text().replace(
        "GAP = 0.135", f"GAP = {gap}"))
    monkeypatch.setattr(cells, "CELLS", tmp_path / "cells")
    spec = cells.load_family("inv")[0]
    if not refused:
        assert cells.make_layout(spec).pins
        return
    with pytest.raises(ToolError) as e:
        cells.make_layout(spec)
    assert e.value.cell == spec.short and e.value.step == "layout" and "usable met1 track crossings" in str(e.value)


def test_failed_views_leave_output_untouched(artifacts, tmp_path, monkeypatch):
    out = tmp_path / "lib"
    out.mkdir()
    (out / "flopmux.lef").write_text("previous\n")
    from flopmux import characterize

    def boom(*a, **k):
        raise ToolError("inv_1", "comb_timing", "ngspice nonconvergence (test)")
    monkeypatch.setattr(characterize, "run_all", boom)
    with pytest.raises(ToolError):
        library.write_views(artifacts, out)
    assert sorted(p.name for p in out.iterdir()) == ["flopmux.lef"]
    assert (out / "flopmux.lef").read_text() == "previous\n"


def _flaky_xschem(tmp_path, monkeypatch, crashes):
    """An `xschem` on PATH that exits 1 (as the real one does after a SIGSEGV on exit) on its first `crashes`
    calls, after running the real one, then behaves; every call is counted in tmp_path/calls."""
    real = shutil.which("xschem")
    bindir = tmp_path / "bin"
    bindir.mkdir()
    (bindir / "xschem").write_text(
        f'#!/bin/sh\necho x >> {tmp_path}/calls\n"{real}" "$@"\n'
        f'[ $(wc -l < {tmp_path}/calls) -le {crashes} ] && exit 1\nexit 0\n')
    (bindir / "xschem").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    return lambda: len((tmp_path / "calls").read_text().splitlines())


def test_xschem_crash_on_exit_is_run_again(tmp_path, monkeypatch):
    calls = _flaky_xschem(tmp_path, monkeypatch, crashes=1)
    sch = cells.get("inv_1").sch
    out = xschem.netlist(sch, tmp_path / "out", "inv_1")
    assert calls() == 2 and f".subckt {sch.stem}" in out.read_text()
    assert "unset -nocomplain bespice_listen_port" in (tmp_path / "out" / "xschemrc").read_text()


def test_xschem_crashing_every_time_is_an_error(tmp_path, monkeypatch):
    calls = _flaky_xschem(tmp_path, monkeypatch, crashes=99)
    with pytest.raises(ToolError) as e:
        xschem.netlist(cells.get("inv_1").sch, tmp_path / "out", "inv_1")
    assert e.value.step == "xschem" and "exit 1" in str(e.value) and calls() == xschem.ATTEMPTS
