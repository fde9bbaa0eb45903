export DESIGN_NAME = multiplier
export PLATFORM = ihp-sg13g2

CASE_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export AXRAIL_ROOT := $(abspath $(CASE_DIR)/../../..)

export VERILOG_FILES = $(CASE_DIR)/multiplier.v
export SDC_FILE = $(CASE_DIR)/multiplier.sdc
