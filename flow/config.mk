# Stock ORFS configuration of tdc_ctrl on sky130hd
export DESIGN_NAME = tdc_ctrl
export DESIGN_NICKNAME = tdc_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tdc_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# synthesis
# read_slang takes always_latch as intended, where the native frontend warns of every latch.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_CANONICALIZE_TCL = $(PROJECT_ROOT)/flow/async_load.tcl

# The period that ABC reads from the SDC is an expression there, so give it here (one decision).
export ABC_CLOCK_PERIOD_IN_PS = 7692

# slow and fast corners
# ss at 1.60 V and -40 C, ff at 1.95 V and 100 C are the kit's views nearest the converter's
# slow (1.62 V, -40 C) and fast (1.98 V, 125 C) corners.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# clock trees
# By default TritonCTS splits ENDD into a register tree and a tree of two sinks it takes
# for macros, and balanced the two with 365 delay buffers that detailed placement could
# not fit (DPL-0036). We keep one tree a clock, because the event clocks need no common
# latency.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

# timing repair after the tree
# The SDC is read again once the tree exists, because the code latches' enable clock is
# only created then. ORFS clears SDC_FILE by that step, so the path goes under our own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export TDC_SDC = $(SDC_FILE)
