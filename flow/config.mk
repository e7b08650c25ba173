# ===========================================================================
# config.mk    sequencer design configuration for the stock flow
# ===========================================================================

export SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export SEQUENCER_SDC  := $(SEQUENCER_FLOW)/sequencer.sdc

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

export DESIGN_NAME   = sequencer
export PLATFORM      = sky130hd
export VERILOG_FILES = $(SEQUENCER_FLOW)/../rtl/sequencer.sv
export SDC_FILE      = $(SEQUENCER_SDC)

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# nearest views to the macro's ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 125 C)
SEQUENCER_LIBS  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ff_100C_1v95.lib

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# core wide enough for two met4 and met5 straps of the platform grid
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 10 10 50 50

# Timing-driven global placement starts by removing buffers, which would
# take out the RTL's clock buffer, and a block this small gains nothing from it.
export GPL_TIMING_DRIVEN = 0

# ---------------------------------------------------------------------------
# Timing repair
# ---------------------------------------------------------------------------

export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1

# ---------------------------------------------------------------------------
# Hooks
# ---------------------------------------------------------------------------

export PRE_DETAIL_PLACE_TCL  = $(SEQUENCER_FLOW)/padding.tcl
export PRE_CTS_TCL           = $(SEQUENCER_FLOW)/padding.tcl
export POST_CTS_TCL          = $(SEQUENCER_FLOW)/post_cts.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(SEQUENCER_FLOW)/padding.tcl
export POST_FINAL_REPORT_TCL = $(SEQUENCER_FLOW)/slack.tcl
