OTA transfer and gain against output swing
* supplies and references
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vcm vcms 0 {vcm}
Rcm vcms vcm 10
Vrp vrps 0 {vrefp}
Rrp vrps vrefp 10
Vrn vrns 0 {vrefn}
Rrn vrns vrefn 10
Ib vdd ibias 10u
Rib vdd ibias 100Meg

* phase levels
Von ons 0 {vdd}
Ron ons on 100
Voff offs 0 0
Roff offs off 100

XB ibias vbp vbpc vbnc vbn vcmi vdd 0 bias

* differential output that both servos aim at, ramped from zero to one end
* A ramp of 10 ms is quasi-static for OTAs of several MHz: it leaves a lag of a
* few microvolts at the inputs, nearly constant, which the slope does not see.
.param aim=-2
Vset set 0 pwl(0 0 10m {aim})

* first OTA and its common-mode feedback, integrating (P2)
XA asump asumn aoutp aoutn acmfb vbp vbpc vbnc vbn vdd 0 ota
XACM aoutp aoutn acmfb vcm vbn off on on off vdd 0 cmfb sc=15.66 sr=11 wsw=1

* loads of the first OTA: Cf1, Cs1 and DAC1, Cs2 sampling
* These are copies of the integrators' capacitors and switches, not their
* parents' networks, which a DC transfer would not tell apart.
XACFP aoutn asump sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
XACFN aoutp asumn sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
XACSP atopp asbp sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XACSN atopn asbn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XADPP atopp adpp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XADPN atopp adpn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XADNP atopn adnp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XADNN atopn adnn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XA1 atopp asump on off vdd 0 tgate wn=10 wp=10
XA2 atopn asumn on off vdd 0 tgate wn=10 wp=10
XA3 atopp vcmi off on vdd 0 tgate wn=4 wp=4
XA4 atopn vcmi off on vdd 0 tgate wn=4 wp=4
XA5 asbp vcm on off vdd 0 tgate wn=20 wp=20
XA6 asbn vcm on off vdd 0 tgate wn=20 wp=20
XA7 adpp vrefp on off vdd 0 tgate wn=10 wp=10
XA8 adpn vrefn on off vdd 0 tgate wn=10 wp=10
XA9 adnp vrefp on off vdd 0 tgate wn=10 wp=10
XA10 adnn vrefn on off vdd 0 tgate wn=10 wp=10
XA11 aoutp ac2p on off vdd 0 tgate wn=4 wp=4
XA12 aoutn ac2n on off vdd 0 tgate wn=4 wp=4
XAC2P ac2p ac2tp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XAC2N ac2n ac2tn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XA13 ac2tp vcmi on off vdd 0 tgate wn=4 wp=4
XA14 ac2tn vcmi on off vdd 0 tgate wn=4 wp=4

* second OTA and its common-mode feedback, integrating (P1)
XO2 bsump bsumn boutp boutn bcmfb vbp vbpc vbnc vbn vdd 0 ota2
XBCM boutp boutn bcmfb vcm vbn off on on off vdd 0 cmfb sc=9.85 sr=6.92 wsw=1

* loads of the second OTA: Cf2, Cs2 and DAC2, the flash's estimated load
XBCFP boutn bsump sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XBCFN boutp bsumn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XBCSP btopp bsbp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XBCSN btopn bsbn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XBDPP btopp bdpp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XBDPN btopp bdpn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XBDNP btopn bdnp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XBDNN btopn bdnn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XB1 btopp bsump on off vdd 0 tgate wn=2 wp=2
XB2 btopn bsumn on off vdd 0 tgate wn=2 wp=2
XB3 btopp vcmi off on vdd 0 tgate wn=2 wp=2
XB4 btopn vcmi off on vdd 0 tgate wn=2 wp=2
XB5 bsbp vcm on off vdd 0 tgate wn=4 wp=4
XB6 bsbn vcm on off vdd 0 tgate wn=4 wp=4
XB7 bdpp vrefp on off vdd 0 tgate wn=2 wp=2
XB8 bdpn vrefn on off vdd 0 tgate wn=2 wp=2
XB9 bdnp vrefp on off vdd 0 tgate wn=2 wp=2
XB10 bdnn vrefn on off vdd 0 tgate wn=2 wp=2
CBFLP boutp 0 150f
CBFLN boutn 0 150f

