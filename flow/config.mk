# elk_demux flow settings

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = elk_demux
export DESIGN_NICKNAME = elk_demux
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/elk_demux.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/elk_demux.sdc
export ELK_FLOW_DIR = $(FLOW_DIR)

# The SDC computes its periods, so the platform's scan of it finds no number.
export ABC_CLOCK_PERIOD_IN_PS = 532

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Keep the leaves of each ring clock at eight sinks, because the kit's Liberty
# limits every output to a fanout of eight and the tree builder obeys it.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Build the ring clock trees from strong buffers, because every stage of them counts
# in the delay from load[k] to the code pins.
export CTS_BUF_LIST = sg13g2_buf_8 sg13g2_buf_16

# Drive the code pins from their own cells, because a port buffer adds about
# 0.14 ns at the slow corner to the delay from load[k] to code.
export DONT_BUFFER_PORTS = 1

# repair
# Keep hold repair to the shortest delay cell. The samples' hold at the slow corner needs
# about 0.2 ns, and the 0.6 ns of the longer delay cells broke their setup at N=2.
export DONT_USE_CELLS = sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02
export TNS_END_PERCENT = 100

# Leave out the decap cells, which the platform lists as fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
