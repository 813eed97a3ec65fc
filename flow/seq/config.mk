# ORFS design configuration of the wake-up sequencer (scripts/seq_flow.sh)

export DESIGN_NAME     = vco_seq
export DESIGN_NICKNAME = vco_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/vco_seq.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The RTL's port drivers and clock gate are kit instances on purpose. They are
# marked dont_touch before the floorplan's buffer removal and resizing, and
# the ports get no extra buffers.
export PRE_FLOORPLAN_TCL = $(DESIGN_DIR)/keep_cells.tcl
export DONT_BUFFER_PORTS = 1

# ORFS's final report gives one slack over both corners, so a hook in the same
# session writes each corner's worst setup and hold slack.
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl

# Floorplan
# About 20 cells, so the die is fixed rather than taken from a utilisation.
export DIE_AREA   = 0 0 60 60
export CORE_AREA  = 5.52 5.44 54.52 54.4
export PLACE_DENSITY = 0.35
