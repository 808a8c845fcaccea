+timescale+1ns/1fs
bench/decimator_tb.sv
model/decimator.sv
rtl/decimator.sv
