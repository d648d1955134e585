export DESIGN_NAME = sampler
export PLATFORM = ebrix_sc7t

export VERILOG_FILES = $(DESIGN_DIR)/sampler.v
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# core edges on whole sites (0.46 um) and whole met1 tracks (0.34 um), so that the cells'
# own pin and rail tracks fall on the block's; 60 sites by 12 rows
export DIE_AREA = 0 0 36.8 38.08
export CORE_AREA = 4.6 4.76 32.2 33.32
