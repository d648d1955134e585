PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
SIGNOFF ?= signoff
CONFIG := signoff/ebrix_sc7t.toml
# a pipe fails when any command in it fails (signoff run | tee keeps signoff's exit status)
SHELL := bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all draw lef lyt test pytest signoff clean drive hd-report characterise liberty kit-compare block block-inputs flop-check abut-crosscheck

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
	$(BIN)/ebrix abut lib/ --rows 3
	$(BIN)/ebrix pins lib/ --tracks tracks.toml
	$(BIN)/ebrix lefgds lib/
	$(BIN)/ebrix wells lib/

# after a layout change; signoff's rebuilt check compares the committed lef
lef: draw
	cp build/lef/*.lef lib/lef/
	cp build/techlef/*.tlef lib/techlef/

# the characteriser's own tests run ngspice on the netlists that characterise extracts
pytest: draw characterise
	$(BIN)/python -m pytest -q

# SIGNOFF OPEN, with all that fails on signoff/pending, lets ci go on; its rebuilt check
# compares the committed liberty with the one characterised afresh in build/lib
signoff: draw characterise
	mkdir -p build
	$(SIGNOFF) run $(CONFIG) | tee build/signoff.txt
	tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN) '

# the routed block comes before signoff, whose routed check reads it; one draw serves all three
.NOTPARALLEL: test
test: block pytest signoff

clean:
	rm -rf build lib/gds

# the sampler through ORFS on our own platform, from a clean folder each time
NUM_CORES ?= 2
BLOCK_DESIGN := sampler
BLOCK_WORK := $(CURDIR)/build/block/$(BLOCK_DESIGN)
BLOCK_RESULTS := $(BLOCK_WORK)/results/ebrix_sc7t/$(BLOCK_DESIGN)/base
BLOCK_LIMITS := signoff/ebrix_sc7t.limits.toml
BLOCK_CORNERS := import sys, tomllib; print(*(c["name"] for c in tomllib.load(open(sys.argv[1], "rb"))["corner"]))
block-inputs:
	@test -n "$(FLOW_HOME)" && test -f "$(FLOW_HOME)/Makefile" || \
	  { echo "block: FLOW_HOME must name ORFS's flow folder, the one with its Makefile (it is '$(FLOW_HOME)')" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/sky130A" || \
	  { echo "block: PDK_ROOT must hold the kit's sky130A (it is '$(PDK_ROOT)')" >&2; exit 1; }

# after a change to the layer table; tests/test_lyt.py compares the committed file
lyt: $(BIN)/ebrix
	$(BIN)/python -m ebrix.tech.lyt block/platform/ebrix_sc7t/ebrix_sc7t.lyt

# the platform's config.mk stops the flow when a cell's LEF, GDS or Liberty is missing; the
# final design is then timed at each locked corner and checked for antennas, and a step that
# fails leaves no report, which result.py fails on
block: block-inputs draw
	rm -rf $(BLOCK_WORK)
	mkdir -p $(BLOCK_WORK)
	start=$$(date +%s); \
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/block/$(BLOCK_DESIGN)/config.mk \
	  PLATFORM_DIR=$(CURDIR)/block/platform/ebrix_sc7t \
	  WORK_HOME=$(BLOCK_WORK) EBRIX_PYTHON=$(CURDIR)/$(BIN)/python NUM_CORES=$(NUM_CORES) \
	  finish > $(BLOCK_WORK)/flow.txt 2>&1 || { tail -n 40 $(BLOCK_WORK)/flow.txt; echo "block: the flow failed; its output is $(BLOCK_WORK)/flow.txt" >&2; exit 1; }; \
	echo "flow_wall_time_s = $$(( $$(date +%s) - start ))" | tee $(BLOCK_WORK)/figures.txt
	for corner in $$($(BIN)/python -c '$(BLOCK_CORNERS)' $(BLOCK_LIMITS)); do \
	  EBRIX_CORNER=$$corner EBRIX_LIBERTY=$(CURDIR)/lib/lib/ebrix_sc7t__$$corner.lib \
	  EBRIX_RESULTS=$(BLOCK_RESULTS) EBRIX_DESIGN=$(BLOCK_DESIGN) EBRIX_REPORT=$(BLOCK_WORK)/timing_$$corner.txt \
	  sta -no_init -no_splash -threads $(NUM_CORES) -exit block/timing.tcl > $(BLOCK_WORK)/timing_$$corner.log 2>&1 || \
	  { tail -n 5 $(BLOCK_WORK)/timing_$$corner.log; echo "block: timing at $$corner failed; see $(BLOCK_WORK)/timing_$$corner.log" >&2; }; \
	done
	EBRIX_ODB=$(BLOCK_RESULTS)/6_final.odb EBRIX_REPORT=$(BLOCK_WORK)/antennas.txt \
	  openroad -no_init -no_splash -threads $(NUM_CORES) -exit block/antennas.tcl > $(BLOCK_WORK)/antennas.log 2>&1 || \
	  { tail -n 5 $(BLOCK_WORK)/antennas.log; echo "block: check_antennas failed; see $(BLOCK_WORK)/antennas.log" >&2; }
	$(BIN)/python block/result.py $(BLOCK_WORK) $(BLOCK_DESIGN) --limits $(BLOCK_LIMITS) \
	  --tech $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech --tap-lef lib/lef/ebrix_sc7t__tap_1.lef --library lib/lef \
	  | tee -a $(BLOCK_WORK)/figures.txt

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
# the report carries the kit's part of the abut cross-check, so the deck runs first (about 5 min)
hd-report: abut-crosscheck
	mkdir -p doc
	$(BIN)/python -m ebrix.hd_report $(HD) doc/hd-findings.md --crosscheck build/abut_crosscheck.txt

# every cell at every locked corner, on the netlists that signoff extract writes, into build/lib.
# JOBS sets the workers (default: the cores make may use), each running one ngspice at a time.
CELLS = $(shell $(BIN)/python -c "from ebrix.cells import GENERATORS; print(' '.join(g.NAME for g in GENERATORS))")
characterise: draw
	$(SIGNOFF) extract $(CONFIG) $(CELLS)
	rm -rf build/char build/lib
	$(BIN)/python -m ebrix.char $(if $(JOBS),--jobs $(JOBS)) --out build/lib

# after a layout or schematic change: the committed liberty
liberty: characterise
	cp build/lib/ebrix_sc7t__*.lib lib/lib/

# the kit's counterparts of inv_1, buf_2, tie_1 and dff_ppc_1 through our characteriser, on our cells'
# table index from KIT_OURS, beside ours and the kit's Liberty (doc/library.md); not part of make test.
# The flip-flop takes about 13 minutes a corner on one core; JOBS=2 runs the corners side by side.
KIT_CELLS := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__conb_1
KIT_COMPARED := inv_1 buf_2 tie_1 dff_ppc_1
KIT_OURS ?= lib/lib
kit-compare: $(BIN)/ebrix
	$(SIGNOFF) extract $(CONFIG) $(KIT_CELLS)
	rm -rf build/kit
	$(BIN)/python -m ebrix.char.kit $(if $(JOBS),--jobs $(JOBS)) --ours $(KIT_OURS) --out build/kit $(KIT_CELLS)
	for cell in $(KIT_COMPARED); do \
	  $(BIN)/python -m ebrix.char.compare --ours $(KIT_OURS) --characterised build/kit --cell $$cell \
	    $$($(BIN)/python -c '$(BLOCK_CORNERS)' $(BLOCK_LIMITS)) || exit 1; echo; \
	done | tee build/kit/compare.md

# dff_ppc_1's setup and hold by a plain sweep beside the characteriser's bisection, and its CLK energy
# beside C V^2 of the clock nets, at every locked corner; about half an hour, so not part of make test
FLOP_CELL := ebrix_sc7t__dff_ppc_1
flop-check: draw
	$(SIGNOFF) extract $(CONFIG) $(FLOP_CELL)
	rm -rf build/flop_check
	$(BIN)/python bench/flop_second_method.py --run build/flop_check | tee build/flop_check.txt

# the kit's KLayout deck on every pair of ebrix_sc7t and a drawn sample of sky130_fd_sc_hd, tiled,
# beside ebrix abut's findings; about five minutes on 2 cores, so not part of make test. Exit 1 (a seam
# that one tool flags alone) leaves the table standing; exit 2 is a run that failed.
abut-crosscheck: draw
	mkdir -p build
	status=0; $(BIN)/python bench/abut_crosscheck.py --library lib --library $(HD) --jobs $(NUM_CORES) \
	  --run build/abut_crosscheck > build/abut_crosscheck.txt || status=$$?; \
	cat build/abut_crosscheck.txt; test $$status -le 1
