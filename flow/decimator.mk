# Decimation filter on sky130_fd_sc_hd

include $(dir $(lastword $(MAKEFILE_LIST)))logic.mk

# Design
export DESIGN_NAME = decimator
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/decimator.sv
export SDC_FILE = $(FLOW_DIR)/decimator.sdc

# Reports
# The host's settings are held low in the power estimate, in normal mode at
# R = 128.
export HELD_INPUTS = ratio[*] chop calibrate offset_load offset_in[*]

# Floorplan
# The cells are spread at a placement density of 0.35 in place of the
# platform's 0.6, which shortened detailed routing, most of it spent on met1
# shorts, from about 3.8 to 2.6 minutes on two cores.
export PLACE_DENSITY = 0.35
