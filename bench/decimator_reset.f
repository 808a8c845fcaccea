+timescale+1ns/1ps
bench/decimator_reset.sv
rtl/decimator.sv
