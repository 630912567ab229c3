RX_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rx_ctrl
export DESIGN_NICKNAME = rx_ctrl
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RX_FLOW_DIR)/../rtl/rx_ctrl.sv
export SDC_FILE = $(RX_FLOW_DIR)/constraint.sdc

# the stock flow unsets SDC_FILE before clock tree synthesis, and the hook below reads the SDC again
export RX_CTRL_SDC = $(SDC_FILE)

# the stock flow reads the SDC's first -period as picoseconds, and this SDC is in ns.
# A 100 ns clock leaves ABC nothing to gain from speed, so it maps for area
export ABC_CLOCK_PERIOD_IN_PS = 100000
export ABC_AREA = 1

# repair corners. The library has no 1.62 V or 1.98 V view, so the slow corner takes
# the 1.60 V view below the supply's floor and the fast one the highest, 1.95 V, whose
# -40 C view is faster than its 100 C one. The margin covers the 5% derate, which the
# flow does not apply
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# die
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 44.88
export PLACE_DENSITY = 0.5

# port budgets count from the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RX_FLOW_DIR)/post_cts.tcl

# conb_1 beside some cells breaks npc.2
export PRE_DETAIL_PLACE_TCL = $(RX_FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(RX_FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(RX_FLOW_DIR)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(RX_FLOW_DIR)/tie_padding.tcl
