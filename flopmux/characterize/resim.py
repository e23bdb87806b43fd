"""Re-simulate one Liberty table point, independently of the 7-point decks that produced the table.

  arc_value(spec, netlist, corner_name, workdir, pin, related_pin, table, i, j, sense=None) -> float
      table: cell_rise | cell_fall | rise_transition | fall_transition (ns) | rise_power | fall_power (pJ)
      i, j: slew / load index (index_1 / index_2); sense: positive_unate | negative_unate, needed for an arc
      written in both senses (a binary mux's select)
      The value the Liberty must hold there: the worst over every side state of the arc case
      (logic.arc_side_states, all of them, not only those the characterisation screened into full tables),
      in one deck.
  agrees(lib_value, sim_value, tol=0.10) -> bool
"""
from __future__ import annotations
from pathlib import Path
from .. import ngspice
from ..tools import ToolError
from . import logic
from .benches import Ctx, arc_deck

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def case_of(spec, pin, related_pin, sense=None):
    """The arc case (out, inp, sense, sides) of logic.arc_cases for related_pin -> pin (and `sense`)."""
    cases = [c for c in logic.arc_cases(spec) if c[0] == pin and c[1] == related_pin and sense in (None, c[2])]
    if not cases:
        raise ToolError(spec.short, "resim", f"no arc {related_pin} -> {pin}" + (f" ({sense})" if sense else ""))
    if len(cases) > 1:
        raise ToolError(spec.short, "resim", f"arc {related_pin} -> {pin} has both senses: name one")
    return cases[0]


def state_values(spec, netlist, corner_name, workdir, case, i, j, tag=""):
    """[values at (i, j)] of every side state of `case`, one deck."""
    out, inp, sense, sides = case
    ctx = Ctx(spec, Path(netlist), corner_name)
    job, parse, *_ = arc_deck(ctx, out, inp, [(i, j, s, sense == "positive_unate") for s in sides],
                               f"_resim_{sense[:3]}_{i}_{j}{tag}")
    return parse(ngspice.run_job(job, workdir))


def arc_value(spec, netlist, corner_name, workdir, pin, related_pin, table, i, j, sense=None):
    if table not in TABLES:
        raise ToolError(spec.short, "resim", f"unknown table {table!r} (one of {TABLES})")
    case = case_of(spec, pin, related_pin, sense)
    return max(v[table] for v in state_values(spec, netlist, corner_name, workdir, case, i, j, f"_{table}"))


def agrees(lib_value, sim_value, tol=0.10):
    """True when the table value is within `tol` (relative) of the re-simulated one."""
    return abs(lib_value - sim_value) <= tol * abs(sim_value)
