export PLATFORM      = asap7
export DESIGN_NAME   = pleat_ctrl
export DESIGN_NICKNAME = pleat_ctrl

# Relative paths, so that a copy of the project builds in its own tree
export WORK_HOME     = build/flow
export VERILOG_FILES = rtl/pleat_sync.sv rtl/pleat_regs.sv rtl/pleat_ctrl.sv
export SDC_FILE      = flow/pleat_ctrl.sdc
export PLEAT_SDC     = flow/pleat_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Synthesis maps on the slow library, while placement, the tree and routing repair at both corners.
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# REPAIR
# The tree's own repair runs on the SDC as written before the tree; flow/post_cts.tcl reads it again once the
# clock is propagated and repairs there instead.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = flow/post_cts.tcl
# Leaf buffers keep to the SDC fanout limit of 16.
export CTS_CLUSTER_SIZE       = 12
export HOLD_SLACK_MARGIN      = 30
export SETUP_SLACK_MARGIN     = 30
export SKIP_LAST_GASP         = 1

export NUM_CORES = 2
