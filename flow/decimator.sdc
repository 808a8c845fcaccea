# Decimator constraints

# Clock
set period 488.28125
create_clock -name enc_clk -period $period [get_ports enc_clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Encoder code
# The encoder's constraints hold CODE to half a period after ENC_CLK. The
# minimum of 0 leaves the encoder's clock-to-output delay as hold margin.
set_input_delay -max [expr {$period / 2}] -clock enc_clk [get_ports {code[*]}]
set_input_delay -min 0 -clock enc_clk [get_ports {code[*]}]

# Host settings
# The host drives them from ENC_CLK or synchronizes them to it, and is given
# half a period for its own logic and wiring.
set host_inputs [get_ports {ratio[*] chop calibrate offset_load offset_in[*]}]
set_input_delay -max [expr {$period / 2}] -clock enc_clk $host_inputs
set_input_delay -min 0 -clock enc_clk $host_inputs

# Bench reset
# RST_N is an asynchronous reset driven by the testbench, so it is given no
# timing path.
set_false_path -from [get_ports rst_n]

# Input multiplexer
# ZERO and SWAP go to latches in the first integrator, which must see them
# settled half a period after ENC_CLK.
set_output_delay -max [expr {$period / 2}] -clock enc_clk [get_ports {zero swap}]
set_output_delay -min 0 -clock enc_clk [get_ports {zero swap}]

# Words to the host
# The host reads them on ENC_CLK and is given half a period for its own
# logic and wiring.
set host_outputs [get_ports {data[*] valid offset_out[*] busy overrange}]
set_output_delay -max [expr {$period / 2}] -clock enc_clk $host_outputs
set_output_delay -min 0 -clock enc_clk $host_outputs
