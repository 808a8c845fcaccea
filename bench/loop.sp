whole modulator with the encoder, input stepped through -0.5, 0 and +0.5 V
* 448 cycles: 16 to start, then 144 at each input. The encoder runs in
* Verilator through d_cosim between an adc_bridge on the flash outputs and a
* dac_bridge that feeds the transistor select buffers.
.include spice/integrator1.sp
.include spice/integrator2.sp
.include spice/flash.sp
.include spice/modulator.sp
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

* clock, cycle 0 starts at 10 ns
Vck clks 0 pulse(0 {vdd} 10n 2n 2n {period/2-2n} {period})
Rck clks clk 100

* differential input, changed a quarter period before cycles 160 and 304
Vip vips 0 pwl(0 0.55 78013n 0.55 78015n 0.8 148325n 0.8 148327n 1.05)
Vin vins 0 pwl(0 1.05 78013n 1.05 78015n 0.8 148325n 0.8 148327n 0.55)
Rip vips vinp 100
Rin vins vinn 100

* encoder reset, released during P2 of cycle 1
Vrs rsts 0 pwl(0 0 792n 0 794n {vdd})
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
.save v(vdd) v(xm.p1) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
.save v(xm.sel1) v(xm.sel2) v(xm.sel3) v(xm.sel4) v(xm.sel5) v(xm.sel6) v(xm.sel7) v(xm.sel8)
.save v(xm.int1p) v(xm.int1n) v(xm.int2p) v(xm.int2n) i(Vdd) i(Vrp) i(Vrn)
.control
set noaskquit
* keep the default time-step control, which XSPICE devices would tighten to trtol = 1
set xtrtol=7
* stop past the sample point of cycle 447 and before cycle 448 starts
tran 30.517578125n 218571.7n

* supply power over the run, references excluded
meas tran vsup avg v(vdd) from=0 to=218571.7n
meas tran isup avg i(Vdd) from=0 to=218571.7n
let power = -1e6*isup*vsup
echo "supply_power_uw = $&power"

* current drawn from each reference over each step's 128 cycles of codes
* Each window starts half a cycle early, in the gap before P2, so that the
* last one ends before the run does. The post script compares the three.
meas tran irp1 avg i(Vrp) from=15390.86n to=77890.86n
meas tran irn1 avg i(Vrn) from=15390.86n to=77890.86n
meas tran irp2 avg i(Vrp) from=85703.36n to=148203.36n
meas tran irn2 avg i(Vrn) from=85703.36n to=148203.36n
meas tran irp3 avg i(Vrp) from=156015.86n to=218515.86n
meas tran irn3 avg i(Vrn) from=156015.86n to=218515.86n
let vrefp_step1_ua = -1e6*irp1
let vrefn_step1_ua = -1e6*irn1
let vrefp_step2_ua = -1e6*irp2
let vrefn_step2_ua = -1e6*irn2
let vrefp_step3_ua = -1e6*irp3
let vrefn_step3_ua = -1e6*irn3
echo "vrefp_step1_ua = $&vrefp_step1_ua"
echo "vrefn_step1_ua = $&vrefn_step1_ua"
echo "vrefp_step2_ua = $&vrefp_step2_ua"
echo "vrefn_step2_ua = $&vrefn_step2_ua"
echo "vrefp_step3_ua = $&vrefp_step3_ua"
echo "vrefn_step3_ua = $&vrefn_step3_ua"

* write the logic levels on a grid of T/16 for the post script
linearize v(xm.p1) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(xm.sel1) v(xm.sel2) v(xm.sel3) v(xm.sel4) v(xm.sel5) v(xm.sel6) v(xm.sel7) v(xm.sel8)
let p1 = v(xm.p1)
let sel1 = v(xm.sel1)
let sel2 = v(xm.sel2)
let sel3 = v(xm.sel3)
let sel4 = v(xm.sel4)
let sel5 = v(xm.sel5)
let sel6 = v(xm.sel6)
let sel7 = v(xm.sel7)
let sel8 = v(xm.sel8)
set wr_singlescale
set wr_vecnames
wrdata loop_samples.txt p1 t1 t2 t3 t4 t5 t6 t7 t8 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8

* report the analysis time
rusage time
.endc
.end
