sampled kT/C noise of the Cs1 network
* Two copies of the array sample VCM as the first integrator does during P1.
* In the first, the switches are ideal resistors of about their on-resistance
* and the DAC1 bottom plates float, so only Cs1 sits in the loop and the
* differential noise across it, integrated over all frequencies, must come to
* 2kT/Cs1. The second has the real switches, and every DAC1 element
* discharging to VCM. VCMI and VCM noise is common to both sides and cancels.
.include spice/tgate.sp
.include spice/dac_switch.sp

Vdd vdd 0 {vdd}
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}
Vcm vcms 0 {vcm}
Rcm vcms vcm 5
Ib vdd ibias 10u
Rib vdd ibias 100meg
XB ibias vbp vbpc vbnc vbn vcmi vdd 0 bias

* phases held in P1 with P1D, DAC1 elements discharging
Von on 0 0
Vdis dis 0 {vdd}
Vsel sel 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0

* input sources at VCM behind the bench's 100 Ohm
Vip vips 0 dc {vcm} ac 1
Rip vips vinp 100
Vin vins 0 {vcm}
Rin vins vinn 100

* known answer, resistive switches
RSIp vinp rsp 500
RSIn vinn rsn 500
RTIp rtp vcmi 700
RTIn rtn vcmi 700
XR rtp rtn fp1 fp2 fp3 fp4 fp5 fp6 fp7 fp8 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 rsp rsn 0 dac_array
Rf1 fp1 vcm 1T
Rf2 fp2 vcm 1T
Rf3 fp3 vcm 1T
Rf4 fp4 vcm 1T
Rf5 fp5 vcm 1T
Rf6 fp6 vcm 1T
Rf7 fp7 vcm 1T
Rf8 fp8 vcm 1T
Rf9 fn1 vcm 1T
Rf10 fn2 vcm 1T
Rf11 fn3 vcm 1T
Rf12 fn4 vcm 1T
Rf13 fn5 vcm 1T
Rf14 fn6 vcm 1T
Rf15 fn7 vcm 1T
Rf16 fn8 vcm 1T

* the sampling network as drawn
XSIp vinp sp hi lo vdd 0 tgate wn=8 wp=8
XSIn vinn sn hi lo vdd 0 tgate wn=8 wp=8
XTIp topp vcmi hi lo vdd 0 tgate wn=8 wp=1
XTIn topn vcmi hi lo vdd 0 tgate wn=8 wp=1
XARR topp topn bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 sp sn 0 dac_array
XE1 bp1 bn1 sel on dis vrefp vrefn vcm vdd 0 dac_switch
XE2 bp2 bn2 sel on dis vrefp vrefn vcm vdd 0 dac_switch
XE3 bp3 bn3 sel on dis vrefp vrefn vcm vdd 0 dac_switch
XE4 bp4 bn4 sel on dis vrefp vrefn vcm vdd 0 dac_switch
XE5 bp5 bn5 sel on dis vrefp vrefn vcm vdd 0 dac_switch
XE6 bp6 bn6 sel on dis vrefp vrefn vcm vdd 0 dac_switch
XE7 bp7 bn7 sel on dis vrefp vrefn vcm vdd 0 dac_switch
XE8 bp8 bn8 sel on dis vrefp vrefn vcm vdd 0 dac_switch

* differential voltage across Cs1 in each copy
Ekr known 0 vol='v(rsp) - v(rtp) - v(rsn) + v(rtn)'
Ekd drawn 0 vol='v(sp) - v(topp) - v(sn) + v(topn)'

* temperature in kelvin
Btk tk 0 v=temper + 273.15

.control
* use the sparse solver, because KLU breaks the noise analysis
option sparse
op
let kelvin = v(tk)
echo "kelvin = $&kelvin"

* integrate each copy's noise well past its switch poles
noise v(known) vip dec 20 1 100G 1
setplot noise2
let total = onoise_total^2
echo "ktc_v2 = $&total"
noise v(drawn) vip dec 20 1 100G 1
setplot noise4
let total = onoise_total^2
echo "ktc_switches_v2 = $&total"
rusage time
.endc
.end
