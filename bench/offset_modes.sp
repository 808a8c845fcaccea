first integrator offset in normal, swap and zero mode
.include spice/integrator1.sp
.include spice/integrator2.sp
.param period=488.28125n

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
Vck clks 0 pulse(0 {vdd} 10n 2n 2n {period/2-2n} {period})
Rck clks clk 100

* input at VCM to cycle 9, then -0.5 V in normal and +0.5 V in swap cycles
* Each change comes in the middle of P2, a quarter period before its cycle.
Vip vips 0 pwl(0 {vcm} {10n+9.75*period} {vcm} {10n+9.75*period+2n} {vcm-0.25} {10n+10.75*period} {vcm-0.25}
+ {10n+10.75*period+2n} {vcm+0.25} {10n+11.75*period} {vcm+0.25}
+ {10n+11.75*period+2n} {vcm-0.25} {10n+12.75*period} {vcm-0.25}
+ {10n+12.75*period+2n} {vcm+0.25} {10n+13.75*period} {vcm+0.25}
+ {10n+13.75*period+2n} {vcm-0.25} {10n+14.75*period} {vcm-0.25}
+ {10n+14.75*period+2n} {vcm+0.25} {10n+15.75*period} {vcm+0.25}
+ {10n+15.75*period+2n} {vcm-0.25} {10n+16.75*period} {vcm-0.25}
+ {10n+16.75*period+2n} {vcm+0.25} {10n+17.75*period} {vcm+0.25}
+ {10n+17.75*period+2n} {vcm-0.25})
Vin vins 0 pwl(0 {vcm} {10n+9.75*period} {vcm} {10n+9.75*period+2n} {vcm+0.25} {10n+10.75*period} {vcm+0.25}
+ {10n+10.75*period+2n} {vcm-0.25} {10n+11.75*period} {vcm-0.25}
+ {10n+11.75*period+2n} {vcm+0.25} {10n+12.75*period} {vcm+0.25}
+ {10n+12.75*period+2n} {vcm-0.25} {10n+13.75*period} {vcm-0.25}
+ {10n+13.75*period+2n} {vcm+0.25} {10n+14.75*period} {vcm+0.25}
+ {10n+14.75*period+2n} {vcm-0.25} {10n+15.75*period} {vcm-0.25}
+ {10n+15.75*period+2n} {vcm+0.25} {10n+16.75*period} {vcm+0.25}
+ {10n+16.75*period+2n} {vcm-0.25} {10n+17.75*period} {vcm-0.25}
+ {10n+17.75*period+2n} {vcm+0.25})
Rip vips vinp 100
Rin vins vinn 100

* zero in the even cycles 2 to 8, swap in the odd cycles 11 to 17
* Each mode change ends 1 ns before CLK falls, before P1 opens the top plates
* and earlier than ENC_CLK, so every cycle shows whether the gating holds the
* mode until the previous sample is taken.
Vzr zrs 0 pwl(0 0 {10n+1.5*period-3n} 0 {10n+1.5*period-1n} {vdd} {10n+2.5*period-3n} {vdd}
+ {10n+2.5*period-1n} 0 {10n+3.5*period-3n} 0
+ {10n+3.5*period-1n} {vdd} {10n+4.5*period-3n} {vdd}
+ {10n+4.5*period-1n} 0 {10n+5.5*period-3n} 0
+ {10n+5.5*period-1n} {vdd} {10n+6.5*period-3n} {vdd}
+ {10n+6.5*period-1n} 0 {10n+7.5*period-3n} 0
+ {10n+7.5*period-1n} {vdd} {10n+8.5*period-3n} {vdd}
+ {10n+8.5*period-1n} 0)
Vsw sws 0 pwl(0 0 {10n+10.5*period-3n} 0 {10n+10.5*period-1n} {vdd} {10n+11.5*period-3n} {vdd}
+ {10n+11.5*period-1n} 0 {10n+12.5*period-3n} 0
+ {10n+12.5*period-1n} {vdd} {10n+13.5*period-3n} {vdd}
+ {10n+13.5*period-1n} 0 {10n+14.5*period-3n} 0
+ {10n+14.5*period-1n} {vdd} {10n+15.5*period-3n} {vdd}
+ {10n+15.5*period-1n} 0 {10n+16.5*period-3n} 0
+ {10n+16.5*period-1n} {vdd} {10n+17.5*period-3n} {vdd}
+ {10n+17.5*period-1n} 0)
Rzr zrs zero 1k
Rsw sws swap 1k

