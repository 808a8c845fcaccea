# Encoder on sky130_fd_sc_hd

include $(dir $(lastword $(MAKEFILE_LIST)))logic.mk

# Design
export DESIGN_NAME = encoder
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/encoder.sv $(PROJECT_ROOT)/rtl/switching_block.sv
export SDC_FILE = $(FLOW_DIR)/encoder.sdc

# Port buffers
# buffer_ports picks a delay cell (clkdlybuf4s15_1) by default, which costs
# SEL half a nanosecond at the slow corner, so a plain buffer is named.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Reports
# SEL's worst delay at the fast corner is printed, because one output delay
# cannot hold the clock generator's shorter P1-to-P2D gap there.
export FAST_ARRIVAL_PORTS = sel

# Floorplan
export PLACE_DENSITY = 0.6
