+timescale+1ns/1fs
bench/encoder_tb.sv
model/encoder.sv
rtl/encoder.sv
rtl/switching_block.sv
