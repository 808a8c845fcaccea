# Logic blocks on sky130_fd_sc_hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd

# Platform
export PLATFORM = sky130hd
export SYNTH_HDL_FRONTEND = slang

# Both blocks run on ENC_CLK. The Makefile reads the period from the SDC as
# picoseconds, and the SDCs are in nanoseconds, so the value for abc is given
# here.
export ABC_CLOCK_PERIOD_IN_PS = 488281

# Corners
# The slow library is ss at 1.60 V, just under the 1.62 V minimum. At that
# voltage the cells are slower at -40 C than at 100 C (dfrtp_1 clock to Q
# 0.59 ns against 0.57 ns, inv_2 34 ps against 27 ps), so ss_n40C_1v60 is used.
# ff_n40C_1v95 is the fastest library inside 1.62 to 1.98 V and -40 to 85 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
