# ---------------------------------------------------------------------------
# config.mk  ORFS settings for the ratwake logic on sky130hd
# ---------------------------------------------------------------------------

export DESIGN_NAME     = ratwake_logic
export DESIGN_NICKNAME = ratwake_logic
export PLATFORM        = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

export VERILOG_FILES      = $(FLOW_DIR)../rtl/ratwake_logic.sv
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# The slow Liberty is at 1.60 V, just under the 1.62 V minimum. The kit has
# no fast one at 1.98 V, so the fast corner is 1.95 V at -40 C, where hold
# and the clear pulse are shorter than at 100 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------------------
# Floorplan and repair
# ---------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.1

# The 266 codeword, threshold and length pins never switch while the
# receiver listens, so they get no port buffers and no leakage from them.
export DONT_BUFFER_PORTS = 1

