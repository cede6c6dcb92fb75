FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = javal_seq
export DESIGN_NICKNAME = javal_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/javal_seq.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export JAVAL_SDC     = $(SDC_FILE)

# CLOCK GATES
# The RTL's latch clock gates are kept as black boxes and mapped onto sg13g2_lgcp_1, as in the
# gate netlist for the co-simulation. Left to the stock synthesis each would become a plain latch.
export SYNTH_HDL_FRONTEND     = slang
export SYNTH_BLACKBOXES       = javal_clock_gate
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)/clock_gate.tcl

# SYNTHESIS
# The 250 ns clock leaves ample slack, so ABC maps for area.
export ABC_AREA = 1

# CORNERS
export CORNERS = slow fast

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fan-out limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
