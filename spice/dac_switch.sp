* DAC element bottom-plate switches
.subckt dac_switch bp bn sel on dis vrefp vrefn vcm vdd vss

* select gating
XIs sel selb vdd vss dac_switch_inv
XNa on sel ena_b vdd vss dac_switch_nand2
XNb on selb enb_b vdd vss dac_switch_nand2
XIa ena_b ena vdd vss dac_switch_inv
XIb enb_b enb vdd vss dac_switch_inv
XId dis disb vdd vss dac_switch_inv

* normal: bp to VREFP, bn to VREFN
* lvt PMOS: 1.3 V source leaves |Vgs| of only 1.3 V at ss_cold
XMPa bp ena_b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 2 um NMOS: 0.3 V source, Vgs of 1.3 V or more
XMNa bn ena vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inverted: bp to VREFN, bn to VREFP
XMPb bn enb_b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNb bp enb vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* discharge to VCM
XTp bp vcm dis disb vdd vss tgate wn=2 wp=2
XTn bn vcm dis disb vdd vss tgate wn=2 wp=2
.ends

.subckt dac_switch_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

.subckt dac_switch_nand2 a b y vdd vss
* series NMOS doubled to match the rise, at 0.18 um for the ff_cold solver
XMN1 y a m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN2 m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
