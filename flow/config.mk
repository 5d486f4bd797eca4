project := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = beam_reg
export DESIGN_NICKNAME = beam_reg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(project)/rtl/beam_reg.sv
export SDC_FILE = $(project)/flow/beam_reg.sdc

# Yosys's own reader stops at the return statements of the decode functions
export SYNTH_HDL_FRONTEND = slang

# repair at both library corners, not at the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# the flow repairs hold with a margin, so that the 5 % derate of the final timing leaves it met
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# a small core: 58 flip-flops and their decode
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.65

# the platform's tracks miss the cell grid; these follow the 0.48 um site and 0.42 um rows
export MAKE_TRACKS = $(project)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(project)/flow/fastroute.tcl

# the Liberty fanout limit of 8 binds the clock tree's leaves and root too; no dummy loads, because
# their outputs float, the extraction leaves them unannotated and the timing script then fails
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
	-distance_between_buffers 100 -dont_use_dummy_load

# fill only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
