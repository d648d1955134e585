# ebrix: `make` sets up .venv and draws ebrix_sc7t; `make test` draws, runs pytest, then signoff.
PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
SIGNOFF ?= signoff
CONFIG := signoff/ebrix_sc7t.toml
# a pipe fails when any command in it fails (signoff run | tee keeps signoff's exit status)
SHELL := bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all draw lef test pytest signoff clean drive liberty

all: draw

$(BIN)/ebrix: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e ".[test]"
	touch $@

# Draw every cell: build/gds, build/lef, build/techlef; the GDS goes to lib/gds (never committed).
draw: $(BIN)/ebrix
	$(BIN)/ebrix draw build
	mkdir -p lib/gds
	cp build/gds/*.gds lib/gds/

# After a layout change: rewrite the committed LEF from the drawn GDS (signoff's rebuilt check compares them).
lef: draw
	cp build/lef/*.lef lib/lef/
	cp build/techlef/*.tlef lib/techlef/

pytest: draw
	$(BIN)/python -m pytest -q

# signoff exits 1 on FAIL and 2 on ERROR; only a last line of SIGNOFF PASS is signed off,
# and SIGNOFF OPEN (everything failing is on signoff/pending) lets CI go on.
signoff: draw
	mkdir -p build
	$(SIGNOFF) run $(CONFIG) | tee build/signoff.txt
	tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN) '

test: pytest signoff

clean:
	rm -rf build lib/gds

# Output drive of inv_1 beside sky130_fd_sc_hd__inv_1 at tt (docs/library.md); not part of make test.
drive: draw
	$(SIGNOFF) extract $(CONFIG) ebrix_sc7t__inv_1
	rm -rf build/drive && mkdir -p build/drive
	cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit build/drive/.spiceinit
	sed -e 's#PDK_ROOT#$(PDK_ROOT)#g' -e 's#ROOT/build#$(CURDIR)/build#g' bench/inv_drive.sp > build/drive/inv_drive.sp
	cd build/drive && ngspice -b inv_drive.sp > inv_drive.out 2>&1 || { cat inv_drive.out; exit 1; }
	@grep -E '^(pull_|ratio_)' build/drive/inv_drive.out | tee build/drive/figures.txt
	@test $$(grep -cE '^(pull_|ratio_)[a-z_A-Z]+ = [0-9.e+-]+$$' build/drive/figures.txt) -eq 6 || { echo "drive: figures missing" >&2; exit 1; }

# Characterise every cell at every corner and rewrite lib/lib/*.lib; not part of make test.
# JOBS sets the worker processes (default: the core count); each runs one ngspice at a time.
CELLS = $(shell $(BIN)/python -c "from ebrix.cells import GENERATORS; print(' '.join(g.NAME for g in GENERATORS))")
liberty: draw
	$(SIGNOFF) extract $(CONFIG) $(CELLS)
	$(BIN)/python -m ebrix.char $(if $(JOBS),--jobs $(JOBS)) --out lib/lib
