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

* coarse ramp from -0.5 V, 20 mV a cycle after a cycle to settle
* Its decisions fall on every fifth level of the fine ramps, -498 mV + 4k mV.
Vcoarse coarse 0 PWL(0 -0.5 {per} -0.508 {52*per} 0.512)

* fine ramps at 4 mV a cycle, one window of 8 cycles for each comparator
* Each window starts at w1 to w8 and ends 32 mV higher. The control section
* sets the starts from the coarse pass. Between windows the input moves in
* the first 10 ns of the cycle, while the latches are reset.
.param w1=0 w2=0 w3=0 w4=0 w5=0 w6=0 w7=0 w8=0 fine=0
Vfine windows 0 PWL(0 {w1} {per} {w1}
+ {9*per} {w1 + 32m} {9*per + 10n} {w2 + 4m*10n/per}
+ {17*per} {w2 + 32m} {17*per + 10n} {w3 + 4m*10n/per}
+ {25*per} {w3 + 32m} {25*per + 10n} {w4 + 4m*10n/per}
+ {33*per} {w4 + 32m} {33*per + 10n} {w5 + 4m*10n/per}
+ {41*per} {w5 + 32m} {41*per + 10n} {w6 + 4m*10n/per}
+ {49*per} {w6 + 32m} {49*per + 10n} {w7 + 4m*10n/per}
+ {57*per} {w7 + 32m} {57*per + 10n} {w8 + 4m*10n/per}
+ {65*per} {w8 + 32m})
Bramp diff 0 V = {fine} > 0.5 ? v(windows) : v(coarse)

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
* A reset returns to the configured solver, so the fine pass selects it again.
option sparse
let per = 488.28125e-9
save latch vdd t1 t2 t3 t4 t5 t6 t7 t8

* coarse decision cycle of each comparator
* Comparator k decides at the latch edge n*per + per/2 on which its output
* rises for the last time, so its threshold lies between -518 mV + 20n mV and
* 20 mV below. A latch can power up high and fall on the first decision, so
* the first rise is not used. The fine window of comparator k starts one fine
* step below that interval and ends one above it.
let stop = 52*per
tran 1n $&stop 0 5n
set coarse = $curplot
let half = v(vdd)[0]/2
let missing = 0
foreach k 1 2 3 4 5 6 7 8
  let tk = -1
  meas tran tk when v(t$k)=$&half rise=last
  let decision = floor((tk - per/2)/per)
  let found$k = decision gt 0.5
  let start = -0.544 + 0.02*decision
  if decision < 0.5
    let missing = missing + 1
    let start = -0.524
    echo "flash_thresholds: comparator $k decided high before the ramp"
  end
  let start$k = start
  alterparam w$k = $&start
end
set coarse_missing = "$&missing"
rusage time

* fine decision cycle of each comparator, from 4 mV steps
* The threshold lies between the level of the decision on which the output
* rises for the last time in its window and 4 mV below, and the midpoint is
* read with 2 mV resolution, on the same levels as a single 4 mV ramp. The
* first decision of the window must be low.
alterparam fine=1
reset
option sparse
let stop = 65*per
tran 1n $&stop 0 5n
set fine = $curplot
let half = v(vdd)[0]/2
let missing = $coarse_missing
let worst = 0
foreach k 1 2 3 4 5 6 7 8
  setplot $coarse
  let found = found$k
  set found = "$&found"
  let start = start$k
  set start = "$&start"
  setplot $fine
  if $found > 0.5
    let begin = (8*$k - 7)*per
    let end = begin + 8*per
    let tk = -1
    meas tran tk when v(t$k)=$&half rise=last from=$&begin to=$&end
    let decision = floor((tk - begin - per/2)/per)
    if decision < 0.5
      let missing = missing + 1
      echo "flash_thresholds: comparator $k was high at the start of its window"
    else
      let ideal = (2*$k - 9)*62.5e-3
      let threshold = $start + 4e-3*decision
      let error = abs(threshold - ideal)*1000
      if error > worst
        let worst = error
      end
      let millivolts = threshold*1000
      echo "th$k{_mv} = $&millivolts"
    end
  end
end
echo "th_error_max_mv = $&worst"
echo "missing_samples = $&missing"

* report the analysis time
rusage time
.endc
.end
