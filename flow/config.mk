# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow set-up of the trim controller
# ----------------------------------------------------------------------------

PROJECT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(PROJECT_FLOW)/..)
PDK_ROOT     ?= /opt/pdk
LIBERTY_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = trim_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/trim_ctrl.sv
export SDC_FILE           = $(PROJECT_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC reads the period in ps, while the SDC is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# The platform's DONT_USE_CELLS already holds every lpflow cell and the probe
# cells, which the project's own synthesis leaves out too.

# ---------------------------------------------------------------- corners
# Slow is ss at 1.60 V and -40 C, fast is ff at 1.95 V and 100 C. These are
# the kit's nearest views around the 1.62 to 1.98 V and -40 to 85 C range.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# ---------------------------------------------------------------- floorplan
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# ---------------------------------------------------------------- run
export NUM_CORES         = 2
export HOLD_SLACK_MARGIN = 0.1
