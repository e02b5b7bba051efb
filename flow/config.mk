# ORFS design configuration of the routed sequencer (sky130hd)

FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
MOTNULL_ROOT := $(patsubst %/,%,$(dir $(FLOW_DESIGN_DIR)))

export DESIGN_NAME = motnull_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(MOTNULL_ROOT)/rtl/motnull_seq.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/motnull_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Yosys builds adders from their generic prefix form, because the platform's full-adder chains
# were 3 ns too slow for the half-period paths from the stage-2 code to DOUT and OFFSET.
export ADDER_MAP_FILE :=

# Set flops are about 40% slower from clock to Q than reset flops at the slow corner, and most
# phases leave reset high. Without them Yosys maps those phases to reset flops with inverters.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
  sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 sky130_fd_sc_hd__dfbbp_1 \
  sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2

# Slow and fast corners for repair. Synthesis keeps the platform's typical library.
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Outputs get no port buffer, which took about 0.3 ns of the output budget. Repair adds a
# buffer or sizes the driver only where the port load needs it.
export BUFFER_PORTS_ARGS = -inputs

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Repair aims well past the constraints, so that it keeps shortening the output paths once
# they meet the budget, and it covers the 5% derate that only our own timing script applies.
export SETUP_SLACK_MARGIN = 0.8
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Output budgets count the clock tree, so the stock repair after CTS is replaced by one
# that reads the constraints again with propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl
export MOTNULL_SDC = $(SDC_FILE)
