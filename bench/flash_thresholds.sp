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

* test value of each cycle
Vx1 x1 0 0
Vx2 x2 0 0
Vx3 x3 0 0
Vx4 x4 0 0
Vx5 x5 0 0
Vx6 x6 0 0
Vx7 x7 0 0
Vx8 x8 0 0

* one window a cycle, cycle 0 left at zero to settle the latches
Vw1 w1 0 PULSE(0 1 {1*per+5n} 5n 5n {per-15n} {100*per})
Vw2 w2 0 PULSE(0 1 {2*per+5n} 5n 5n {per-15n} {100*per})
Vw3 w3 0 PULSE(0 1 {3*per+5n} 5n 5n {per-15n} {100*per})
Vw4 w4 0 PULSE(0 1 {4*per+5n} 5n 5n {per-15n} {100*per})
Vw5 w5 0 PULSE(0 1 {5*per+5n} 5n 5n {per-15n} {100*per})
Vw6 w6 0 PULSE(0 1 {6*per+5n} 5n 5n {per-15n} {100*per})
Vw7 w7 0 PULSE(0 1 {7*per+5n} 5n 5n {per-15n} {100*per})
Vw8 w8 0 PULSE(0 1 {8*per+5n} 5n 5n {per-15n} {100*per})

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
Bdiff diff 0 V = v(x1)*v(w1) + v(x2)*v(w2) + v(x3)*v(w3) + v(x4)*v(w4)
+ + v(x5)*v(w5) + v(x6)*v(w6) + v(x7)*v(w7) + v(x8)*v(w8)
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

* bisect all eight thresholds at once, comparator k in cycle k
* The window of 128 mV either side holds a mismatch of several sigma, and ten
* steps leave 0.25 mV.
let ideal = vector(9)
let low = vector(9)
let high = vector(9)
let threshold = vector(9)
foreach k 1 2 3 4 5 6 7 8
  let ideal[$k] = (2*$k - 9)*62.5e-3
  let low[$k] = ideal[$k] - 128e-3
  let high[$k] = ideal[$k] + 128e-3
end
let missing = 0
let step = 0
while step < 10
  foreach k 1 2 3 4 5 6 7 8
    let value = (low[$k] + high[$k])/2
    alter vx$k dc = $&value
  end

  * A 5 ns step outside the guided window gives the same thresholds as the
  * 1 ns of the flash bench in half the time.
  tran 1n 4.4e-6 0 5n
  let half = v(vdd)[0]/2
  foreach k 1 2 3 4 5 6 7 8
    let sample = ($k + 0.5)*per + 200e-9
    let tk = -1
    meas tran tk find v(t$k) at=$&sample
    if tk < -0.5
      let missing = missing + 1
    end
    let value = (low[$k] + high[$k])/2
    if tk > half
      let high[$k] = value
    else
      let low[$k] = value
    end
  end
  let step = step + 1
end

* print thresholds and the largest error
* A threshold at the edge of its window lies outside it, so it counts as missing.
let worst = 0
foreach k 1 2 3 4 5 6 7 8
  let threshold[$k] = (low[$k] + high[$k])/2
  let error = abs(threshold[$k] - ideal[$k])*1000
  if error > worst
    let worst = error
  end
  if error > 127.5
    let missing = missing + 1
  end
  let millivolts = threshold[$k]*1000
  echo "th$k{_mv} = $&millivolts"
end
echo "th_error_max_mv = $&worst"
echo "missing_samples = $&missing"
.endc
.end
