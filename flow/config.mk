MICA_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
MICA_ROOT := $(abspath $(MICA_FLOW_DIR)/..)

export DESIGN_NAME = mica_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(MICA_ROOT)/rtl/mica_seq.sv
export SDC_FILE = $(MICA_FLOW_DIR)/mica_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core margin leaves room for the TopMetal1 and TopMetal2 power ring of the platform grid.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25.44 26.46 124.8 124.74

# routing grid
# The platform tracks are off the cell pin grid, which keeps detailed routing on a Metal3
# spacing violation for minutes. These tracks follow the cells.
export MAKE_TRACKS = $(MICA_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(MICA_FLOW_DIR)/fastroute.tcl

# clock tree
# Liberty limits every net to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
