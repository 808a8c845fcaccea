* non-overlapping clock generator
.subckt clkgen clk p1 p1b p1d p1db p2 p2b p2d p2db latch enc_clk vdd vss

* input buffer
XIa clk clkb vdd vss clkgen_inv wn=0.84 wp=1.68
XIb clkb clki vdd vss clkgen_inv wn=0.84 wp=1.68

* cross-coupled NOR pair
XN1 clkb fb2 n1 vdd vss clkgen_nor2
XN2 clki fb1 n2 vdd vss clkgen_nor2

* phase 1 delay line
XD1a n1 d1a vdd vss clkgen_inv wn=0.42 wp=0.84
XD1b d1a e1 vdd vss clkgen_inv wn=0.84 wp=1.68
XD1c e1 d1c vdd vss clkgen_dly
XD1d d1c f1 vdd vss clkgen_dly
XD1e f1 d1e vdd vss clkgen_dly
XD1f d1e d1f vdd vss clkgen_dly
XD1g d1f d1g vdd vss clkgen_dly
XD1h d1g fb1 vdd vss clkgen_dly

* phase 2 delay line
XD2a n2 d2a vdd vss clkgen_inv wn=0.42 wp=0.84
XD2b d2a e2 vdd vss clkgen_inv wn=0.84 wp=1.68
XD2c e2 d2c vdd vss clkgen_dly
XD2d d2c f2 vdd vss clkgen_dly
XD2e f2 d2e vdd vss clkgen_dly
XD2f d2e d2f vdd vss clkgen_dly
XD2g d2f d2g vdd vss clkgen_dly
XD2h d2g fb2 vdd vss clkgen_dly

* switch drivers
XB1 e1 p1 p1b vdd vss clkgen_drv
XB1d f1 p1d p1db vdd vss clkgen_drv
XB2 e2 p2 p2b vdd vss clkgen_drv
XB2d f2 p2d p2db vdd vss clkgen_drv

* comparator clock, high while P2 is low
XL1 e2 lb vdd vss clkgen_inv wn=1 wp=2
XL2 lb latchx vdd vss clkgen_inv wn=2 wp=4
XL3 latchx latch vdd vss clkgen_inv wn=4 wp=8

* encoder clock, rises as P1 falls
XE1 e1 enc_clk vdd vss clkgen_inv wn=0.84 wp=1.68

* estimated wire loads on the phase lines
Cw1 p1 vss 100f
Cw2 p1d vss 100f
Cw3 p2 vss 100f
Cw4 p2d vss 100f
Cw5 latch vss 60f
.ends

.subckt clkgen_inv a y vdd vss wn=0.42 wp=0.84
* NMOS at 0.18 um: the 0.15 um bins from 0.84 um up need several times the
* Newton iterations at ff and -40 C
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.18 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt clkgen_nor2 a b y vdd vss
* series PMOS twice as wide to match the rise, NMOS at 0.18 um as in the inverter
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMP2 y b m vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
.ends

.subckt clkgen_dly a y vdd vss
* 1 um channels set about 0.6 ns a stage
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

.subckt clkgen_drv a y yb vdd vss
* taper of three from the delay line to about 1.5 pF of switch gates
XI1 a x1 vdd vss clkgen_inv wn=1 wp=2
XI2 x1 x2 vdd vss clkgen_inv wn=3 wp=6
XI3 x2 x3 vdd vss clkgen_inv wn=3 wp=6
XIy x2 yb vdd vss clkgen_inv wn=8 wp=16
XIyb x3 y vdd vss clkgen_inv wn=8 wp=16
.ends
