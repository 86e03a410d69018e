export DESIGN_NAME     = etalif_counter
export DESIGN_NICKNAME = etalif_counter
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(ETALIF_ROOT)/rtl/etalif_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ETALIF_ROOT)/flow/constraint.sdc

# CORNERS
# The stock flow repairs only the typical corner unless it is given both ends.
LIBERTY_DIR    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.40

# REPAIR
# The sign-off bench derates by 5 %, so repair aims past zero at both ends.
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.5
