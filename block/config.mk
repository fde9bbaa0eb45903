export DESIGN_NAME = axrail_block
export PLATFORM = ihp-sg13g2

BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export AXRAIL_ROOT := $(abspath $(BLOCK_DIR)/..)

export VERILOG_FILES = $(BLOCK_DIR)/axrail_block.v
export SDC_FILE = $(BLOCK_DIR)/axrail_block.sdc

# FLOORPLAN
# The core starts on a whole site in x and a whole row in y, so every pin column meets a Metal2
# track and every pin row a Metal1 track. The platform's power ring reaches 16.5 um outside the core.
export DIE_AREA = 0 0 141.12 143.64
export CORE_AREA = 20.16 22.68 120.96 120.96
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl

# The tiled part's cells and select buffers are fixed on one axis from row 24 down, before placement
export TILED_ROWS_TCL = $(BLOCK_DIR)/tiled_rows.tcl
export TILED_TOP_ROW = 24

# Every load of a constant is dont_touch, so the tie fanout repair could move none of them
export SKIP_REPAIR_TIE_FANOUT = 1

# PLACE AND ROUTE
# The block keeps exactly the cells of its netlist, so every step that would buffer or size
# through the resizer is off or stubbed (no_buffer.tcl). Timing-driven placement sizes through it too.
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export PRE_RESIZE_TCL = $(BLOCK_DIR)/no_buffer.tcl
export PRE_CTS_TCL = $(BLOCK_DIR)/no_buffer.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1

export OR_SEED = 1
export DETAILED_ROUTE_END_ITERATION = 20
