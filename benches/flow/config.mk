export PLATFORM    = sky130hd
export DESIGN_NAME = wimbex_seq

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../../rtl/wimbex_seq.sv)
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# SYNTHESIS
# slang elaborates only the top named here, so the d_cosim wrapper in the same file stays out.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# LEGALISATION
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL          = $(DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/padding.tcl

# REPAIR
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT   = 100
