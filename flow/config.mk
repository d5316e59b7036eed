# Clock source control logic, ORFS configuration for sky130hd

# Name the design and the kit
export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = sky130hd

# Read the RTL with slang
export VERILOG_FILES = $(sort $(wildcard rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = flow/constraint.sdc

# Give ABC the reference period in ps; the flow would take the SDC's 20 as 20 ps
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Time the slow and fast corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
# A 4 um margin keeps the edge pins clear of the outer met4 straps' via stacks
export CORE_UTILIZATION = 40
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# Buffer the ports with plain buffers; the flow's own pick is a delay cell
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# Repair timing once the tree is built, against port budgets that follow it
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = flow/post_cts.tcl
export PLL_SDC = flow/constraint.sdc

# Report the worst slack at each corner
export POST_FINAL_REPORT_TCL = flow/final_corners.tcl
