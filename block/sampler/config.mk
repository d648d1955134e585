export DESIGN_NAME = sampler
export PLATFORM = ebrix_sc7t

export VERILOG_FILES = $(DESIGN_DIR)/sampler.v
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export PRE_FLOORPLAN_TCL = $(DESIGN_DIR)/keep.tcl

# core edges on whole sites (0.46 um) and whole met1 tracks (0.34 um), so that the cells'
# own pin and rail tracks fall on the block's; 72 sites by 14 rows, about 60% of it in cells
export DIE_AREA = 0 0 42.32 42.84
export CORE_AREA = 4.6 4.76 37.72 38.08
export PLACE_DENSITY = 0.78
