PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
SIGNOFF ?= signoff
CONFIG := signoff/ebrix_sc7t.toml
# a pipe fails when any command in it fails (signoff run | tee keeps signoff's exit status)
SHELL := bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all draw lef test pytest signoff clean drive hd-report liberty

all: draw

$(BIN)/ebrix: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e ".[test]"
	touch $@

# gds goes to lib/gds, never committed
draw: $(BIN)/ebrix
	$(BIN)/ebrix draw build
	mkdir -p lib/gds
	cp build/gds/*.gds lib/gds/
	$(BIN)/ebrix grid lib/

# after a layout change; signoff's rebuilt check compares the committed lef
lef: draw
	cp build/lef/*.lef lib/lef/
	cp build/techlef/*.tlef lib/techlef/

pytest: draw
	$(BIN)/python -m pytest -q

# SIGNOFF OPEN, with all that fails on signoff/pending, lets ci go on
signoff: draw
	mkdir -p build
	$(SIGNOFF) run $(CONFIG) | tee build/signoff.txt
	tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN) '

test: pytest signoff

clean:
	rm -rf build lib/gds

# output drive beside the kit's cell at tt (doc/library.md); not part of make test
DRIVE_CELL_inv := ebrix_sc7t__inv_1
DRIVE_CELL_buf := ebrix_sc7t__buf_2
DRIVE_FIGURES_inv := 6
DRIVE_FIGURES_buf := 8
drive: drive-inv drive-buf
drive-%: draw
	$(SIGNOFF) extract $(CONFIG) $(DRIVE_CELL_$*)
	rm -rf build/drive-$* && mkdir -p build/drive-$*
	cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit build/drive-$*/.spiceinit
	echo 'set num_threads=1' >> build/drive-$*/.spiceinit
	sed -e 's#PDK_ROOT#$(PDK_ROOT)#g' -e 's#ROOT/build#$(CURDIR)/build#g' bench/$*_drive.sp > build/drive-$*/drive.sp
	cd build/drive-$* && ngspice -b drive.sp > drive.out 2>&1 || { cat drive.out; exit 1; }
	@grep -E '^(pull_|ratio_|width_ratio_)' build/drive-$*/drive.out | tee build/drive-$*/figures.txt
	@test $$(grep -cE '^(pull_|ratio_|width_ratio_)[a-z_A-Z]+ = [0-9.e+-]+$$' build/drive-$*/figures.txt) -eq $(DRIVE_FIGURES_$*) || { echo "drive-$*: figures missing" >&2; exit 1; }

# the kit's sky130_fd_sc_hd; exit 1 (findings) is expected there, exit 2 stops the report
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
hd-report: $(BIN)/ebrix
	mkdir -p doc
	$(BIN)/python -m ebrix.hd_report $(HD) doc/hd-findings.md

# every cell at every corner into lib/lib; not part of make test. JOBS sets the workers
# (default: the core count), each running one ngspice at a time.
CELLS = $(shell $(BIN)/python -c "from ebrix.cells import GENERATORS; print(' '.join(g.NAME for g in GENERATORS))")
liberty: draw
	$(SIGNOFF) extract $(CONFIG) $(CELLS)
	$(BIN)/python -m ebrix.char $(if $(JOBS),--jobs $(JOBS)) --out lib/lib
