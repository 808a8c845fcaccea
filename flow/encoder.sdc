# Encoder constraints

# Clock
set period 488.28125
create_clock -name enc_clk -period $period [get_ports enc_clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Flash thermometer
# The flash latches change about 245 ns after ENC_CLK rises (5 ns after P2
# falls) and hold until that time in the next cycle.
set_input_delay -max 245 -clock enc_clk [get_ports {t[*]}]
set_input_delay -min 245 -clock enc_clk [get_ports {t[*]}]

# Bench reset
# RST_N is an asynchronous reset driven by the testbench, so it is given no
# timing path.
set_false_path -from [get_ports rst_n]

# DAC selects
# The clock generator's bench puts P2D rising 6.82 ns after ENC_CLK at
# ss, 1.62 V, -40 C. SEL must be settled 2 ns before that, so it has to
# arrive within 4.82 ns of ENC_CLK at the slow corner. The clock port has no
# latency set, so the encoder's own clock tree counts against this budget.
set sel_settled 4.82
set_output_delay -max [expr {$period - $sel_settled}] -clock enc_clk [get_ports {sel[*]}]
set_output_delay -min 0 -clock enc_clk [get_ports {sel[*]}]

# Code to the decimation filter
set_output_delay -max [expr {$period / 2}] -clock enc_clk [get_ports {code[*]}]
set_output_delay -min 0 -clock enc_clk [get_ports {code[*]}]
