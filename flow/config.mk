# ----------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the code sequencer
# ----------------------------------------------------------------------
PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = gaucorr_sequencer
export DESIGN_NICKNAME = gaucorr_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/gaucorr_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# timing repair at both ends of the Liberty range
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
