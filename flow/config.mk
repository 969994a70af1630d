FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/rx_logic.sv \
	$(PROJECT_DIR)/rtl/selftest_seq.sv \
	$(PROJECT_DIR)/rtl/trim_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the kit's sign-off extremes for sky130hd
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
# The routed netlist is simulated as transistors in every receiver bench, and port buffers would add about a tenth
# to its devices. The ports see only the kit cells of the comparator, the injector switches and the DAC's unit
# gates.
export DONT_BUFFER_PORTS = 1
# above arrives 8.5 ns into the cycle, and without a margin its path kept only 0.18 ns at the slow corner
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 1

export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)/keep_feedthrough.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
