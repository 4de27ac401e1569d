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

# no port buffers, because their leakage counts in the power-down current and
# every port faces a level shifter beside the SAR
export DONT_BUFFER_PORTS = 1

# timing at both library corners, so that setup and hold are repaired at each
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The Liberty's fanout limit of 8 holds on the clock tree too. The tree is
# built from the smallest buffer, without insertion delay or dummy loads,
# because at 1 MHz its leakage matters more than its skew.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -buf_list sg13g2_buf_1 -no_insertion_delay -dont_use_dummy_load

# tracks on the cells' own grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill cells alone, because the decap cells break the kit's rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
