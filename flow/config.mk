export DESIGN_NAME = sar_cal
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_cal.sv
export SDC_FILE      = $(FLOW_DIR)/sar_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# one thread, because the placer's threads spin against the other jobs on a
# shared machine (52 s for global placement on 8 threads, 0.4 s on one)
export NUM_CORES = 1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# timing at both library corners, so that setup and hold are repaired at each
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill cells alone, because the decap cells break the kit's rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
