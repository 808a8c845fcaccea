+timescale+1ns/1ps
bench/encoder_reset.sv
rtl/encoder.sv
rtl/switching_block.sv
