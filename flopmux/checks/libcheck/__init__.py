"""Independent check of every kind of Liberty entry (issue 15): a second bench, written apart from the
characteriser (flopmux.characterize: benches, sequential, logic), with its own decks and measurements
(sim.py), sharing only the definitions (characterize/definitions.py) and the ngspice wrapper.

  check_cell(spec, netlist, corner_name, lib, workdir) -> [row]      lib: a Liberty path or text
  planned_kinds(spec) -> {kind}     the entry kinds check_cell compares for the cell (limits.KINDS overall)

What it compares, per cell and corner (tolerances: limits.py, the only place they are stated):
  structure.py   the timing groups (timing_sense, timing_type) and internal_power groups against those the
                 cell's source (cell.yaml) implies, read by states.py's own logic
  comb.py        combinational arcs at a seeded table point: delay, transition, internal power over the
                 characteriser's side states plus random ones (worst case), input capacitance, function
  stored.py      stored cells: clock / clear -> Q, setup, hold, recovery, removal, min_pulse_width (bracketed
                 around the Liberty value: limits.bracket), input pin capacitance and internal power
  tristate.py    three_state_enable / _disable arcs, the enable pin's power and capacitance
  static.py      leakage of every `when` state, the function / three_state in each, the stored cells' ff /
                 latch group against a random input sequence
The side states the characteriser kept (lib/char records, `side_states`) are simulated besides the random ones,
so the worst case the Liberty claims is re-measured, not trusted.
"""
from __future__ import annotations
import json
from pathlib import Path
from ...cells import ROOT
from . import comb, damage, libview, states as S, structure  # noqa: F401 (damage: for the tests)
from .limits import KINDS  # noqa: F401  (re-exported)

RECORDS = ROOT / "lib" / "char"


def hints(spec, corner_name):
    """{(out, related_pin, sense): [when]} of the combinational side states the characteriser simulated in full
    (its record in lib/char); empty when there is no record."""
    p = RECORDS / f"{spec.name}.json"
    if not p.exists():
        return {}
    data = json.loads(p.read_text())["corners"].get(corner_name, {}).get("data", {})
    out = {}
    for pin, d in data.get("pins", {}).items():
        for t in d.get("timing", {}).values():
            if t.get("side_states"):
                out[(pin, t["related_pin"], t["timing_sense"])] = list(t["side_states"])
    return out


def planned_kinds(spec):
    k = {"structure", "leakage", "function"}
    if S.comb_arcs(spec) or S.stored(spec) or spec.data.get("three_state"):
        k |= {"timing_sense", "timing_type"}
    if S.comb_arcs(spec):
        k |= {"delay", "transition", "internal_power", "capacitance"}
    if S.stored(spec):
        sp = S.storage_pins(spec)
        k |= {"delay", "transition", "internal_power", "capacitance", "setup", "hold", "min_pulse_width"}
        if sp["clear"] or sp["preset"]:
            k |= {"recovery", "removal"}
    if spec.data.get("three_state"):
        k |= {"three_state_enable", "three_state_disable", "three_state", "internal_power", "capacitance"}
    return k


def check_cell(spec, netlist, corner_name, lib, workdir):
    cell = libview.read(lib).get(spec.name)
    from .rows import row
    if cell is None:
        return [row(spec, corner_name, "structure", "cell not in the Liberty", None, None, False)]
    workdir = Path(workdir)
    rows = structure.rows(spec, corner_name, cell)
    rows += comb.arc_rows(spec, netlist, corner_name, cell, hints(spec, corner_name), workdir)
    if S.stored(spec):
        from . import stored
        rows += stored.stored_rows(spec, netlist, corner_name, cell, workdir)
    if spec.data.get("three_state"):
        from . import tristate
        rows += tristate.tristate_rows(spec, netlist, corner_name, cell, workdir)
    from . import static
    rows += static.static_rows(spec, netlist, corner_name, cell, workdir)
    return rows
