# tonebit_dig flow settings

export DESIGN_NAME = tonebit_dig
export DESIGN_NICKNAME = tonebit_dig
export PLATFORM = sky130hd

$(if $(TONEBIT_ROOT),,$(error TONEBIT_ROOT is not set, so run flow/run.sh))

export VERILOG_FILES = $(TONEBIT_ROOT)/rtl/tonebit_dig.sv
export SDC_FILE = $(TONEBIT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The kit has no sky130_fd_sc_hd view at 1.62 V, 1.98 V or 125 C. The slow corner is ss at 1.60 V and -40 C,
# because at 1.60 V these cells are slower cold than at 100 C. The fast corner is ff at 1.95 V and -40 C, the
# fastest view and the nearest to 1.98 V.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Legalisation padding
export PRE_DETAIL_PLACE_TCL = $(TONEBIT_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(TONEBIT_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(TONEBIT_ROOT)/flow/padding.tcl
