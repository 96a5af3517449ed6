# -----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings for kimos_ctrl
# -----------------------------------------------------------------------------

export DESIGN_NAME        = kimos_ctrl
export DESIGN_NICKNAME    = kimos_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(KIMOS_ROOT)/rtl/kimos_ctrl.sv
export SDC_FILE           = $(KIMOS_ROOT)/flow/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The kit has no 1.62 V or 85 C view, so the nearest outer ones are taken.
LIB_DIR                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# The die is larger than 60 cells need, so that the met4 and met5 straps of
# the stock grid (27 um pitch) land twice across the core.
export DIE_AREA           = 0 0 70 70
export CORE_AREA          = 5.52 5.44 64.4 64.6
export PLACE_DENSITY      = 0.40

# repair
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# run
export OR_SEED            = 42
export USE_FILL           = 1
