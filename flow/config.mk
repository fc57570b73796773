# =============================================================================
# config.mk    stock ORFS settings for the gain decode
# =============================================================================

export DESIGN_NAME     = gain_decode
export DESIGN_NICKNAME = gain_decode
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SAHTIA_ROOT)/rtl/gain_decode.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SAHTIA_ROOT)/flow/gain_decode.sdc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# The block holds a handful of cells. The die is sized for the five pins
# and the power grid, not for utilisation.

export DIE_AREA  = 0 0 40 40
export CORE_AREA = 5.52 5.44 34.5 35.36

export PLACE_DENSITY = 0.5
