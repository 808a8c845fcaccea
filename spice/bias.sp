* OTA bias and VCMI
.subckt bias ibias vbp vbpc vbnc vbn vcmi vdd vss

* reference diode, wide-swing
* same Vgs as the OTA sinks and same density as the NMOS cascodes, so the mirrors see equal Vds
XMB1 nref ibias vss vss sky130_fd_pr__nfet_01v8 w=16.67 l=5.33 ad=4.8343 as=4.8343 pd=33.92 ps=33.92 nf=1
XMB1C ibias vbnc nref vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1

* filter vbn
* no DC current flows here; it keeps sink kickback off the reference
XRN ibias vbn vss sky130_fd_pr__res_high_po_0p35 l=17.5
XCN vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vbp branch, 2 uA
* 20 um long copies of the reference width: a narrow 4 um copy ran 6% low at ss_cold
XMB2 n2 ibias vss vss sky130_fd_pr__nfet_01v8 w=11.7 l=20 ad=3.393 as=3.393 pd=23.98 ps=23.98 nf=1
XMB2C vbp vbnc n2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XMBPC vbp vbpc p2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XMBP p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1

* vbpc branch, 2 uA
XMB4 n4 ibias vss vss sky130_fd_pr__nfet_01v8 w=11.7 l=20 ad=3.393 as=3.393 pd=23.98 ps=23.98 nf=1
XMB4C vbpc vbnc n4 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
* six times the source density: leaves the sources about 0.25 V
XMBD vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCPC vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vbnc branch, 2 uA
XMB5 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XMB5C vbnc vbpc p5 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
* weak diode: leaves the sinks about 0.25 V
XMB3 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XCNC vbnc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* start-up trickle
* The cascode gates of the reference and vbp branches hang on vbnc, which is
* fed from vbp, so a supply ramp leaves every branch off. This always-on
* device puts about 0.2 uA into vbnc, enough to lift it past threshold.
XMS vbnc vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* VCMI, 20 uA into 10 kOhm
* 10 kOhm pulls the summing nodes to VCMI within a few cycles of start-up;
* 100 kOhm let the top plates pump VCMI up to 0.41 V at ss_cold
XMB6 p6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58 nf=1
XMB6C vcmi vbpc p6 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1
XRC vcmi vss vss sky130_fd_pr__res_high_po_0p35 l=9.8
* decouple VCMI
* holds the top-plate charge of both integrators between refreshes
XCC vcmi vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends
