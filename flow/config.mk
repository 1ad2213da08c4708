export PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = column_ctrl
export DESIGN_NICKNAME = column_ctrl
export PLATFORM = ihp-sg13g2

# synthesis through slang, the kit clock gate from its Liberty
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,clock_gate.sv phase_decoder.sv ring_counter.sv column_ctrl.sv)
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export ABC_AREA = 1

# small die, low density
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50
export TNS_END_PERCENT = 100

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Small tree buffers, because each buf_8 on the ring's tree cost about 10 uW
# at the mid-scale rate. The kit's fanout limit of 8 binds the tree too.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
    -distance_between_buffers 100 -buf_list {sg13g2_buf_1 sg13g2_buf_2} -root_buf sg13g2_buf_2 \
    -delay_buffer_derate 0

# tracks on the cells' grid
export MAKE_TRACKS = $(PROJECT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# The constraints are read again once the tree is built, for the prescaler
# carry's clock, and the repair after the tree runs there.
export COLUMN_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl
