export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

# SOURCES
# read_slang stops on registers that have both pd and rst_n as asynchronous
# loads, so the RTL goes through the stock read_verilog -sv frontend instead.
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sequencer.sv
export SDC_FILE      = $(DESIGN_DIR)/sequencer.sdc

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 10 10 50 50
export PLACE_DENSITY = 0.50

# PLACEMENT
# Left to itself, buffer_ports picks a delay cell (clkdlybuf4s15_1) for the
# port buffers.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# LEGALISATION
export PRE_DETAIL_PLACE_TCL             = $(DESIGN_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(DESIGN_DIR)/padding.tcl

# ROUTING
export DETAILED_ROUTE_END_ITERATION = 20
