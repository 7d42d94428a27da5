# bh_seq on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = bh_seq
export DESIGN_NICKNAME = bh_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/bh_seq.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Read the RTL with slang, because Yosys's own reader refuses return in a function
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Keep to a small set of cells, because pin access, which the global and the detailed route
# each run, takes time for every distinct cell and placement offset
# Spell out each drive strength, because OpenROAD matches only * and ? in a cell name.
export DONT_USE_CELLS += \
    $(foreach family,a o n x m,$(foreach drive,2 4 8,sky130_fd_sc_hd__$(family)*_$(drive))) \
    sky130_fd_sc_hd__ha_2 sky130_fd_sc_hd__ha_4 sky130_fd_sc_hd__fa_2 sky130_fd_sc_hd__fa_4 \
    sky130_fd_sc_hd__*2111* sky130_fd_sc_hd__*311* \
    sky130_fd_sc_hd__*41* sky130_fd_sc_hd__*32* sky130_fd_sc_hd__*2bb2* \
    sky130_fd_sc_hd__*221* sky130_fd_sc_hd__*222* sky130_fd_sc_hd__*4b* \
    sky130_fd_sc_hd__mux4* sky130_fd_sc_hd__maj3* sky130_fd_sc_hd__xor3* \
    sky130_fd_sc_hd__xnor3* sky130_fd_sc_hd__a21bo* sky130_fd_sc_hd__o21ba*

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Build the clock trees from small buffers, and leave the free clock's latency unmatched to
# the gated trees' (-no_insertion_delay), because it runs while converting and reaches only
# ERR, OVR, start_seen and the two clock gates, and the ten delay buffers that matched it
# took 11 uW there
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
    -buf_list {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8}

# Repair at both slow corners and the fast one
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow cold fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export COLD_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Keep to two threads on a shared machine
export NUM_CORES ?= 2
