here := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(here)../rtl/sequencer.sv)
export SDC_FILE = $(here)constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# At 3.2 MHz every path has microseconds to spare, so logic is mapped for area and with it for power.
export ABC_AREA = 1

# CORNERS
# The stock flow repairs one corner unless both are named.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# The hold margin stands for the 5% derate of the sign-off timing, which the flow does not apply.
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
# At 35% the detailed router spent 19 iterations on one Metal3 spacing violation of the gated sequencer.
export CORE_UTILIZATION = 30
export MAKE_TRACKS = $(here)make_tracks.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 binds the clock tree too. Without a buffer every 50 um the root
# buffer drove all sixteen leaf buffers of this small die.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
# The clock tree is most of the sequencer's power, and its loads are a few gates and flops, so it is
# built from the two smallest buffers.
export CTS_BUF_LIST = sg13g2_buf_1 sg13g2_buf_2

# ROUTING AND FILL
export FASTROUTE_TCL = $(here)fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