* DC paths for floating nodes
* As in stab1 and stab2, servos hold the summing nodes at VCMI and the output
* common mode at VCM, here through 1 kOhm. The differential servo aims the
* output at v(set), and past the OTA's range it drives the inputs apart until
* the output saturates.
Easp easp 0 vol='v(vcmi) - 0.5*(v(aoutp) - v(aoutn) - v(set))'
Rasp easp asump 1k
Easn easn 0 vol='v(vcmi) + 0.5*(v(aoutp) - v(aoutn) - v(set))'
Rasn easn asumn 1k
Eacf eacf 0 vol='v(vbn) + 0.5*(v(aoutp) + v(aoutn)) - v(vcm)'
Racf eacf acmfb 1k
Ebsp ebsp 0 vol='v(vcmi) - 0.5*(v(boutp) - v(boutn) - v(set))'
Rbsp ebsp bsump 1k
Ebsn ebsn 0 vol='v(vcmi) + 0.5*(v(boutp) - v(boutn) - v(set))'
Rbsn ebsn bsumn 1k
Ebcf ebcf 0 vol='v(vbn) + 0.5*(v(boutp) + v(boutn)) - v(vcm)'
Rbcf ebcf bcmfb 1k
Rfl1 ac2p vcm 1T
Rfl2 ac2n vcm 1T
Rfl3 ac2tp vcmi 1T
Rfl4 ac2tn vcmi 1T
Rfl5 asbp vcm 1T
Rfl6 asbn vcm 1T
Rfl7 adpp vrefp 1T
Rfl8 adpn vrefn 1T
Rfl9 adnp vrefp 1T
Rfl10 adnn vrefn 1T
Rfl11 atopp vcmi 1T
Rfl12 atopn vcmi 1T
Rfl13 bsbp vcm 1T
Rfl14 bsbn vcm 1T
Rfl15 bdpp vrefp 1T
Rfl16 bdpn vrefn 1T
Rfl17 bdnp vrefp 1T
Rfl18 bdnn vrefn 1T
Rfl19 btopp vcmi 1T
Rfl20 btopn vcmi 1T

.control
* tight tolerances
* At mid-range the inputs move by microvolts a step, which the default vntol
* of 1 uV would bury.
option reltol=1e-5 vntol=1e-10

* ramp the aimed output from zero to each end
* A DC sweep fails to converge past the OTAs' range under ngbehavior=hsa, which
* the sign-off start-up file sets, so the sweep is a slow transient. At +-2 V
* the inputs end more than 0.3 V apart, with both OTAs saturated.
tran 25u 10m 0 25u
set low = $curplot
alterparam aim=2
reset
tran 25u 10m 0 25u
set high = $curplot
set wr_singlescale
set wr_vecnames

* each half of each OTA: table for the model bench, then its summary
* The gain is the slope of the transfer, with the common-mode servo closed.
* Mid-range gain is read at 20 mV, clear of the ramp's first microseconds.
* Every measure has a name of its own, because a failed one keeps an old value.
setplot $low
let vod = v(aoutp) - v(aoutn)
let vid = v(asump) - v(asumn)
let gain_db = db(deriv(vod)/deriv(vid))
wrdata ota1_swing_low.txt vod vid gain_db
meas tran ota1_gain_mid find gain_db when vod=-0.02
echo "ota1_gain_mid_db = $&ota1_gain_mid"
let edge = ota1_gain_mid - 20
set ota1_edge = "$&edge"
meas tran ota1_gain_m900 find gain_db when vod=-0.9
echo "ota1_gain_m900_db = $&ota1_gain_m900"
meas tran ota1_range_low find vod when gain_db=$ota1_edge fall=1
echo "ota1_range_low_v = $&ota1_range_low"
let clip = vod[length(vod) - 1]
let overdrive = 1000*abs(vid[length(vid) - 1])
echo "ota1_clip_low_v = $&clip"
echo "ota1_overdrive_low_mv = $&overdrive"
let vod = v(boutp) - v(boutn)
let vid = v(bsump) - v(bsumn)
let gain_db = db(deriv(vod)/deriv(vid))
wrdata ota2_swing_low.txt vod vid gain_db
meas tran ota2_gain_mid find gain_db when vod=-0.02
echo "ota2_gain_mid_db = $&ota2_gain_mid"
let edge = ota2_gain_mid - 20
set ota2_edge = "$&edge"
meas tran ota2_gain_m900 find gain_db when vod=-0.9
echo "ota2_gain_m900_db = $&ota2_gain_m900"
meas tran ota2_range_low find vod when gain_db=$ota2_edge fall=1
echo "ota2_range_low_v = $&ota2_range_low"
let clip = vod[length(vod) - 1]
let overdrive = 1000*abs(vid[length(vid) - 1])
echo "ota2_clip_low_v = $&clip"
echo "ota2_overdrive_low_mv = $&overdrive"

setplot $high
let vod = v(aoutp) - v(aoutn)
let vid = v(asump) - v(asumn)
let gain_db = db(deriv(vod)/deriv(vid))
wrdata ota1_swing_high.txt vod vid gain_db
meas tran ota1_gain_p900 find gain_db when vod=0.9
echo "ota1_gain_p900_db = $&ota1_gain_p900"
meas tran ota1_range_high find vod when gain_db=$ota1_edge fall=1
echo "ota1_range_high_v = $&ota1_range_high"
let clip = vod[length(vod) - 1]
let overdrive = 1000*abs(vid[length(vid) - 1])
echo "ota1_clip_high_v = $&clip"
echo "ota1_overdrive_high_mv = $&overdrive"
let vod = v(boutp) - v(boutn)
let vid = v(bsump) - v(bsumn)
let gain_db = db(deriv(vod)/deriv(vid))
wrdata ota2_swing_high.txt vod vid gain_db
meas tran ota2_gain_p900 find gain_db when vod=0.9
echo "ota2_gain_p900_db = $&ota2_gain_p900"
meas tran ota2_range_high find vod when gain_db=$ota2_edge fall=1
echo "ota2_range_high_v = $&ota2_range_high"
let clip = vod[length(vod) - 1]
let overdrive = 1000*abs(vid[length(vid) - 1])
echo "ota2_clip_high_v = $&clip"
echo "ota2_overdrive_high_mv = $&overdrive"

* report the analysis time
rusage time
.endc
.end
