"""Re-simulate one Liberty table point, independently of the 7-point decks that produced the table.

  arc_value(spec, netlist, corner_name, workdir, pin, related_pin, table, i, j) -> float
      table: cell_rise | cell_fall | rise_transition | fall_transition (ns) | rise_power | fall_power (pJ)
      i, j: slew / load index (index_1 / index_2)
  agrees(lib_value, sim_value, tol=0.10) -> bool
"""
from __future__ import annotations
from pathlib import Path
from .. import ngspice
from ..tools import ToolError
from . import logic
from .benches import Ctx, arc_job

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def arc_value(spec, netlist, corner_name, workdir, pin, related_pin, table, i, j):
    if table not in TABLES:
        raise ToolError(spec.short, "resim", f"unknown table {table!r} (one of {TABLES})")
    arcs = [a for a in logic.combinational_arcs(spec) if a[0] == pin and a[1] == related_pin]
    if not arcs:
        raise ToolError(spec.short, "resim", f"no arc {related_pin} -> {pin}")
    ctx = Ctx(spec, Path(netlist), corner_name)
    job, parse, *_ = arc_job(ctx, arcs[0], [(i, j)], tag=f"_resim_{table}_{i}_{j}")
    return parse(ngspice.run_job(job, workdir))[(i, j)][table]


def agrees(lib_value, sim_value, tol=0.10):
    """True when the table value is within `tol` (relative) of the re-simulated one."""
    return abs(lib_value - sim_value) <= tol * abs(sim_value)
