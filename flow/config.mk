# ORFS design configuration of the byte logic, read through DESIGN_CONFIG by flow/flow_bench.py.
DQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
DQ_PROJECT_DIR := $(patsubst %/,%,$(dir $(DQ_FLOW_DIR)))
DQ_LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = dq_byte
export DESIGN_NICKNAME = dq_byte
export PLATFORM = sky130hd
export VERILOG_FILES = $(addprefix $(DQ_PROJECT_DIR)/rtl/,dq_pkg.sv dq_pole_weights_pkg.sv dq_sync.sv dq_reset_sync.sv \
    dq_vote.sv dq_prbs_gen.sv dq_prbs_check.sv dq_gearbox.sv dq_zq_cal.sv dq_offset_cal.sv dq_adapt.sv \
    dq_rd_control.sv dq_sequencer.sv dq_apb_regs.sv dq_byte.sv)
export SDC_FILE = $(DQ_PROJECT_DIR)/rtl/dq_byte.sdc

# SYNTHESIS
# The stock script reads the SDC's first period as picoseconds, so the target is given here. ABC maps with the
# typical Liberty, where a gate takes about half its time at ss_100C_1v60, so it aims at half of clk_rd's 5 ns.
# At 5000 ps it left a ripple of five maj3 in the error code, -0.331 ns at ss_100C_1v60 after routing.
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 2500
# The kit's full adders made the read clock's counts slower.
export ADDER_MAP_FILE :=

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(DQ_LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(DQ_LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
# At 40 % and the platform's density of 0.60 the detailed router began with 9,337 violations, mostly met1
# shorts, and took 9.5 minutes an iteration on one thread.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.50
# Padded cells never share met1 pin access with a neighbour, which cut the detailed router's pin access from 7.4
# to 2.8 CPU minutes and its first violations from 7,092 to 5,548.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export FASTROUTE_TCL = $(DQ_FLOW_DIR)/fastroute.tcl
export PRE_IO_PLACEMENT_TCL = $(DQ_FLOW_DIR)/io.tcl

# REPAIR
# The tree is built first, and timing is repaired after it against the port budgets of the built tree. The
# flow estimates wires with the platform's RC, the bench extracts with the kit's max RC at the slow corner, so
# setup is repaired with 0.4 ns in hand (a pclk input path gave -0.23 ns at ss_100C_1v60 with 0.1, and the error
# code -0.03 ns with 0.3).
export SETUP_SLACK_MARGIN = 0.4
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DQ_FLOW_DIR)/post_cts.tcl
export DQ_BYTE_SDC = $(SDC_FILE)

# conb_1 beside some cells breaks npc.2, so it is padded before each legalisation.
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(DQ_FLOW_DIR)/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(DQ_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(DQ_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DQ_FLOW_DIR)/global_route.tcl
export POST_GLOBAL_ROUTE_TCL = $(DQ_FLOW_DIR)/antenna.tcl

# The bench times the routed design itself, one corner a session.
export SKIP_REPORT_METRICS = 1
