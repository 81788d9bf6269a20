# ORFS design configuration of the trim logic (sky130hd)

export DESIGN_NAME = coqlo_trim
export DESIGN_NICKNAME = coqlo_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(COQLO_ROOT)/rtl/coqlo_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(COQLO_ROOT)/flow/coqlo_trim.sdc

# The synthesised cells take about 4,000 um2, half of the core.
export DIE_AREA = 0 0 110 110
export CORE_AREA = 10 10 100 100
export PLACE_DENSITY = 0.5

# Slow and fast corners for repair and for the final timing. The fast one is
# taken cold, where hold slack came out 20 ps smaller than at 100 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
