# Decimation filter on sky130_fd_sc_hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd

# Design
export DESIGN_NAME = decimator
export PLATFORM = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/decimator.sv
export SDC_FILE = $(FLOW_DIR)/decimator.sdc

# The Makefile reads the period from the SDC as picoseconds, and this SDC is in
# nanoseconds, so the value for abc is given here.
export ABC_CLOCK_PERIOD_IN_PS = 488281

# Corners
# The same libraries as the encoder's, ss at 1.60 V and -40 C and ff at 1.95 V
# and -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Reports
# The host's settings are held low in the power estimate, in normal mode at
# R = 128.
export HELD_INPUTS = ratio[*] chop calibrate offset_load offset_in[*]

# Floorplan
# The cells are spread at a placement density of 0.35 in place of the
# platform's 0.6, which shortened detailed routing, most of it spent on met1
# shorts, from about 3.8 to 2.6 minutes on two cores.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.35
