* second-order 9-level modulator
.subckt modulator vinp vinn clk ibias vrefp vrefn vcm t1 t2 t3 t4 t5 t6 t7 t8
+ s1 s2 s3 s4 s5 s6 s7 s8 enc_clk zero swap vdd vss

* clocks and bias
XCK clk p1 p1b p1d p1db p2 p2b p2d p2db latch enc_clk vdd vss clkgen
XB ibias vbp vbpc vbnc vbn vcmi vdd vss bias

* loop filter
XI1 vinp vinn int1p int1n sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 zero swap vcmi vcm vrefp vrefn
+ p1 p1b p1d p1db p2 p2b p2d p2db vbp vbpc vbnc vbn vdd vss integrator1
XI2 int1p int1n int2p int2n t1 t2 t3 t4 t5 t6 t7 t8 vcmi vcm vrefp vrefn
+ p1 p1b p1d p1db p2 p2b p2d p2db vbp vbpc vbnc vbn vdd vss integrator2

* quantizer
XF int2p int2n vrefp vrefn latch t1 t2 t3 t4 t5 t6 t7 t8 vdd vss flash

* element select buffers from the encoder
XS1 s1 sel1 vdd vss modulator_buf
XS2 s2 sel2 vdd vss modulator_buf
XS3 s3 sel3 vdd vss modulator_buf
XS4 s4 sel4 vdd vss modulator_buf
XS5 s5 sel5 vdd vss modulator_buf
XS6 s6 sel6 vdd vss modulator_buf
XS7 s7 sel7 vdd vss modulator_buf
XS8 s8 sel8 vdd vss modulator_buf

* estimated wire loads on the reference lines
Cw1 vrefp vss 200f
Cw2 vrefn vss 200f
Cw3 vcm vss 200f
.ends

.subckt modulator_buf a y vdd vss
* output NMOS at 0.18 um: the 0.84 um wide 0.15 um bin stalls the solver at ff_cold
XMN1 x a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN2 y x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 y x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends
