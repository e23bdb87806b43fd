# rbtri_1: notes

> Session 2: the per-cell bench scripts (bench/) were removed; their jobs are now library code and tests:
> corner x temperature sweep on the extracted netlist `tests/test_robustness.py`, implant rules
> `flopmux/checks/implant.py`, DRC/LVS/pins `tests/test_physical.py`, `tests/test_openroad.py`. The figures
> below that name bench/ were measured with those scripts in session 1; the library's own figures are in lib/.


Readback tri-state driver: Z = A while EN = 1, Z released (high impedance) while EN = 0. Several share one
readback line. Z is non-inverted: an input inverter (A -> AN) drives a tri-state inverter (AN -> Z).

## Circuit (8 devices, L = 0.15)
- EN inverter EN -> ENB: n 0.50 / p 0.62
- tri-state stack: n VGND-[EN]-sn-[AN]-Z 0.50 each, p VPWR-[ENB]-sp-[AN]-Z 0.62 each (pfet_01v8_hvt)
- A inverter A -> AN: n 0.42 / p 0.64
The p widths are capped by the gap between the rows: the split stack gate needs the EN contact (low) and
the ENB contact (high, 0.235 from p diffusion: licon.9 + psdm.5a) above each other.

## Layout
7 sites, 3.22 x 2.72 = 8.76 um2 (kit ebufn_1: 8 sites, 10.01 um2). li1 and poly only (no met1).
EN is contacted at the rail column beside the split gate and joined to the stack's n gate by a poly bridge;
ENB reaches the stack's p gate by one contact and an li1 band; AN reaches the stack by poly under the Z
column. Pins: A (2.89, 1.19/1.53), EN (0.85/1.19, 1.19), Z (1.87, 0.51/2.21).
Magic DRC 0 / KLayout DRC 0 between kit taps and in the abutment array; netgen LVS match;
OpenROAD pin_access: no pin without access.

Physical check (also from a cell.yaml.wip): `PYTHONPATH=. .venv/bin/python cells/rbtri/bench/check.py rbtri`.

## Bench (bench/bench.py; `sch`, `pex` or any netlist; --quick = tt 25 C and ss 100 C)
Two rbtri on one line (20 fF): driver 1 enabled for 6 slots of 5 ns (A1 = 1,0,1,1,0,0, A2 = !A1), then
driver 2 (A2 = same, A1 = !A2). Z must be within 10 % of the rail from 2.5 ns into each slot. Then .op
leakage of a disabled driver (EN = 0; A = 0/1; Z forced to 0/VDD), max |I(Z)|.
Result: schematic passes at all 45 points (tt ss ff sf fs x -40/25/100 C x 1.60/1.80/1.95 V).

| corner | T | VDD | A->Z (ps) | EN->Z (ps) | Z rise / fall 20-80 (ps) | leak (pA) |
|---|---|---|---|---|---|---|
| tt | 25 | 1.80 | 331 | 584 | 724 / 210 | 4.6 |
| ss | 100 | 1.60 | 509 | 877 | 1068 / 355 | 4.7 |
| ss | -40 | 1.60 | 616 | 1286 | 1520 / 270 | 3.7 (slowest) |
| ff | 100 | 1.95 | 243 | 388 | 510 / 191 | 86 |
| fs | 100 | 1.95 | 287 | 410 | 525 / 257 | 122 (most leaky) |
(schematic netlist; up to 25 C the leakage stays at 4-6 pA, near what ngspice resolves here)

Magic-extracted netlist (with C): 43/45 pass. The two failures are ss and sf at -40 C, 1.60 V: Z rises
(1.64 ns 20-80 on 20 fF) and is at 86-89 % of VDD 2.5 ns into the slot; with `--settle=3.5` both pass, so
the function is right, the rise is slow. Extracted, tt 25 C 1.80 V: A->Z 371 ps, EN->Z 640 ps, rise / fall
778 / 227 ps; ss 100 C 1.60 V: 573 / 966 / 1153 / 384 ps; worst leakage 124 pA (fs 100 C 1.95 V).

## Open
- Rise is 3-4x slower than fall (stacked hvt p 0.62 against n 0.50): fine for a readback line, not for a
  fast bus. A stronger rbtri_2 needs a taller gap or the ENB contact moved off the split gate.
- Not characterised yet (three-state timing arcs in Liberty); lib/ does not list the cell until `make lib`.
- `pex` reads build/rbtri_1/mg, which a concurrent build may be rewriting: for long runs extract to a private
  folder and pass FILE.spice SUBCKT (as was done for the table above).
