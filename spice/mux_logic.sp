* first integrator input multiplexer gating
.subckt mux_logic zero swap p1d p2d in inb sw swb cm cmb vdd vss

* mode decode
XIz zero zerob vdd vss mux_logic_inv wn=0.42 wp=0.84
XIs swap swapb vdd vss mux_logic_inv wn=0.42 wp=0.84

* normal input switches on P1D
XNn p1d zerob swapb inb vdd vss mux_logic_nand3
* 2 um: about 150 fF of 1 um lvt switch gates, edge under 1 ns at ss_cold
XIn inb in vdd vss mux_logic_inv wn=2 wp=4

* swapped input switches on P1D
XNs p1d zerob swap swb vdd vss mux_logic_nand3
XIw swb sw vdd vss mux_logic_inv wn=2 wp=4

* VCM switches on P2D, and held on in zero mode
XNc p2d zero cmb vdd vss mux_logic_nor2
* 4 um: twice the switch gate area of the input switches
XIc cmb cm vdd vss mux_logic_inv wn=4 wp=8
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
