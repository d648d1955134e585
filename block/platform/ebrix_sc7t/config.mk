export PROCESS = 130

# library and kit
export EBRIX_ROOT ?= $(abspath $(PLATFORM_DIR)/../../..)
export EBRIX_LIB ?= $(EBRIX_ROOT)/lib
export EBRIX_TRACKS ?= $(EBRIX_ROOT)/tracks.toml
export EBRIX_PYTHON ?= $(EBRIX_ROOT)/.venv/bin/python

EBRIX_CELLS = $(addprefix ebrix_sc7t__,inv_1 buf_2 tie_1 dff_ppc_1 tap_1 fill_1 fill_2)
EBRIX_LEFS = $(foreach cell,$(EBRIX_CELLS),$(EBRIX_LIB)/lef/$(cell).lef)
EBRIX_GDS = $(foreach cell,$(EBRIX_CELLS),$(EBRIX_LIB)/gds/$(cell).gds)
# the flow maps and optimises at tt; the Makefile's block target times the result at each corner
EBRIX_LIBERTY = $(EBRIX_LIB)/lib/ebrix_sc7t__tt_025C_1v80.lib
EBRIX_CORNER_LIBERTIES = $(EBRIX_LIBERTY) $(EBRIX_LIB)/lib/ebrix_sc7t__ss_100C_1v60.lib

# the kit's routing layers and vias; our SITE comes from our own technology LEF
export TECH_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
export SC_LEF = $(EBRIX_LIB)/techlef/ebrix_sc7t.tlef
export ADDITIONAL_LEFS += $(EBRIX_LEFS)
export LIB_FILES = $(EBRIX_LIBERTY) $(ADDITIONAL_LIBS)
export GDS_FILES = $(EBRIX_GDS) $(ADDITIONAL_GDS)

# stop before the flow when a view is missing
ifeq ($(strip $(PDK_ROOT)),)
  $(error ebrix_sc7t: PDK_ROOT is not set; the platform needs the kit's technology LEF under it)
endif
$(foreach file,$(TECH_LEF) $(SC_LEF) $(EBRIX_LEFS) $(EBRIX_GDS) $(EBRIX_CORNER_LIBERTIES) $(EBRIX_TRACKS) $(EBRIX_PYTHON),\
  $(if $(wildcard $(file)),,$(error ebrix_sc7t: $(file) is missing)))
$(foreach liberty,$(EBRIX_CORNER_LIBERTIES),$(foreach cell,$(EBRIX_CELLS),\
  $(if $(shell grep -lE '^[[:space:]]*cell[[:space:]]*\([[:space:]]*"?$(cell)"?[[:space:]]*\)' $(liberty)),,\
    $(error ebrix_sc7t: $(liberty) has no cell $(cell)))))

# cells the flow places by itself
export PLACE_SITE = ebrix_sc7t_site
export TAP_CELL_NAME = ebrix_sc7t__tap_1
export FILL_CELLS = ebrix_sc7t__fill_1 ebrix_sc7t__fill_2
export TIEHI_CELL_AND_PORT = ebrix_sc7t__tie_1 HI
export TIELO_CELL_AND_PORT = ebrix_sc7t__tie_1 LO
export MIN_BUF_CELL_AND_PORTS = ebrix_sc7t__buf_2 A X
export CTS_BUF_LIST = ebrix_sc7t__buf_2
# the flow's own CTS arguments less its dummy loads, which would put an inv_1 on the clock: every
# cell that CTS inserts is then a buf_2 of the tree, as block/result.py requires
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list $(CTS_BUF_LIST) -dont_use_dummy_load
export ABC_DRIVER_CELL = ebrix_sc7t__buf_2
export ABC_LOAD_IN_FF = 5
export DONT_USE_CELLS = ebrix_sc7t__tap_1 ebrix_sc7t__fill_1 ebrix_sc7t__fill_2

# floorplan
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2

# place and route
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= met1
export MAX_ROUTING_LAYER ?= met5

# the kit's metal stack is sky130hd's, so its RC figures serve (setRC.tcl reads ORFS's by path)
export RCX_RULES = $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1

# GDS from DEF
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/ebrix_sc7t.lyt
