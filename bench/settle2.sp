second integrator settling after a full-scale step
.include spice/integrator1.sp
.include spice/integrator2.sp
.include spice/flash.sp
.param period=488.28125n warm=12
.param tstep={10n + warm*period}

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

* reference clock, the same but with the P1 after the step held for 3.5 periods
Vhd hold 0 pwl(0 0 {tstep+3.25*period} 0 {tstep+3.25*period+1n} 1 {tstep+6.25*period} 1 {tstep+6.25*period+1n} 0)
Bckr clkrs 0 v=max(v(craw)*v(gate), {vdd}*v(hold))
Rckr clkrs clkr 100

* input at +full scale for the step cycle alone
Vip vips 0 pwl(0 {vcm} {tstep-period/4} {vcm} {tstep-period/4+2n} {vrefp} {tstep+2.75*period} {vrefp} {tstep+2.75*period+2n} {vcm})
Vin vins 0 pwl(0 {vcm} {tstep-period/4} {vcm} {tstep-period/4+2n} {vrefn} {tstep+2.75*period} {vrefn} {tstep+2.75*period+2n} {vcm})
Rip vips vinp 100
Rin vins vinn 100

* DAC1 at code -4 for the step cycle alone
Vhi hi 0 {vdd}
Vlo lo 0 0
Vsl sels 0 pwl(0 {vdd} {tstep+period/4} {vdd} {tstep+period/4+2n} 0 {tstep+3.25*period} 0 {tstep+3.25*period+2n} {vdd})
Rs1 sels s1 100
Rs2 sels s2 100
Rs3 sels s3 100
Rs4 sels s4 100

* DAC2 at code +2 for the P1 of cycle 4, then at code 0
* This takes the second integrator to -0.5 V, so that the 1 V step ends at
* +0.5 V, inside its swing at every corner.
Vtp tps 0 pwl(0 0 {10n+3.75*period} 0 {10n+3.75*period+2n} {vdd} {10n+4.75*period} {vdd} {10n+4.75*period+2n} 0)
Rt5 tps t5 100
Rt6 tps t6 100

* circuit as in the modulator
XCK clk p1 p1b p1d p1db p2 p2b p2d p2db latch enc_clk vdd 0 clkgen
XB ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
XI1 vinp vinn int1p int1n s1 s2 s3 s4 lo lo lo lo lo lo vcmi vcm vrefp vrefn
+ p1 p1b p1d p1db p2 p2b p2d p2db vbp vbpc vbnc vbn vdd 0 integrator1
XI2 int1p int1n int2p int2n hi hi hi hi t5 t6 lo lo vcmi vcm vrefp vrefn
+ p1 p1b p1d p1db p2 p2b p2d p2db vbp vbpc vbnc vbn vdd 0 integrator2
XF int2p int2n vrefp vrefn latch q1 q2 q3 q4 q5 q6 q7 q8 vdd 0 flash

* reference copy of the second integrator on its own clock generator
* It samples the same first-integrator output in the stretched P2 and then
* integrates for 3.5 periods, so its output at the end of that P1 is the
* fully settled value. Its Cs2 adds to the first integrator's load, which the
* stretched P2 leaves settled.
XCKR clkr r1 r1b r1d r1db r2 r2b r2d r2db rlatch renc_clk vdd 0 clkgen
XR2 int1p int1n refp refn hi hi hi hi t5 t6 lo lo vcmi vcm vrefp vrefn
+ r1 r1b r1d r1db r2 r2b r2d r2db vbp vbpc vbnc vbn vdd 0 integrator2

