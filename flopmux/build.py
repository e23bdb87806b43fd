"""Per-cell build: sources -> GDS, schematic netlist, extracted netlists (all in build/<cell>/, never committed).

Artifacts of cell <short> (e.g. inv_1, full name flopmux__inv_1):
  build/<short>/<full>.gds                 layout generated from cells/<family>/layout.py
  build/<short>/xschem/<full>.spice        xschem LVS netlist of cells/<family>/<full>.sch
  build/<short>/mg/<full>.lvs.spice        Magic extraction for LVS
  build/<short>/mg/<full>.pex.spice        Magic extraction with parasitic capacitance (simulation)
"""
from __future__ import annotations
from dataclasses import dataclass
from pathlib import Path
from . import cells, magic, xschem


@dataclass
class Artifacts:
    spec: "cells.Spec"
    gds: Path
    sch_spice: Path
    lvs_spice: Path
    pex_spice: Path
    layout: object = None


def paths(spec) -> Artifacts:
    b = spec.build
    return Artifacts(spec, b / f"{spec.name}.gds", b / "xschem" / f"{spec.name}.spice",
                     b / "mg" / f"{spec.name}.lvs.spice", b / "mg" / f"{spec.name}.pex.spice")


def build_cell(spec) -> Artifacts:
    a = paths(spec)
    spec.build.mkdir(parents=True, exist_ok=True)
    lay = cells.make_layout(spec)
    tmp = a.gds.with_suffix(".gds.tmp")
    lay.write_gds(tmp)
    tmp.replace(a.gds)
    a.layout = lay
    xschem.netlist(spec.sch, a.sch_spice.parent, spec.short)
    magic.extract(a.gds, spec.name, a.lvs_spice.parent, spec.short)
    magic.extract(a.gds, spec.name, a.pex_spice.parent, spec.short, parasitic=True)
    return a
