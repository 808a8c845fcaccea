first integrator settling after a full-scale step
* Input at +full scale while DAC1 holds code -4, so U - V = 2 V. The measured P2
* is held for 2.5 periods, so the settled value is read from the circuit itself.
.include spice/integrator1.sp
.include spice/integrator2.sp
.param period=488.28125n warm=20
* Even from the common modes below, 10 and 16 warm periods left the kick
* depth at ss_cold 24 and 12 mV short of its settled value.
.param tstep={10n + warm*period}
* The control section takes its times from tstep, so a copy may set warm apart.
.csparam tstep={tstep}

* supplies and references behind their source impedance
Vdd vdds 0 {vdd}
Rdd vdds vdd 0.5
Vrp vrps 0 {vrefp}
Rrp vrps vrefp 5
Vrn vrns 0 {vrefn}
Rrn vrns vrefn 5
Vcm vcms 0 {vcm}
Rcm vcms vcm 5
Ib vdd ibias 10u
Rib vdd ibias 100meg

* clock, with the high half of the two periods after the step removed
Vck craw 0 pulse(0 {vdd} 10n 2n 2n {period/2-2n} {period})
Vgt gate 0 pwl(0 1 {tstep+period} 1 {tstep+period+1n} 0 {tstep+3*period} 0 {tstep+3*period+1n} 1)
Bck clks 0 v=v(craw)*v(gate)
Rck clks clk 100

* input stepped to +full scale during the preceding P2
Vip vips 0 pwl(0 {vcm} {tstep-period/4} {vcm} {tstep-period/4+2n} {vrefp})
Vin vins 0 pwl(0 {vcm} {tstep-period/4} {vcm} {tstep-period/4+2n} {vrefn})
Rip vips vinp 100
Rin vins vinn 100

* DAC1 at code 0 until the step cycle's P1, then code -4
Vhi hi 0 {vdd}
Vlo lo 0 0
Vsl sels 0 pwl(0 {vdd} {tstep+period/4} {vdd} {tstep+period/4+2n} 0)
Rs1 sels s1 100
Rs2 sels s2 100
Rs3 sels s3 100
Rs4 sels s4 100

* circuit
XCK clk p1 p1b p1d p1db p2 p2b p2d p2db latch enc_clk vdd 0 clkgen
XB ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
XI1 vinp vinn int1p int1n s1 s2 s3 s4 lo lo lo lo lo lo vcmi vcm vrefp vrefn
+ p1 p1b p1d p1db p2 p2b p2d p2db vbp vbpc vbnc vbn vdd 0 integrator1
XI2 int1p int1n int2p int2n hi hi hi hi lo lo lo lo vcmi vcm vrefp vrefn
+ p1 p1b p1d p1db p2 p2b p2d p2db vbp vbpc vbnc vbn vdd 0 integrator2

* start near the steady common modes
* The cmfb and summing nodes have no DC path, so without these the operating
* point leaves them where leakage puts them, and they take over 20 cycles to
* recover.
.ic v(int1p)={vcm} v(int1n)={vcm} v(int2p)={vcm} v(int2n)={vcm}
.ic v(xi1.cmfb)=0.7 v(xi2.cmfb)=0.7
.ic v(xi1.sump)=0.2 v(xi1.sumn)=0.2 v(xi2.sump)=0.2 v(xi2.sumn)=0.2

.save v(int1p) v(int1n) v(p2) v(vdd) v(vcmi)
.save v(xi1.xn.topp) v(xi1.xn.topn) v(xi1.sump) v(xi1.sumn)
.control
* stop 1100 ns into the stretched P2, which starts half a period after tstep
let tstop = tstep + 1344.063n
tran 1n $&tstop
let vd = v(int1p) - v(int1n)
meas tran vsup find v(vdd) at=1u
let half = vsup/2

* find the start of the stretched P2 and the settled value
let td_step = tstep + 121.563n
meas tran tp2 when v(p2)=half rise=1 td=$&td_step
let tbefore = tp2 - 2n
let tfinal = tp2 + 1000n
meas tran v0 find vd at=$&tbefore
meas tran vf find vd at=$&tfinal
let tol = 5e-4*abs(vf - v0)
let err = abs(vd - vf) - tol
meas tran tset when err=0 fall=last
let settle = (tset - tp2)*1e9
let stepv = vf - v0
echo "step_v = $&stepv"
echo "settle_time_ns = $&settle"

* error left when a normal P2 would end, for the model
let td_before = tstep - 358.437n
meas tran p2_width trig v(p2) val=$&half rise=1 td=$&td_before targ v(p2) val=$&half fall=1 td=$&td_before
let tend = tp2 + p2_width
meas tran vend find vd at=$&tend
let settle_error_ppm = 1e6*abs(vend - vf)/abs(stepv)
let p2_width_ns = 1e9*p2_width
echo "p2_width_ns = $&p2_width_ns"
echo "settle_error_ppm = $&settle_error_ppm"

* depth of the summing-node kick below ground during the step's P2
let kick_from = tp2 - 5n
let kick_to = tp2 + 200n
meas tran topp_min min v(xi1.xn.topp) from=$&kick_from to=$&kick_to
meas tran topn_min min v(xi1.xn.topn) from=$&kick_from to=$&kick_to
meas tran sump_min min v(xi1.sump) from=$&kick_from to=$&kick_to
meas tran sumn_min min v(xi1.sumn) from=$&kick_from to=$&kick_to
meas tran vcmi_step find v(vcmi) at=$&tbefore
let top_min = topp_min + (topn_min - topp_min)*(topn_min lt topp_min)
let sum_min = sump_min + (sumn_min - sump_min)*(sumn_min lt sump_min)
let top_plate_min_mv = 1e3*top_min
let summing_node_min_mv = 1e3*sum_min
let vcmi_mv = 1e3*vcmi_step
echo "top_plate_min_mv = $&top_plate_min_mv"
echo "summing_node_min_mv = $&summing_node_min_mv"
echo "vcmi_mv = $&vcmi_mv"

* report the analysis time
rusage time
.endc
.end