* DAC code 0 to cycle 9, then -2, changed in the middle of P1 of cycle 10
* The drawn array's odd elements are 0.04% smaller than its even ones, so
* each code holds as many odd as even elements high. Otherwise a static code
* reads up to 200 uV.
Vsa sas 0 pwl(0 {vdd} {10n+10.25*period} {vdd} {10n+10.25*period+2n} 0)
Vsc scs 0 pwl(0 0 {10n+10.25*period} 0 {10n+10.25*period+2n} {vdd})
Rs1 sas s1 100
Rs2 sas s2 100
Rs3 sas s3 100
Rs4 sas s4 100
Rs5 lo s5 100
Rs6 lo s6 100
Rs7 scs s7 100
Rs8 scs s8 100
Vhi hi 0 {vdd}
Vlo lo 0 0

* circuit
XCK clk p1 p1b p1d p1db p2 p2b p2d p2db latch enc_clk vdd 0 clkgen
XB ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
XI1 vinp vinn int1p int1n s1 s2 s3 s4 s5 s6 s7 s8 zero swap vcmi vcm vrefp vrefn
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

* At the default reltol of 1e-3 the drift at +-0.5 V is off by about 540 uV,
* against 3 uV between 1e-4 and 1e-5.
.option reltol=1e-4
.save v(int1p) v(int1n) v(p1) v(p1b) v(p2) v(vdd)
.save v(xi1.xn.in) v(xi1.xn.inb) v(xi1.xn.sw) v(xi1.xn.swb) v(xi1.xn.cm) v(xi1.xn.cmb)
.control
let period = 488.28125e-9
tran 5n 9.311575e-06
let vd = v(int1p) - v(int1n)
meas tran vsup find v(vdd) at=1u
let half = vsup/2
let low = 0.2*vsup
let high = 0.8*vsup

* output step of each cycle, read at the end of its P2
* Zero and normal mode alternate in cycles 2 to 9 with the input at VCM,
* and swap at +0.5 V with normal at -0.5 V in cycles 11 to 18, so that a slow
* drift of the integrator moves both modes of a pair alike.
let td = 10e-9 + 1.7*period
meas tran ta when v(p2)=half fall=1 td=$&td
let td = 10e-9 + 10.7*period
meas tran tb when v(p2)=half fall=1 td=$&td
let zero_sum = 0
let normal_sum = 0
let swap_sum = 0
let minus_sum = 0
let tread = ta - 3n
meas tran vprev find vd at=$&tread
let k = 1
while k le 8
  let tread = ta - 3n + k*period
  meas tran vnow find vd at=$&tread
  let odd = k - 2*floor(k/2)
  let zero_sum = zero_sum + odd*(vnow - vprev)
  let normal_sum = normal_sum + (1 - odd)*(vnow - vprev)
  let vprev = vnow
  let k = k + 1
end
let tread = tb - 3n
meas tran vprev find vd at=$&tread
let k = 1
while k le 8
  let tread = tb - 3n + k*period
  meas tran vnow find vd at=$&tread
  let odd = k - 2*floor(k/2)
  let swap_sum = swap_sum + odd*(vnow - vprev)
  let minus_sum = minus_sum + (1 - odd)*(vnow - vprev)
  let vprev = vnow
  let k = k + 1
end

* drift per cycle referred to the input, c1 = 1/4
let normal_drift = 1e6*normal_sum/4/0.25
let zero_drift = 1e6*zero_sum/4/0.25
let minus_drift = 1e6*minus_sum/4/0.25
let swap_drift = 1e6*swap_sum/4/0.25
let zero_offset = zero_drift - normal_drift
let swap_offset = swap_drift - minus_drift
echo "normal_drift_uv = $&normal_drift"
echo "zero_drift_uv = $&zero_drift"
echo "normal_m500_drift_uv = $&minus_drift"
echo "swap_p500_drift_uv = $&swap_drift"
echo "zero_offset_uv = $&zero_offset"
echo "swap_offset_uv = $&swap_offset"

