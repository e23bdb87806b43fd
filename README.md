# flopmux-lib

A small eFPGA standard-cell library for SKY130 (sky130A) whose configuration storage is the topologically
compressed flip-flop (TCFF). Cells abut `sky130_fd_sc_hd` (2.72 um rows, 0.46 um `unithd` site, tapless).

On a fresh machine of this kind (EDA tools on PATH, `$PDK_ROOT` and `PDK=sky130A` set):

    make        # builds every cell from source and writes every view into lib/
    make test   # runs every check

Both create `.venv` and install the Python packages of `requirements.txt` from PyPI themselves.

## Layout of the repository
- `cells/<family>/`: a cell family's sources: `cell.yaml` (pins, function, drives and their generator
  parameters), `flopmux__<cell>_<drive>.sch` (xschem schematics), `layout.py` (the layout generator's input). A family whose spec is still
  `cell.yaml.wip` (work in progress) is not built and not in lib/; its NOTES.md says why. Every input pin drives
  gates, except those a spec lists under `diffusion_inputs:` (the data pins of the transmission-gate trees lut4 and
  mux16, parked), which reach only pass-device diffusion: their LEF pins carry ANTENNADIFFAREA and no gate area
  (tests/test_lef.py checks both ways).
- `flopmux/`: the Python package: `template.py` (row, site, rails, tracks, layers: written once), `layout.py`
  (layout generator writing GDS with klayout.db), tool wrappers (`magic.py`, `netgen.py`, `xschem.py`,
  `klayout.py`, `ngspice.py`, `openroad.py`) returning structured results, `characterize/`, `views/`, `checks/`.
- `lib/`: generated views (do not edit). `build/`: everything else that is generated (GDS, extraction); never
  committed. `tests/`: pytest (`tests/cases/` inputs written by the project). `reports/`: short reports.

Cell names follow `flopmux__<family>_<drive>`, Liberty files `flopmux__<corner>.lib` with kit corner names;
`flopmux/names.py` is the one parser of this grammar.

Templates (`template:` in cell.yaml): `row` (single height, the kit's `unithd` site 0.46 x 2.72) and `double`
(5.44 um, the library's own `flopmux_dbl` site declared in `lib/flopmux.lef`: VGND rails at both outer edges,
VPWR in the middle, lower half upright, upper half flipped; placed with `initialize_floorplan ... -additional_sites
flopmux_dbl`, in ORFS `ADDITIONAL_SITES`).

Taps: the library's flows (the test block, the tiles) place the kit's `tapvpwrvgnd_1` in aligned columns, the
same x in every row every 27.6 um (`flow/common/tapcell.tcl`, ORFS `TAPCELL_TCL`), instead of the platform's
staggered columns: a double-height cell spans two rows, and staggered columns leave it only 13.3 um between
taps. With aligned columns any cell up to 27.1 um wide fits; every diffusion stays within the 15 um of LU.2/LU.3.

## What `make` and `make test` do
- `make` (`python -m flopmux build`): for every cell, the layout generator writes GDS, xschem netlists the
  schematic, Magic extracts an LVS netlist and a netlist with parasitic capacitance (both canonically sorted,
  so the same layout always gives the same netlist); ngspice characterises every cell at `tt_025C_1v80`,
  `ss_100C_1v60` and `ff_n40C_1v95` on the extracted netlists (results are cached in `build/char-cache/`, keyed
  by the netlist bytes, the spec, the corner and the characterisation code, so test workers and a later `make`
  share one simulation); the views are staged and only then moved into `lib/`:
  `flopmux.lef`, `flopmux__<corner>.lib`, `flopmux.v`, `datasheets/<cell>.md|png`, and `char/<cell>.json`,
  the characterisation record of each cell (below). Where Liberty keeps one number it holds the worst case
  (`flopmux/characterize/definitions.py`): a combinational arc's tables are the point-wise max over the side
  states of the other inputs (a select arc over every code of the other selects and several data patterns,
  screened at six table points, full tables for the worst), a binary mux's select arc is written as a
  positive_unate and a negative_unate timing group as the kit writes its mux2/mux4 selects, a pin's capacitance
  is the largest over every state it sees (a latch's data pin: transparent or closed), min_pulse_width the
  larger of the two data values with a pulse that may be narrower than its ramps, and CLK->Q is measured with
  D settled at least 5 ns (the corner's edge window, 8-12 ns) before the edge. Any failing step stops
  with `error: [<cell>] <step>: ...` and leaves `lib/` as it was. `make cell CELL=inv_1` builds one cell
  and runs its LVS.
- Characterisation records: a full characterisation of the wide release-2 muxes costs CPU-hours (muxoh16_1
  alone ~2400 CPU-s per corner), more than CI's 60 minutes on 2 cores. So `make` also writes `lib/char/<cell>.json`
  (per corner the cache key, a hash of the extracted netlist, the spec and the characterisation code, the
  data the Liberty writer takes, and a digest of key and data), and `make test` (FLOPMUX_CHAR_RECORDS=1, set in tests/conftest.py) takes a
  cell's data from its record only when the key computed from today's source is the recorded one; any other
  cell is characterised in full. `tests/test_char_records.py` fails when any record's key differs from the
  source's (run `make`) or its numbers differ from their digest (a record edited by hand is refused by the
  lookup too, so lib/ cannot be regenerated from it), and re-simulates one bench group of every cell at one corner, drawn with the commit
  hash as seed (`FLOPMUX_RECORD_SEED` overrides it), which must give the recorded numbers. `make` never reads
  the records: it characterises from the netlists.
- `make test` (pytest, one worker per core): per cell both DRC decks (Magic full, the kit KLayout deck with
  feol/beol/offgrid) between kit taps and in an abutment array that puts every cell beside every other and
  beside kit cells in upright and flipped rows; per cell both decks again beside one representative of every
  edge type of the kit's single-height core cells (`flopmux/checks/kitedges.py`: the types are derived from the
  kit's GDS and LEF, 34 today; left and right sides, kit cells also mirrored, upright and flipped rows, kit rows
  below and above), and the template's edge geometry kept (npc within 0.27 of a side is the template band,
  device and routing layers keep half their spacing rule from the sides: `template.NPC_EDGE`, `EDGE_KEEP`,
  drawn by `flopmux/layout.py` for every cell); every signal pin with two usable met1 track crossings counted
  from the LEF alone (`flopmux/checks/pinroom.py`: an L1M1 via's met1 pad clear of the rails and the met1 OBS;
  the generator extends pin li1 until it has them); LEF antenna gate and diffusion areas of every pin equal to
  Magic's extraction of the same GDS (`flopmux/checks/antenna.py`); per cell the poly-contact implant rules neither deck checks
  (`flopmux/checks/implant.py`: licon.9 psdm spacing 0.11, licon.15 npc enclosure 0.1); strict netgen LVS
  against the xschem schematic; extracted simulation against the Verilog model (Icarus) at the three Liberty corners
  (with the static supply current of every held state under 2 x its Liberty leakage + 60 nW, so that a
  transistor stuck on fails: `flopmux/characterize/functional.py`), and for every storage
  cell at all 15 points tt/ss/ff/sf/fs x -40/25/100 C at nominal supply (`tests/test_robustness.py`); LEF pins
  on their layout shapes; OpenROAD `pin_access`; OpenSTA on every Liberty file; a routed block of every cell
  through OpenROAD-flow-scripts (routing DRVs, merged GDS through both DRC decks, Magic+netgen LVS of the
  block); every kind of Liberty entry of every cell at every corner against an independent bench
  (`flopmux/checks/libcheck`, `tests/test_libcheck.py`: own decks and measurements, sharing only the
  definitions; a seeded sample of table points of every arc; delay, transition, internal power, pin
  capacitance, setup / hold / recovery / removal / min_pulse_width bracketed at the Liberty value, three-state
  arcs, leakage of every state, timing_sense / timing_type, function and the ff / latch group; tolerances in
  `libcheck/limits.py`; damaged Liberty copies just past each tolerance, rise / fall and setup / hold swapped,
  senses flipped, the best state written for the worst, x2, and damaged netlists (an internal capacitor x10, a
  half-width driver) that must fail; `make report-libcheck` writes the largest differences to
  reports/libcheck.md); LVS also compares W and L of every device after merging fingers to the nanometre
  (`flopmux/devsizes.py`); one Liberty arc per cell re-simulated within 10% (the worst over all its side states); the worst-case
  entries re-simulated apart from the tables (`tests/test_char_worst.py`: both senses of the binary muxes'
  select arcs, one-hot select arcs, pin capacitance, min_pulse_width over both data values, the latch's
  transparent data capacitance, CLK->Q with D settled 20 ns), each with a damaged Liberty value (the other
  sense's table, the smaller data value's pulse width, the ramp floor as a pulse width, the closed-latch
  capacitance, the unsettled CLK->Q) that
  must fail; XOR against every kit cell; committed `lib/` equal
  to a fresh build; and damaged copies (spacing cuts on li1/poly/diff, a removed contact, psdm onto a poly
  contact, npc cut back, swapped pins, a cut inner node, moved LEF pins, a halved Liberty delay, a swapped
  block connection, an edge npc raised 0.005 past conb_1's notch, shapes 0.005 inside the edge keep-out, a
  pin cut to one crossing, a met1 OBS 0.005 too near a crossing, antenna areas x2 or 2e-6 off) that each check
  must catch, beside the same edits just inside the limit that must pass. It ends with a summary per cell and the time of each stage.
- `make bench` times a from-source build in an empty build folder plus the whole test suite
  (reports/bench.md); `make report-cells` compares every cell with the kit's (reports/cells.md).
  `make report-release1` (`flopmux/release1.py`) measures every storage cell (tcff, tcffr, tgff) and the
  kit's dfxtp_1, all extracted by the same Magic flow: clock-connected transistors, CLK capacitance, CLK->Q,
  setup / hold, energy per cycle, minimum supply, CLK slew sweep, Monte Carlo (reports/release1.md).
- `make tile` (`flopmux/tile.py`, issue 7) builds one eFPGA tile (a CLB of two LUT4, a LUT2, three reset
  flip-flops and output muxes, plus its switch box, connection box, long-line track buffers, configuration
  chain and readback) from one Python description twice: from this library and from kit cells only
  (dfxtp_1 bits, mux4_1/mux2_1 trees, ebufn_1 readback, dlxtp_1 latches). For each: gate-level Icarus
  simulation (shift in, LUT and switch-box checks against a Python model, readback, shift-out), cell-level
  figures from Liberty (config-bit area, config-clock pin load, energy per config-clock cycle at 0%
  activity), OpenROAD-flow-scripts at densities 0.5, 0.6, 0.7 (`CORE_UTILIZATION` = 100 d, `PLACE_DENSITY`
  = d + 0.05; DRVs, pin-access misses, wirelength, area, setup slack at the 10 ns config clock) and both DRC
  decks and LVS of the densest run with no DRV; writes reports/tile.md (`TILE_ARGS="--targets kit"` for
  one tile). `make test` (`tests/test_tile.py`) simulates both tiles, with damaged configurations and
  netlists that must fail, and routes the library's tile at the densest density (0.7: DRVs, pin access, no
  tile instance changed by the flow, both DRC decks, LVS with a damaged-netlist check, supply rails); about
  6-7 minutes on one worker (measured on the kit and mixed tiles, flow/tile/NOTES.md), so it fits the CI
  budget; the other densities are `make tile` only. The library's tile needs every cell it uses in lib/:
  until then those tests skip and `make tile` reports it as not built (`TILE_ARGS="--targets flopmux kit mixed"` adds a tile with the
  library cells lib/ has and kit cells for the rest).

Build products live in `build/` (or `$FLOPMUX_BUILD`) and are never committed.

## Packages
Python packages from PyPI (requirements.txt): PyYAML, pytest, pytest-xdist, klayout (klayout.db for GDS,
LEF geometry, XOR and layout pictures), liberty-parser (reading Liberty back in tests and datasheets). Every
package named in the mission was served.
