* first integrator input multiplexer gating
.subckt mux_logic zero swap p1d p2d p2db in inb sw swb cm cmb vdd vss

* mode held from the end of each P2D
* ENC_CLK rises 0.2 to 0.4 ns before P1 opens the top plates, so a mode set on
* that edge would reach the input switches while the old sample is still
* being taken. The latches pass the mode only while P2D holds the VCM
* switches closed and every input switch open. Latched on P2, zero mode
* would open the VCM switches for the 1 ns from P2 to P2D at ff_cold.
XLz zero zl zlb p2d p2db vdd vss mux_logic_latch
XLs swap sl slb p2d p2db vdd vss mux_logic_latch

* normal input switches on P1D
XNn p1d zlb slb inb vdd vss mux_logic_nand3
* 2 um: about 150 fF of 1 um lvt switch gates, edge under 1 ns at ss_cold
XIn inb in vdd vss mux_logic_inv wn=2 wp=4

* swapped input switches on P1D
XNs p1d zlb sl swb vdd vss mux_logic_nand3
XIw swb sw vdd vss mux_logic_inv wn=2 wp=4

* VCM switches on P2D, and held on in zero mode
XNc p2d zl cmb vdd vss mux_logic_nor2
* 4 um: twice the switch gate area of the input switches
XIc cmb cm vdd vss mux_logic_inv wn=4 wp=8
.ends

.subckt mux_logic_latch d q qb clk clkb vdd vss
* minimum devices: the latch has all of P2D to settle
* input stage, on while clk is high
XMP1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 qb clkb x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN2 qb clk x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN1 x2 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output
XMP3 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN3 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold stage, on while clk is low
XMP4 x3 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP5 qb clk x3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN5 qb clkb x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4 x4 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt mux_logic_inv a y vdd vss wn=0.42 wp=0.84
* NMOS at 0.18 um: the 0.15 um bins from 0.84 um up stall the solver at ff_cold
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.18 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt mux_logic_nand3 a b c y vdd vss
* three series NMOS at 1.5 times the inverter's width each, to drive the
* switch PMOS gates directly
XMN1 y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.18 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMN2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.18 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMN3 m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.18 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMP3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends

.subckt mux_logic_nor2 a b y vdd vss
* series PMOS at four times the NMOS width, for the VCM switch PMOS gates
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMP2 y b m vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
.ends
