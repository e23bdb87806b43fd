# cfglat_1: notes

> Session 2: the per-cell bench scripts (bench/) were removed; their jobs are now library code and tests:
> corner x temperature sweep on the extracted netlist `tests/test_robustness.py`, implant rules
> `flopmux/checks/implant.py`, DRC/LVS/pins `tests/test_physical.py`, `tests/test_openroad.py`. The figures
> below that name bench/ were measured with those scripts in session 1; the library's own figures are in lib/.


Write-enabled configuration latch: Q follows D while WE = 1, holds while WE = 0. Static (both storage
nodes always driven: no dynamic node, no ratioed fight). Output Q only: **no QN**.

## Circuit (14 devices, L = 0.15, n 0.42 / p 0.62 (pfet_01v8_hvt) all)
- input clocked inverter D -> X: n VGND-[WE]-na-[D]-X, p VPWR-[WEB]-pa-[D]-X (on while WE = 1)
- feedback clocked inverter Q -> X: n VGND-[WEB]-nc-[Q]-X, p VPWR-[WE]-pc-[Q]-X (on while WE = 0)
- output inverter X -> Q (Q is the second loop node, so Q is always actively driven)
- local WE inverter, drawn as two fingers (MN3/MP3, MN4/MP4, same WEB net): one finger sits beside each
  split gate, so each clocked inverter takes WE by poly and WEB by one contact + li1 (see layout.py).
  That costs 2 devices but needs no clock routing across the cell.

## Layout
10 sites, 4.60 x 2.72 = 12.51 um2 (kit dlxtp_1: 12 sites, 15.01 um2). Routing on li1 and poly, one met1
strap (joins the two X columns over the p rows; becomes LEF OBS). Pins D, WE, Q on li1 with 2 met1 track
hits each: D (0.85, 0.51/0.85), WE (1.19/1.53, 1.19), Q (3.91, 0.51/2.21).
Magic DRC 0 / KLayout DRC 0 between kit taps and in the abutment array; netgen LVS match;
OpenROAD pin_access: no pin without access (tests/test_openroad.py::test_pin_access_all_cells).

Physical check of one family (also from a cell.yaml.wip): `PYTHONPATH=. .venv/bin/python cells/rbtri/bench/check.py cfglat`.

## Bench (bench/bench.py; `sch`, `pex` or any netlist; --quick = tt 25 C and ss 100 C)
Per bit (6 ns): D = !b, WE rises (Q must show !b: transparency), D = b, WE falls, D toggles 0.3 ns later
(hold), Q must hold b until the next write; then D toggles 30 times over 60 ns with WE low. Q load 5 fF.
Result: schematic and Magic-extracted netlist (with C) pass at all 45 points
(tt ss ff sf fs x -40/25/100 C x 1.60/1.80/1.95 V). Delays 50-50 (ps), D->Q (transparent) / WE->Q:

| corner | T | VDD | D->Q sch / pex | WE->Q sch / pex |
|---|---|---|---|---|
| tt | 25 | 1.80 | 164 / 243 | 172 / 256 |
| ss | 100 | 1.60 | 251 / 389 | 270 / 414 |
| ss | -40 | 1.60 | 297 / 468 | 313 / 490 (slowest) |
| ff | -40 | 1.95 | 120 / 170 | 121 / 176 (fastest) |
| sf | -40 | 1.60 | 258 / 390 | 267 / 404 |
| fs | 100 | 1.60 | 195 / 294 | 213 / 317 |

A damaged netlist (input stack clocked by WEB instead of WE) fails the bench (checked once by hand).

## Open
- Not characterised yet (setup/hold/min WE pulse in Liberty: the sequential characterisation is another
  engineer's work); lib/ does not list the cell until `make lib` is re-run.
- Q is a loop node: a heavy load on Q slows writes (it cannot flip the held state, Q is always driven).
  A buffered drive (cfglat_2 with an output inverter pair) would cost about 2 sites.
