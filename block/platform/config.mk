export PROCESS = ihp-sg13g2

# LIBRARIES
# The block's cells only, so a cell whose views are still being drawn cannot stop the run
# One line: the project's Makefile reads it with sed
ROW_CELLS := axrail_tap axrail_fill_1 axrail_fill_2 axrail_tie axrail_mux2_1 axrail_mux2_2 axrail_einvn_2 axrail_inv_1 axrail_buf_1 axrail_ebufn_1 axrail_ebufn_2 axrail_nand2_1 axrail_nor2_1 axrail_mux4_1 axrail_pdbuf_2 axrail_sdmlp_1 axrail_sdmlps_1

export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/axrail_slice.lef
export ADDITIONAL_LEFS += $(foreach cell,$(ROW_CELLS),$(PLATFORM_DIR)/lef/$(cell).lef)
# The whole tt library, in which the dual-rail cells are dont_use for the mapper
export LIB_FILES = $(AXRAIL_ROOT)/views/lib/axrail_tt.lib
export GDS_FILES = $(foreach cell,$(ROW_CELLS),$(AXRAIL_ROOT)/build/gds/$(cell).gds)

# Only our own cells may be placed
export DONT_USE_CELLS = sg13g2_*

export FILL_CELLS = axrail_fill_1 axrail_fill_2
export TIEHI_CELL_AND_PORT = axrail_tie HI
export TIELO_CELL_AND_PORT = axrail_tie LO

# SYNTHESIS
# The block keeps exactly the cells of its netlist, so yosys inserts no buffer on its ports
export SYNTH_INSBUF = 0
export MIN_BUF_CELL_AND_PORTS = axrail_buf_1 A X
# ABC's buffering stops on an assertion when its input driver has more than one input, so the
# driver must be a buffer even though the block itself gives ABC nothing to map
export ABC_DRIVER_CELL = axrail_buf_1
export ABC_LOAD_IN_FF = 6.0

# FLOORPLAN
export PLACE_SITE = axrail_slice
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl

# PLACE AND ROUTE
export PLACE_DENSITY ?= 0.65
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

# FINAL
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
