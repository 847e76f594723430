# rx_logic on asap7, stock ORFS

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM = asap7
export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
# flow/run.sh joins the project's constraints and the on-chip variation into one
# file for the flow; the sign-off timing reads the two files themselves.
export SDC_FILE = $(WORK_HOME)/rx_logic_flow.sdc
export RX_LOGIC_SDC = $(SDC_FILE)

# Cells
# The async-reset flop comes in one size only. With regular-VT cells alone its
# enable path in the clk2g domain missed by 0.3 ps at the slow corner (0.63 V),
# so low-VT cells are offered to synthesis and repair as well.
export ASAP7_USE_VT = RVT LVT

# Corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Synthesis
# Mapped flat, ABC works to the slowest paths (clk_ref and word domains) and
# leaves the 16-bit clk2g count a ripple chain, 170 ps short of its cycle after
# the clock tree. We keep the deserialiser as its own module, so that ABC maps
# it for its own critical path, and leave out the platform's half-adder map,
# which builds the same ripple.
export SYNTH_KEEP_MODULES = rx_deserialiser$$rx_logic.deserialiser
export ADDER_MAP_FILE =

# The SDC computes its periods, so ORFS cannot read the first one from it.
export ABC_CLOCK_PERIOD_IN_PS = 416.7

# Floorplan and placement
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65
# Timing-driven global placement aborts inside OpenSTA's required-time search
# (RequiredCmp::requiredsSave, an out-of-bounds index) on this netlist, with
# two threads and with four, so placement runs on wirelength and density
# alone. Timing is repaired after placement and after the clock tree as before.
export GPL_TIMING_DRIVEN = 0

# The tree builder skips a clock net that already drives a buffer (CTS-0105),
# and buffer_ports would put one on the forwarded clk_word port.
export BUFFER_PORTS_ARGS = -inputs

# Clock tree and timing repair
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN = 15

# Routing
# Global routing has already run pin access, so detailed routing skips its own
# pass (about 4 CPU minutes). DETAILED_ROUTE_ARGS replaces the flow's default
# arguments, so they are repeated here as detail_route.tcl builds them.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
