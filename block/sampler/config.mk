export DESIGN_NAME = sampler
export PLATFORM = ebrix_sc7t

export VERILOG_FILES = $(DESIGN_DIR)/sampler.v
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# core edges on whole sites (0.46 um) and whole met1 tracks (0.34 um), so that the cells'
# own pin and rail tracks fall on the block's; 40 sites by 9 rows, about 70% of it in cells
# (the platform's met4 and met5 straps need about 17 um of core each way)
export DIE_AREA = 0 0 27.6 30.94
export CORE_AREA = 4.6 4.76 23.0 26.18
export PLACE_DENSITY = 0.78
