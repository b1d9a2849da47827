# ORFS configuration of flash_logic on sky130hd; flow/run.py passes FLASH_ROOT and WORK_HOME

export DESIGN_NAME = flash_logic
export DESIGN_NICKNAME = flash_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLASH_ROOT)/rtl/flash_logic.sv $(FLASH_ROOT)/rtl/flash_encoder.sv $(FLASH_ROOT)/rtl/flash_range.sv
export SDC_FILE = $(FLASH_ROOT)/flow/flash_logic.sdc
export FLASH_SDC = $(SDC_FILE)

# Slow and fast corners
# The kit has no 125 C view, so the slow corner is ss at 100 C and 1.60 V, below the 1.71 V supply minimum.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ABC aims at the comparator window, 10 ns less half a period and the latches' 1.5 ns
export ABC_CLOCK_PERIOD_IN_PS = 3500

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Timing repair after the tree, with the port budgets taken again from the built tree
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLASH_ROOT)/flow/post_cts.tcl

# Padding of the tie cell before each legalisation
export PRE_DETAIL_PLACE_TCL = $(FLASH_ROOT)/flow/tie_padding.tcl
export PRE_CTS_TCL = $(FLASH_ROOT)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLASH_ROOT)/flow/tie_padding.tcl
