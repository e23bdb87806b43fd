# flopmux-lib

A small eFPGA standard-cell library for SKY130 (sky130A) whose configuration storage is the topologically
compressed flip-flop (TCFF). Cells abut `sky130_fd_sc_hd` (2.72 um rows, 0.46 um `unithd` site, tapless).

On a fresh machine of this kind (EDA tools on PATH, `$PDK_ROOT` and `PDK=sky130A` set):

    make        # builds every cell from source and writes every view into lib/
    make test   # runs every check

Both create `.venv` and install the Python packages of `requirements.txt` from PyPI themselves.

## Layout of the repository
- `cells/<family>/`: a cell family's sources: `cell.yaml` (pins, function, drives and their generator
  parameters), `flopmux__<cell>_<drive>.sch` (xschem schematics), `layout.py` (the layout generator's input).
- `flopmux/`: the Python package: `template.py` (row, site, rails, tracks, layers: written once), `layout.py`
  (layout generator writing GDS with klayout.db), tool wrappers (`magic.py`, `netgen.py`, `xschem.py`,
  `klayout.py`, `ngspice.py`, `openroad.py`) returning structured results, `characterize/`, `views/`, `checks/`.
- `lib/`: generated views (do not edit). `build/`: everything else that is generated (GDS, extraction); never
  committed. `tests/`: pytest (`tests/cases/` inputs written by the project). `reports/`: short reports.

Cell names follow `flopmux__<family>_<drive>`, Liberty files `flopmux__<corner>.lib` with kit corner names;
`flopmux/names.py` is the one parser of this grammar.
