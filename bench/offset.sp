first integrator input-referred offset
* Input shorted to VCM and DAC1 at code 0: the output drift per cycle over
* 4 cycles, divided by c1 = 1/4, is the input-referred offset. The deck
* starts near the steady common modes and gives them 2 cycles to settle.
* Against 4 cycles to settle and 8 read, six samples moved by at most 8 uV.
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

* shorted input and code 0
Rip vcm vinp 100
Rin vcm vinn 100
Vhi hi 0 {vdd}
Vlo lo 0 0

* circuit
XCK clk p1 p1b p1d p1db p2 p2b p2d p2db latch enc_clk vdd 0 clkgen
XB ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
XI1 vinp vinn int1p int1n hi hi hi hi lo lo lo lo lo lo vcmi vcm vrefp vrefn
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

.save v(int1p) v(int1n) v(p2) v(vdd)
.control
tran 5n 3.5671875u
let vd = v(int1p) - v(int1n)
meas tran vsup find v(vdd) at=1u
let half = vsup/2

* read the output at the end of P2 of cycles 2 and 6
meas tran ta when v(p2)=half fall=1 td=1.3234375u
meas tran tb when v(p2)=half fall=1 td=3.2765625u
let ta3 = ta - 3n
let tb3 = tb - 3n
meas tran va find vd at=$&ta3
meas tran vb find vd at=$&tb3
let offset = 1e3*(vb - va)/4/0.25
let drift = 1e6*(vb - va)/4
echo "drift_uv_per_cycle = $&drift"
echo "offset_mv = $&offset"

* report the analysis time
rusage time
.endc
.end
