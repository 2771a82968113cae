# ==================================================================
# config.mk  Sequencer settings for the stock ORFS flow
# ==================================================================

# DAYSINE_ROOT is the project's root, exported by scripts/seqflow.sh.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------
# Design
# ------------------------------------------------------------------
export DESIGN_NAME        = daysine_seq
export DESIGN_NICKNAME    = daysine_seq
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(DAYSINE_ROOT)/rtl/daysine_seq.sv
export SDC_FILE           = $(DAYSINE_ROOT)/flow/constraint.sdc

# The flow places the netlist of scripts/synth_seq.sh, the one that the
# chip and powerdown benches simulate, and skips its own synthesis.
# scripts/seqflow.sh names the netlist in SEQ_NETLIST.
export SYNTH_NETLIST_FILES = $(SEQ_NETLIST)

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------
# Slow is ss at 1.60 V and 100 C, fast is ff at 1.95 V and -40 C. They
# bracket the 1.7 to 1.9 V vddd range with the kit's standard views.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired 0.1 ns past zero, so that the derated sign-off run
# on the extracted wiring keeps a positive margin.
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# ------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# The tie cell is padded at every legalisation, because conb_1 beside
# some cells breaks npc.2 in the kit's rule deck.
export PRE_DETAIL_PLACE_TCL = $(DAYSINE_ROOT)/flow/pad_tie.tcl
export PRE_CTS_TCL          = $(DAYSINE_ROOT)/flow/pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DAYSINE_ROOT)/flow/pad_tie.tcl