* top plate open before the input switch starts to open, cycles 12 and 13
* A switch counts as off with its NMOS gate below 20% and its PMOS gate
* above 80% of the supply, and as closing once either passes the other mark.
let td = 10e-9 + 12.25*period
meas tran np1a when v(p1)=low fall=1 td=$&td
meas tran np1b when v(p1b)=high rise=1 td=$&td
meas tran nina when v(xi1.xn.in)=high fall=1 td=$&td
meas tran ninb when v(xi1.xn.inb)=low rise=1 td=$&td
let lead = 1e9*(nina + (ninb - nina)*(ninb lt nina) - np1a - (np1b - np1a)*(np1b gt np1a))
echo "sample_lead_ns = $&lead"
let td = 10e-9 + 13.25*period
meas tran sp1a when v(p1)=low fall=1 td=$&td
meas tran sp1b when v(p1b)=high rise=1 td=$&td
meas tran swa when v(xi1.xn.sw)=high fall=1 td=$&td
meas tran swb when v(xi1.xn.swb)=low rise=1 td=$&td
let lead = 1e9*(swa + (swb - swa)*(swb lt swa) - sp1a - (sp1b - sp1a)*(sp1b gt sp1a))
echo "sample_lead_ns = $&lead"

* input switches and VCM switches never closed together, cycles 12 to 14
let td = 10e-9 + 12.25*period
meas tran nio1 when v(xi1.xn.in)=low fall=1 td=$&td
meas tran nio2 when v(xi1.xn.inb)=high rise=1 td=$&td
meas tran nci1 when v(xi1.xn.cm)=low rise=1 td=$&td
meas tran nci2 when v(xi1.xn.cmb)=high fall=1 td=$&td
let gap = 1e9*(nci1 + (nci2 - nci1)*(nci2 lt nci1) - nio1 - (nio2 - nio1)*(nio2 gt nio1))
echo "mux_gap_ns = $&gap"
meas tran nco1 when v(xi1.xn.cm)=low fall=1 td=$&td
meas tran nco2 when v(xi1.xn.cmb)=high rise=1 td=$&td
meas tran swi1 when v(xi1.xn.sw)=low rise=1 td=$&td
meas tran swi2 when v(xi1.xn.swb)=high fall=1 td=$&td
let gap = 1e9*(swi1 + (swi2 - swi1)*(swi2 lt swi1) - nco1 - (nco2 - nco1)*(nco2 gt nco1))
echo "mux_gap_ns = $&gap"
let td = 10e-9 + 13.25*period
meas tran swo1 when v(xi1.xn.sw)=low fall=1 td=$&td
meas tran swo2 when v(xi1.xn.swb)=high rise=1 td=$&td
meas tran sci1 when v(xi1.xn.cm)=low rise=1 td=$&td
meas tran sci2 when v(xi1.xn.cmb)=high fall=1 td=$&td
let gap = 1e9*(sci1 + (sci2 - sci1)*(sci2 lt sci1) - swo1 - (swo2 - swo1)*(swo2 gt swo1))
echo "mux_gap_ns = $&gap"
meas tran sco1 when v(xi1.xn.cm)=low fall=1 td=$&td
meas tran sco2 when v(xi1.xn.cmb)=high rise=1 td=$&td
meas tran nii1 when v(xi1.xn.in)=low rise=1 td=$&td
meas tran nii2 when v(xi1.xn.inb)=high fall=1 td=$&td
let gap = 1e9*(nii1 + (nii2 - nii1)*(nii2 lt nii1) - sco1 - (sco2 - sco1)*(sco2 gt sco1))
echo "mux_gap_ns = $&gap"

* zero mode: input switches held open and VCM switches closed, cycle 6
let wstart = 10e-9 + 6*period
let wend = 10e-9 + 7*period
meas tran zin max v(xi1.xn.in) from=$&wstart to=$&wend
meas tran zinb min v(xi1.xn.inb) from=$&wstart to=$&wend
meas tran zsw max v(xi1.xn.sw) from=$&wstart to=$&wend
meas tran zswb min v(xi1.xn.swb) from=$&wstart to=$&wend
meas tran zcm min v(xi1.xn.cm) from=$&wstart to=$&wend
meas tran zcmb max v(xi1.xn.cmb) from=$&wstart to=$&wend
let worst = zin
let other = vsup - zinb
let worst = worst + (other - worst)*(other gt worst)
let other = zsw
let worst = worst + (other - worst)*(other gt worst)
let other = vsup - zswb
let worst = worst + (other - worst)*(other gt worst)
let other = vsup - zcm
let worst = worst + (other - worst)*(other gt worst)
let other = zcmb
let worst = worst + (other - worst)*(other gt worst)
let zero_gate_error = 100*worst/vsup
echo "zero_gate_error_pct = $&zero_gate_error"

* report the analysis time
rusage time
.endc
.end