* start near the steady common modes
* The cmfb and summing nodes have no DC path, so the operating point leaves the
* common-mode loops where leakage puts them, with the outputs near ground, and
* at ss_cold they take more than 12 periods to recover. vbn and VCMI are within
* 35 mV of these values at every corner.
.ic v(int1p)={vcm} v(int1n)={vcm} v(int2p)={vcm} v(int2n)={vcm} v(refp)={vcm} v(refn)={vcm}
.ic v(xi1.cmfb)=0.7 v(xi2.cmfb)=0.7 v(xr2.cmfb)=0.7
.ic v(xi1.sump)=0.2 v(xi1.sumn)=0.2 v(xi2.sump)=0.2 v(xi2.sumn)=0.2 v(xr2.sump)=0.2 v(xr2.sumn)=0.2

.save v(int1p) v(int1n) v(int2p) v(int2n) v(refp) v(refn) v(p1) v(r1) v(latch) v(vdd) v(vcm)
.control
* stop just after the reference P1, which ends near 9045 ns
tran 1n 9071n
let vout = v(int2p) - v(int2n)
let vref = v(refp) - v(refn)
meas tran vsup find v(vdd) at=1u
let half = vsup/2

* output before the step, at the end of P1 and when the flash latches
* Each is read 1 ns before its edge, because the switches and the comparators
* kick the output within the edge.
meas tran tp1 when v(p1)=half rise=1 td=7300n
meas tran tp1_end when v(p1)=half fall=1 td=7300n
meas tran tlatch when v(latch)=half rise=1 td=7500n
let tbefore = tp1 - 1n
let tp1_read = tp1_end - 1n
let tlatch_read = tlatch - 1n
meas tran v0 find vout at=$&tbefore
meas tran vp1 find vout at=$&tp1_read
meas tran vp2 find vout at=$&tlatch_read

* settled value from the reference copy
meas tran tr1_end when v(r1)=half fall=1 td=7300n
let tr1_read = tr1_end - 1n
meas tran vr find vref at=$&tr1_read
let ref_p1_ns = 1e9*(tr1_end - tp1)
echo "ref_p1_ns = $&ref_p1_ns"
if ref_p1_ns < 1500
  echo "Error: settle2 found the reference P1 not held"
end
let stepv = vr - v0
let error_ppm = 1e6*abs(vp2 - vr)/abs(stepv)
let p1_error_ppm = 1e6*abs(vp1 - vr)/abs(stepv)
let p2_move_mv = 1e3*(vp2 - vp1)
echo "vout_before_v = $&v0"
echo "step_v = $&stepv"
echo "vout_p1_v = $&vp1"
echo "vout_p2_v = $&vp2"
echo "vout_ref_v = $&vr"
echo "p2_move_mv = $&p2_move_mv"
echo "p1_error_ppm = $&p1_error_ppm"
echo "error_ppm = $&error_ppm"

* common-mode error and ripple late in each phase over the 8 cycles before
* the step, at the instants that the start-up bench reads
let cm1 = (v(int1p) + v(int1n))/2 - v(vcm)
let cm2 = (v(int2p) + v(int2n))/2 - v(vcm)
let late = vector(16)
let late1 = vector(16)
let late2 = vector(16)
let k = 0
while k < 16
  let late[k] = (4 + floor(k/2))*488.28125n + (7 + 8*(k - 2*floor(k/2)))*30.517578125n
  let tk = late[k]
  meas tran cm1_at find cm1 at=$&tk
  meas tran cm2_at find cm2 at=$&tk
  let late1[k] = cm1_at
  let late2[k] = cm2_at
  let k = k + 1
end
let cm1_error_mv = 1e3*mean(late1)
let cm2_error_mv = 1e3*mean(late2)
let cm1_ripple_mv = 1e3*(vecmax(late1) - vecmin(late1))
let cm2_ripple_mv = 1e3*(vecmax(late2) - vecmin(late2))
echo "cm1_error_mv = $&cm1_error_mv"
echo "cm2_error_mv = $&cm2_error_mv"
echo "cm1_ripple_mv = $&cm1_ripple_mv"
echo "cm2_ripple_mv = $&cm2_ripple_mv"

* report the analysis time
rusage time
.endc
.end
