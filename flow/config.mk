# phasegen on IHP SG13G2

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = phasegen
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/phasegen.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc

# The core is larger than the cells need, because the platform's TopMetal1
# straps do not fit a core narrower than about 55 um (PDN-0185).
export DIE_AREA = 0 0 110 110
export CORE_AREA = 17.5 17.5 92.5 92.5
export PLACE_DENSITY = 0.6

# repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid and a looser layer adjustment. Both files are
# run-time copies of the platform's, written into the run folder by run.py.
export MAKE_TRACKS = $(WORK_HOME)/platform/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/platform/fastroute.tcl

# filler cells, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
