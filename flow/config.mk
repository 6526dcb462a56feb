# ==============================================================================
# config.mk    ORFS configuration of the sequencer on sky130hd
# ==============================================================================

PROJECT_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME   = sequencer
export PLATFORM      = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

export SYNTH_ARGS = -noabc

# Magic's full rules find licon.8a errors inside the kit's clkdlybuf4s15 cells,
# which hold repair would otherwise place, and the macro's DRC runs those rules.
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------

# DVDD is 1.8 V +-10 %, so the slow view is the 1.60 V one and the fast view
# the 1.95 V one. The derate is set in the SDC, because ORFS has no variable
# for it and every stage reads back the SDC that the one before wrote.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70

# Pins toward perigee_analog on the left edge, the macro's own on the right
export IO_CONSTRAINTS = $(PROJECT_ROOT)/flow/pins.tcl

# Supplies named as the macro's, DVDD and its one ground AVSS
export PDN_TCL           = $(PROJECT_ROOT)/flow/pdn.tcl
export PWR_NETS_VOLTAGES = DVDD 1.8
export GND_NETS_VOLTAGES = AVSS 0.0

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

# The final report names only the worst corner, so this hook writes the worst
# path of every group at each corner after extraction.
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
