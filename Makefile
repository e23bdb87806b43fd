# flopmux-lib: `make` builds every cell from source and writes every view into lib/; `make test` runs every check.
PY      := .venv/bin/python
NPROC   := $(shell nproc)
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all lib cell test bench clean venv report-cells report-release1 report-libcheck tile
all: lib

.venv/stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@
venv: .venv/stamp

lib: .venv/stamp
	$(PY) -m flopmux build --jobs $(NPROC)

# one cell: layout, netlists and LVS (e.g. make cell CELL=inv_1)
cell: .venv/stamp
	$(PY) -m flopmux build --no-views $(CELL)
	$(PY) -m flopmux build $(CELL)

test: .venv/stamp
	$(PY) -m pytest -n $(NPROC) -q -rfE --durations=10 tests

bench: .venv/stamp
	$(PY) -m flopmux.bench

clean:
	rm -rf build

report-cells: .venv/stamp
	$(PY) -m flopmux.report

# issue 4: the Release 1 proof, reports/release1.md (+ PNG plots in reports/)
report-release1: .venv/stamp
	$(PY) -m flopmux.release1

# issue 15: lib/ against the independent bench (flopmux/checks/libcheck), reports/libcheck.md
report-libcheck: .venv/stamp
	$(PY) -m flopmux.checks.libcheck --jobs $(NPROC)

# issue 7: the eFPGA tile from this library and from kit cells only: gate-level simulation, ORFS at three
# densities, sign-off of the densest clean run; reports/tile.md (TILE_ARGS e.g. --targets kit)
tile: .venv/stamp
	$(PY) -m flopmux.tile $(TILE_ARGS)
