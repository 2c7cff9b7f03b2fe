FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = keirow_bist
export DESIGN_NICKNAME = keirow_bist
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/keirow_bist.sv
export SDC_FILE = $(FLOW_DIR)/keirow_bist.sdc

# CORNERS
# The stock flow repairs one corner unless given both
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# SYNTHESIS
# ABC takes the period in ps, and the stock flow reads the SDC's -period (in ns) as ps
export ABC_CLOCK_PERIOD_IN_PS = 20000
export ABC_AREA = 1

# FLOOR PLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Pins on the die edge reach about 1.1 um in, and a met4 strap can end at the core edge with its via
# pads, so the stock 1 um margin let met3 pins clash with VSS
export CORE_MARGIN = 3

# CLOCK TREE
# Port budgets count from the built tree, so the SDC is read again before timing repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export KEIROW_SDC = $(SDC_FILE)
