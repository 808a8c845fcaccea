* first integrator
.subckt integrator1 vinp vinn outp outn sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 zero swap
+ vcmi vcm vrefp vrefn p1 p1b p1d p1db p2 p2b p2d p2db vbp vbpc vbnc vbn vdd vss
XN vinp vinn sump sumn outp outn cmfb sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 zero swap
+ vcmi vcm vrefp vrefn p1 p1b p1d p1db p2 p2b p2d p2db vbn vdd vss integrator1_network
XA sumn sump outp outn cmfb vbp vbpc vbnc vbn vdd vss ota
.ends

* switches, capacitors and common-mode feedback around the first OTA
* The stability and noise benches break the loop between this network and the OTA.
.subckt integrator1_network vinp vinn sump sumn outp outn cmfb sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ zero swap vcmi vcm vrefp vrefn p1 p1b p1d p1db p2 p2b p2d p2db vbn vdd vss

* Cs1 and DAC1 units
XARR topp topn bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 sp sn vss dac_array

* input sampling on P1D, normal or swapped, bottom plates to VCM on P2D
* In zero mode the VCM switches stay closed and no input switch closes.
XMX zero swap p1d p2d p2db in inb sw swb cm cmb vdd vss mux_logic
XSIp vinp sp in inb vdd vss tgate wn=8 wp=8
XSIn vinn sn in inb vdd vss tgate wn=8 wp=8
XSWp vinn sp sw swb vdd vss tgate wn=8 wp=8
XSWn vinp sn sw swb vdd vss tgate wn=8 wp=8
* 16 um: about 1 kOhm at ss_cold, 2 ns with Cs1 inside the settling budget
XSCp sp vcm cm cmb vdd vss tgate wn=16 wp=16
XSCn sn vcm cm cmb vdd vss tgate wn=16 wp=16

* top plates to VCMI on P1, to the summing nodes on P2
XTIp topp vcmi p1 p1b vdd vss tgate wn=8 wp=1
XTIn topn vcmi p1 p1b vdd vss tgate wn=8 wp=1
XTSp topp sump p2 p2b vdd vss tgate wn=16 wp=1
XTSn topn sumn p2 p2b vdd vss tgate wn=16 wp=1

* DAC1 elements: on the references during P2D, discharged during P1D
XE1 bp1 bn1 sel1 p2d p1d vrefp vrefn vcm vdd vss dac_switch
XE2 bp2 bn2 sel2 p2d p1d vrefp vrefn vcm vdd vss dac_switch
XE3 bp3 bn3 sel3 p2d p1d vrefp vrefn vcm vdd vss dac_switch
XE4 bp4 bn4 sel4 p2d p1d vrefp vrefn vcm vdd vss dac_switch
XE5 bp5 bn5 sel5 p2d p1d vrefp vrefn vcm vdd vss dac_switch
XE6 bp6 bn6 sel6 p2d p1d vrefp vrefn vcm vdd vss dac_switch
XE7 bp7 bn7 sel7 p2d p1d vrefp vrefn vcm vdd vss dac_switch
XE8 bp8 bn8 sel8 p2d p1d vrefp vrefn vcm vdd vss dac_switch

* Cf1, 32 units of Cu1 a side
XCFp sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=32 mult=32
XCFn sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=32 mult=32

* common-mode feedback
XC outp outn cmfb vcm vbn p1 p1b p2 p2b vdd vss cmfb

* estimated wire loads
Cw1 sump vss 60f
Cw2 sumn vss 60f
Cw3 outp vss 40f
Cw4 outn vss 40f
.ends
