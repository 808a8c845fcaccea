flash thresholds only
.include spice/flash.sp
.param per = 488.28125n

* supply and references
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vrefp vrefp_source 0 {vrefp}
Rrefp vrefp_source vrefp 10
Vrefn vrefn_source 0 {vrefn}
Rrefn vrefn_source vrefn 10

* latch clock, evaluating in the second half of each cycle
Vlatch latch_source 0 PULSE(0 {vdd} {per/2} 2n 2n {per/2-2n} {per})
Rlatch latch_source latch 100

* one slow ramp from -0.5 V to +0.5 V, 4 mV a cycle after a cycle to settle
Vramp diff 0 PWL(0 -0.5 {per} -0.5 {per + 250*per} 0.5)

* force short steps through each decision
* The default step control strides over the regeneration and misjudges decisions by tens
* of mV. A PWL corner every 0.1 ns for 6 ns after each latch rise keeps the steps short
* there and leaves the rest of the cycle coarse.
Vguide guide 0 PWL(0 0 {per/2-1n} 0
+ {per/2+0.0n} 0 {per/2+0.1n} 1m {per/2+0.2n} 0 {per/2+0.3n} 1m {per/2+0.4n} 0 {per/2+0.5n} 1m {per/2+0.6n} 0 {per/2+0.7n} 1m
+ {per/2+0.8n} 0 {per/2+0.9n} 1m {per/2+1.0n} 0 {per/2+1.1n} 1m {per/2+1.2n} 0 {per/2+1.3n} 1m {per/2+1.4n} 0 {per/2+1.5n} 1m
+ {per/2+1.6n} 0 {per/2+1.7n} 1m {per/2+1.8n} 0 {per/2+1.9n} 1m {per/2+2.0n} 0 {per/2+2.1n} 1m {per/2+2.2n} 0 {per/2+2.3n} 1m
+ {per/2+2.4n} 0 {per/2+2.5n} 1m {per/2+2.6n} 0 {per/2+2.7n} 1m {per/2+2.8n} 0 {per/2+2.9n} 1m {per/2+3.0n} 0 {per/2+3.1n} 1m
+ {per/2+3.2n} 0 {per/2+3.3n} 1m {per/2+3.4n} 0 {per/2+3.5n} 1m {per/2+3.6n} 0 {per/2+3.7n} 1m {per/2+3.8n} 0 {per/2+3.9n} 1m
+ {per/2+4.0n} 0 {per/2+4.1n} 1m {per/2+4.2n} 0 {per/2+4.3n} 1m {per/2+4.4n} 0 {per/2+4.5n} 1m {per/2+4.6n} 0 {per/2+4.7n} 1m
+ {per/2+4.8n} 0 {per/2+4.9n} 1m {per/2+5.0n} 0 {per/2+5.1n} 1m {per/2+5.2n} 0 {per/2+5.3n} 1m {per/2+5.4n} 0 {per/2+5.5n} 1m
+ {per/2+5.6n} 0 {per/2+5.7n} 1m {per/2+5.8n} 0 {per/2+5.9n} 1m {per/2+6.0n} 0
+ {per} 0) r=0
Rguide guide 0 1meg

* differential input around VCM
Binp inp_source 0 V = {vcm} + v(diff)/2
Binn inn_source 0 V = {vcm} - v(diff)/2

* second integrator output, estimated
Rinp inp_source inp 1k
Rinn inn_source inn 1k
Cinp inp 0 0.5p
Cinn inn 0 0.5p

XF inp inn vrefp vrefn latch t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 flash

* DAC switch logic on each output, estimated
Ct1 t1 0 10f
Ct2 t2 0 10f
Ct3 t3 0 10f
Ct4 t4 0 10f
Ct5 t5 0 10f
Ct6 t6 0 10f
Ct7 t7 0 10f
Ct8 t8 0 10f

.control
* use the sparse solver, because KLU runs the flash about six times slower
option sparse
let per = 488.28125e-9
save latch vdd t1 t2 t3 t4 t5 t6 t7 t8

* decision cycle of each comparator on the ramp
* Comparator k decides at the latch edge j*per + per/2 on which its output
* rises for the last time, so its threshold lies between the ramp at that
* edge and one period earlier, and the midpoint is read with 2 mV
* resolution. A latch can power up high and fall on the first decision, so
* the first rise is not used.
let stop = 252*per
tran 1n $&stop 0 5n
let half = v(vdd)[0]/2
let missing = 0
let worst = 0
foreach k 1 2 3 4 5 6 7 8
  let ideal = (2*$k - 9)*62.5e-3
  let tk = -1
  meas tran tk when v(t$k)=$&half rise=last
  let edge = floor((tk - per/2)/per)*per + per/2
  if edge < 1.5*per
    let missing = missing + 1
    echo "flash_thresholds: comparator $k decided high before the ramp"
  else
    let threshold = -0.5 + 4e-3*(edge - per)/per - 2e-3
    let error = abs(threshold - ideal)*1000
    if error > worst
      let worst = error
    end
    let millivolts = threshold*1000
    echo "th$k{_mv} = $&millivolts"
  end
end
echo "th_error_max_mv = $&worst"
echo "missing_samples = $&missing"

* report the analysis time
rusage time
.endc
.end
