clock generator phases, non-overlap and encoder clock
.param per = 488.28125n

* supply
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 0.5

* clock, cycle 0 starts at 10 ns
Vclk clk_source 0 PULSE(0 {vdd} 10n 2n 2n {per/2-2n} {per})
Rclk clk_source clk 100

XCK clk p1 p1b p1d p1db p2 p2b p2d p2db latch enc_clk vdd 0 clkgen

* switch gates of both integrators, their common-mode feedback and DAC switches
* Each load is the gate charge from 0 V to the supply at tt divided by the supply:
* nfet_01v8_lvt 1 um long 5.9 fF/um with its channel at VCMI and 3.4 fF/um at VCM,
* pfet_01v8_lvt 0.35 um long 0.8 fF/um, a DAC inverter input 1.6 fF and a DAC
* NAND input 2.4 fF.
* p1: 24 um at VCMI, 8 um of CMFB switches
Cp1 p1 0 170f
Cp1b p1b 0 10f
* p1d: 56 um at VCM, 8 inverters and 16 NAND inputs
Cp1d p1d 0 245f
Cp1db p1db 0 20f
* p2: 40 um at VCMI, 8 um of CMFB switches
Cp2 p2 0 265f
Cp2b p2b 0 10f
* p2d: 72 um at VCM, 8 inverters and 16 NAND inputs
Cp2d p2d 0 300f
Cp2db p2db 0 32f
* latch: eight comparator clock inputs of 5.3 fF and the flash wiring
Clatch latch 0 63f
* encoder clock pin
Cenc enc_clk 0 10f

.control
let per = 488.28125e-9
save clk p1 p1d p2 p2d latch enc_clk vdd
let stop = 10e-9 + 4*per

* cap the step at 0.05 ns, because a 1 ns step moved the gaps by up to 0.24 ns
tran 0.05n $&stop
let half = v(vdd)[0]/2
let missing = 0

* edges of cycle 2, which starts as CLK rises
let start = 10e-9 + 2*per
let middle = start + per/2

* encoder clock to P2D
let enc_to_p2d = 1
meas tran enc_to_p2d trig v(enc_clk) val=$&half rise=1 td=$&start targ v(p2d) val=$&half rise=1 td=$&start

* non-overlap gaps
let gap_p1d_p2 = 1
meas tran gap_p1d_p2 trig v(p1d) val=$&half fall=1 td=$&start targ v(p2) val=$&half rise=1 td=$&start
let gap_p2d_p1 = 1
meas tran gap_p2d_p1 trig v(p2d) val=$&half fall=1 td=$&start targ v(p1) val=$&half rise=1 td=$&start
let gap_p1_p2 = 1
meas tran gap_p1_p2 trig v(p1) val=$&half fall=1 td=$&start targ v(p2) val=$&half rise=1 td=$&start
let gap_p2_p1 = 1
meas tran gap_p2_p1 trig v(p2) val=$&half fall=1 td=$&start targ v(p1) val=$&half rise=1 td=$&start

* high times
let p1_high = 1
meas tran p1_high trig v(p1) val=$&half rise=1 td=$&start targ v(p1) val=$&half fall=1 td=$&start
let p2_high = 1
meas tran p2_high trig v(p2) val=$&half rise=1 td=$&start targ v(p2) val=$&half fall=1 td=$&middle

* comparator clock against P2 falling, negative when LATCH leads
let latch_after_p2 = 1
meas tran latch_after_p2 trig v(p2) val=$&half fall=1 td=$&start targ v(latch) val=$&half rise=1 td=$&start

* print each figure that found its events
foreach name enc_to_p2d gap_p1d_p2 gap_p2d_p1 gap_p1_p2 gap_p2_p1 p1_high p2_high latch_after_p2
  let value = $name
  if abs(value) < 0.5
    let value_ns = value*1e9
    echo "$name{_ns} = $&value_ns"
  else
    let missing = missing + 1
  end
end
echo "missing_events = $&missing"
.endc
.end
