export DESIGN_NAME = sleep_sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

PDK_ROOT ?= /opt/pdk
SEQUENCER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(SEQUENCER_DIR)/../../rtl/sleep_sequencer.sv
export SDC_FILE = $(SEQUENCER_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
# of the two ss corners at 1.60 V, 100 C is the slower here: 0.11 ns less setup slack than -40 C
export SLOW_LIB_FILES = $(SEQUENCER_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
# ff at -40 C is the faster ff corner; ff at 100 C gives the same hold slack within 2 ps
export FAST_LIB_FILES = $(SEQUENCER_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 40 40
export CORE_AREA = 5.52 5.44 34.5 35.36
export PLACE_DENSITY = 0.3

# four flops need no strong tree: the smallest clock buffer and no dummy load cut the
# clock power to a third
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
    -buf_list sky130_fd_sc_hd__clkbuf_1 -dont_use_dummy_load

# hold at the pins: the clock tree delays the flops by about 0.45 ns at the slow corner, which
# the inputs must make up with hold buffers inside the setup budget. The resizer's first
# choice, a 1 ns delay gate, overruns that budget, so the long delay cells are left out
export HOLD_SLACK_MARGIN = 0.1
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd2_1 sky130_fd_sc_hd__dlygate4sd3_1 \
    sky130_fd_sc_hd__dlymetal6s4s_1 sky130_fd_sc_hd__dlymetal6s6s_1 \
    sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2
export OR_SEED = 1
export NUM_CORES = 2
