start-up of the whole modulator from a supply ramp
* Supply, references and bias current ramp up together in 5 us with the clock
* running. Both integrators' output common modes are read late in every P1
* and every P2 until the end of the run.
.include spice/integrator1.sp
.include spice/integrator2.sp
.include spice/flash.sp
.include spice/modulator.sp
.param period=488.28125n tramp=5u

* ramped supplies, references and bias current
Vdd vdds 0 pwl(0 0 {tramp} {vdd})
Rdd vdds vdd 0.5
Vrp vrps 0 pwl(0 0 {tramp} {vrefp})
Rrp vrps vrefp 5
Vrn vrns 0 pwl(0 0 {tramp} {vrefn})
Rrn vrns vrefn 5
Vcm vcms 0 pwl(0 0 {tramp} {vcm})
Rcm vcms vcm 5
Ib vdd ibias pwl(0 0 {tramp} 10u)
Rib vdd ibias 100meg

* clock following the supply
Vck craw 0 pulse(0 1 10n 2n 2n {period/2-2n} {period})
Bck clks 0 v=v(craw)*v(vdds)
Rck clks clk 100

* input at 0 V
Rip vcm vinp 100
Rin vcm vinn 100

* encoder reset, released one cycle after the ramp
Vrs rsts 0 pwl(0 0 5.7u 0 5.702u {vdd})
Rrs rsts rst_n 1k
Crs rst_n 0 20f

* input multiplexer in normal mode
Vmx mxs 0 0
Rzr mxs zero 1k
Rsw mxs swap 1k

* modulator
XM vinp vinn clk ibias vrefp vrefn vcm t1 t2 t3 t4 t5 t6 t7 t8
+ s1 s2 s3 s4 s5 s6 s7 s8 enc_clk zero swap vdd 0 modulator

* encoder through d_cosim
.model encoder_model d_cosim simulation="$ROOT/build/encoder/encoder_cosim.so" delay=0.5n
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model to_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=1n t_fall=1n
Ain [rst_n enc_clk t8 t7 t6 t5 t4 t3 t2 t1]
+ [rst_d clk_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d] to_logic
Aenc [rst_d clk_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d]
+ [code3_d code2_d code1_d code0_d s8_d s7_d s6_d s5_d s4_d s3_d s2_d s1_d] encoder_model
Aout [s8_d s7_d s6_d s5_d s4_d s3_d s2_d s1_d] [s8 s7 s6 s5 s4 s3 s2 s1] to_level

* bypass unchanged devices, checked against the step means at tt
.option bypass=1
.save v(vcms) v(xm.int1p) v(xm.int1n) v(xm.int2p) v(xm.int2n)
.control
set noaskquit
* keep the default time-step control, which XSPICE devices would tighten to trtol = 1
set xtrtol=7
* 114 cycles: the ramp and 104 cycles after it, past the 50 us of the row
tran 30.517578125n 55674.0625n
linearize v(vcms) v(xm.int1p) v(xm.int1n) v(xm.int2p) v(xm.int2n)
let cm1 = (v(xm.int1p) + v(xm.int1n))/2 - v(vcms)
let cm2 = (v(xm.int2p) + v(xm.int2n))/2 - v(vcms)

* sample late in each phase and find the last sample out of the window
let last = 0
let k = 0
while k < 114
  let late1 = 16*k + 7
  let late2 = 16*k + 15
  if abs(cm1[late1]) > 0.02 or abs(cm2[late1]) > 0.02 or abs(cm1[late2]) > 0.02 or abs(cm2[late2]) > 0.02
    let last = k + 1
  end
  let k = k + 1
end
if last > 113
  echo "startup: a common mode is still out of the window at the end of the run"
  let settle = 1000
else
  let tlast = time[16*last]
  let settle = (tlast - 5u)*1e6
  if settle < 0
    let settle = 0
  end
end
let cm1_end = 1e3*cm1[16*113 + 15]
let cm2_end = 1e3*cm2[16*113 + 15]
echo "cm1_end_mv = $&cm1_end"
echo "cm2_end_mv = $&cm2_end"

* steady common-mode error and ripple late in each phase over the last 8 cycles
let tail1 = vector(16)
let tail2 = vector(16)
let k = 0
while k < 16
  let index = 16*(106 + floor(k/2)) + 7 + 8*(k - 2*floor(k/2))
  let tail1[k] = cm1[index]
  let tail2[k] = cm2[index]
  let k = k + 1
end
let cm1_error_mv = 1e3*mean(tail1)
let cm2_error_mv = 1e3*mean(tail2)
let cm1_ripple_mv = 1e3*(vecmax(tail1) - vecmin(tail1))
let cm2_ripple_mv = 1e3*(vecmax(tail2) - vecmin(tail2))
echo "cm1_error_mv = $&cm1_error_mv"
echo "cm2_error_mv = $&cm2_error_mv"
echo "cm1_ripple_mv = $&cm1_ripple_mv"
echo "cm2_ripple_mv = $&cm2_ripple_mv"
echo "settle_us = $&settle"

* report the analysis time
rusage time
.endc
.end
