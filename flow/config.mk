# sequencer through the stock ORFS flow on ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
POMRA_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
PDK_ROOT ?= /opt/pdk
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(POMRA_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc

# both corners timed and repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# hand-instantiated cells stay as drawn
export POST_SYNTH_TCL = $(FLOW_DIR)/keep_cells.tcl
export PRE_PDN_TCL = $(FLOW_DIR)/release_kept_cells.tcl
export POST_PDN_TCL = $(FLOW_DIR)/keep_cells.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/release_kept_cells.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/cts_repair.tcl

# The ports face the macro's own array, and the drawn drivers (pre_b_driver is sized for the
# precharge load) must drive it directly.
export DONT_BUFFER_PORTS = 1

# floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Pins go on the top and bottom edges only. At the sides the ring drops a via stack to every
# row, and the clock pin between two of them gave a Metal3 spacing violation that took detailed
# routing four extra minutes to clear.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# clock tree, within the Liberty's fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# A tree is built only on capture_open, the one clock net over the fanout limit (nine sinks;
# CLK, reset_clock and data_open have four at most), with no latency balancing and no dummy
# loads. Every buffer ahead of a latch gate is time that the request inputs must hold past the
# edge. With trees on every gated net, the data latches' gates sat about a nanosecond after CLK,
# which hold repair could not cover on D, and balancing added ten delay buffers more.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -no_insertion_delay -dont_use_dummy_load -clk_nets capture_open

# fillers only, no decap cells after routing (signoff help closing)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# one thread
export NUM_CORES = 1
