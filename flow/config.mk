export DESIGN_NAME = jamtank_sequencer
export DESIGN_NICKNAME = jamtank_sequencer
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/jamtank_sequencer.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# kit liberty
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
ifneq ($(words $(wildcard $(SLOW_LIB_FILES) $(FAST_LIB_FILES) $(TYP_LIB_FILES))),3)
  $(error kit liberty not found under $(KIT_LIB_DIR))
endif

# repair both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 65
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.80
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# clock tree, fanout of 8 at most
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill without decaps, placed before detailed routing so that the router's check covers it
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

export NUM_CORES = 2
