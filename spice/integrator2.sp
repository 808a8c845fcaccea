* second integrator
.subckt integrator2 inp inn outp outn t1 t2 t3 t4 t5 t6 t7 t8 vcmi vcm vrefp vrefn
+ p1 p1b p1d p1db p2 p2b p2d p2db vbp vbpc vbnc vbn vdd vss
XN inp inn sump sumn outp outn cmfb t1 t2 t3 t4 t5 t6 t7 t8 vcmi vcm vrefp vrefn
+ p1 p1b p1d p1db p2 p2b p2d p2db vbn vdd vss integrator2_network
XA sumn sump outp outn cmfb vbp vbpc vbnc vbn vdd vss ota2
.ends

* switches, capacitors and common-mode feedback around the second OTA
* The stability benches break the loop between this network and the OTA.
.subckt integrator2_network inp inn sump sumn outp outn cmfb t1 t2 t3 t4 t5 t6 t7 t8 vcmi vcm vrefp vrefn
+ p1 p1b p1d p1db p2 p2b p2d p2db vbn vdd vss

* Cs2, 16 units of Cu2 a side, samples the first integrator during P2
* 3.80 um square unit: (w + dw)^2 * 2 fF/um^2 = 31.25 fF
XCSp topp sp sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80 m=16 mult=16
XCSn topn sn sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80 m=16 mult=16
* 4/4: 4.8 kOhm at worst at ss_cold over the first integrator's swing, about 3 ns with XTI and Cs2
XSIp inp sp p2d p2db vdd vss tgate wn=4 wp=4
XSIn inn sn p2d p2db vdd vss tgate wn=4 wp=4
* 4/4 at VCM: in series with Cs2 in the P1 loop, a pole near 50 MHz at ss_cold, above the crossover
XSCp sp vcm p1d p1db vdd vss tgate wn=4 wp=4
XSCn sn vcm p1d p1db vdd vss tgate wn=4 wp=4
* 4/1: the NMOS alone conducts near VCMI, about 0.9 kOhm at ss_cold, and the PMOS is off there
XTIp topp vcmi p2 p2b vdd vss tgate wn=4 wp=1
XTIn topn vcmi p2 p2b vdd vss tgate wn=4 wp=1
XTSp topp sump p1 p1b vdd vss tgate wn=4 wp=1
XTSn topn sumn p1 p1b vdd vss tgate wn=4 wp=1

* DAC2, one unit a side an element, driven by the flash on P1D
XDP1 topp bp1 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XDN1 topn bn1 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XDP2 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XDN2 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XDP3 topp bp3 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XDN3 topn bn3 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XDP4 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XDN4 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XDP5 topp bp5 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XDN5 topn bn5 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XDP6 topp bp6 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XDN6 topn bn6 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XDP7 topp bp7 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XDN7 topn bn7 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XDP8 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XDN8 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XE1 bp1 bn1 t1 p1d p2d vrefp vrefn vcm vdd vss dac_switch
XE2 bp2 bn2 t2 p1d p2d vrefp vrefn vcm vdd vss dac_switch
XE3 bp3 bn3 t3 p1d p2d vrefp vrefn vcm vdd vss dac_switch
XE4 bp4 bn4 t4 p1d p2d vrefp vrefn vcm vdd vss dac_switch
XE5 bp5 bn5 t5 p1d p2d vrefp vrefn vcm vdd vss dac_switch
XE6 bp6 bn6 t6 p1d p2d vrefp vrefn vcm vdd vss dac_switch
XE7 bp7 bn7 t7 p1d p2d vrefp vrefn vcm vdd vss dac_switch
XE8 bp8 bn8 t8 p1d p2d vrefp vrefn vcm vdd vss dac_switch

* Cf2, 8 units of Cu2 a side
XCFp sump outp sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80 m=8 mult=8
XCFn sumn outn sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80 m=8 mult=8

* common-mode feedback
* Sense caps of about 250 fF (sc = 11 um) against about 1.4 pF of sink gate on
* cmfb: 125 fF let the late common mode drift past 20 mV at tt and ff_cold,
* and 500 fF slowed the P1 crossover. Refresh caps of about 500 fF
* (sr = 15.66 um) load the outputs only in P2, while the integrator holds,
* and cut a common-mode error to a third a cycle.
* 1 um switches: 19 kOhm and 1.2 ns at ss_cold, least injection.
XC outp outn cmfb vcm vbn p2 p2b p1 p1b vdd vss cmfb sc=11 sr=15.66 wsw=1

* estimated wire loads
Cw1 sump vss 20f
Cw2 sumn vss 20f
Cw3 outp vss 30f
Cw4 outn vss 30f
.ends
