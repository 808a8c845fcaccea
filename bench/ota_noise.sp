first OTA input-referred noise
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

* phase levels, integrating
Vp1 p1s 0 0
Rp1 p1s p1 100
Vp1b p1bs 0 {vdd}
Rp1b p1bs p1b 100
Vp2 p2s 0 {vdd}
Rp2 p2s p2 100
Vp2b p2bs 0 0
Rp2b p2bs p2b 100

XB ibias vbp vbpc vbnc vbn vcmi vdd 0 bias

* OTA with a noise input in series with its positive input
* Rkey is raised to 100 kOhm for the known-answer run at the end.
Vn gp sump dc 0 ac 1
Rkey gp gq 1m
XO gq sumn outp outn cmfb vbp vbpc vbnc vbn vdd 0 ota
XCM outp outn cmfb vcm vbn p1 p1b p2 p2b vdd 0 cmfb sc=15.66 sr=11 wsw=1

* feedback capacitors, 8 pF
XCFP outn sump sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
XCFN outp sumn sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1

* Cs1 and DAC1 on a shared top plate, 2 pF each
XCSP topp sbp sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCSN topn sbn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XDPP topp dpp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XDPN topp dpn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XDNP topn dnp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XDNN topn dnn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* top-plate switches
X1 topp sump p2 p2b vdd 0 tgate wn=10 wp=10
X2 topn sumn p2 p2b vdd 0 tgate wn=10 wp=10
X3 topp vcmi p1 p1b vdd 0 tgate wn=4 wp=4
X4 topn vcmi p1 p1b vdd 0 tgate wn=4 wp=4

* bottom plates as in P2, DAC at code 0
X5 sbp vcm p2 p2b vdd 0 tgate wn=20 wp=20
X6 sbn vcm p2 p2b vdd 0 tgate wn=20 wp=20
X7 dpp vrefp p2 p2b vdd 0 tgate wn=10 wp=10
X8 dpn vrefn p2 p2b vdd 0 tgate wn=10 wp=10
X9 dnp vrefp p2 p2b vdd 0 tgate wn=10 wp=10
X10 dnn vrefn p2 p2b vdd 0 tgate wn=10 wp=10

* Cs2 sampling, 0.5 pF
X11 outp c2p p2 p2b vdd 0 tgate wn=4 wp=4
X12 outn c2n p2 p2b vdd 0 tgate wn=4 wp=4
XC2P c2p c2tp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC2N c2n c2tn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X13 c2tp vcmi p2 p2b vdd 0 tgate wn=4 wp=4
X14 c2tn vcmi p2 p2b vdd 0 tgate wn=4 wp=4

* servos for the floating nodes
* The summing nodes and the cmfb node have no DC path in the integrating
* phase. The servos reach them through 1e12 H, so they hold the operating
* point of the switched-capacitor loops and are open from 31 Hz up.
Esp esp 0 vol='v(vcmi) - 0.5*(v(outp) - v(outn))'
Lsp esp sump 1e12
Esn esn 0 vol='v(vcmi) + 0.5*(v(outp) - v(outn))'
Lsn esn sumn 1e12
Ecf ecf 0 vol='v(vbn) + 0.5*(v(outp) + v(outn)) - v(vcm)'
Lcf ecf cmfb 1e12
Rfl1 c2p vcm 1T
Rfl2 c2n vcm 1T
Rfl3 c2tp vcmi 1T
Rfl4 c2tn vcmi 1T
Rfl5 sbp vcm 1T
Rfl6 sbn vcm 1T
Rfl7 dpp vrefp 1T
Rfl8 dpn vrefn 1T
Rfl9 dnp vrefp 1T
Rfl10 dnn vrefn 1T
Rfl11 topp vcmi 1T
Rfl12 topn vcmi 1T

* temperature in kelvin, for the known answer
Btk tk 0 v=temper + 273.15

.control
* use the sparse solver, because KLU breaks the noise analysis
option sparse

* operating point
op
let supply_ua = -1e6*i(vsup)
let out_cm_mv = 1000*(0.5*(v(outp) + v(outn)) - v(vcm))
let kelvin = v(tk)
let margin_sink_mv = 1000*(@m.xo.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_cascode_mv = 1000*(@m.xo.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xmc1.msky130_fd_pr__nfet_01v8[vdsat])
echo "supply_ua = $&supply_ua"
echo "out_cm_mv = $&out_cm_mv"
echo "margin_sink_mv = $&margin_sink_mv"
echo "margin_cascode_mv = $&margin_cascode_mv"

* density at 1 kHz
noise v(outp, outn) vn lin 3 999 1001
setplot noise1
let density = -1
if abs(frequency[1] - 1000) < 1e-6
  let density = inoise_spectrum[1]
end
if density > 0
  let noise_1k_nv = 1e9*density
  echo "noise_1k_nv = $&noise_1k_nv"
else
  echo "ota_noise: no density found at 1 kHz"
end

* in-band total, 31 Hz to 8 kHz, device by device
* ngspice has no periodic noise analysis, so the circuit is held in the
* integrating phase and the total is an estimate. It counts four times in
* power at the modulator input, because Cs1 and DAC1 both transfer it.
noise v(outp, outn) vn dec 40 31 8k 1
setplot noise4
let total = -1
let total = inoise_total^2
if total > 0
  let noise_in_uvrms = 1e6*sqrt(total)
  let noise_mod_v2 = 4*total
  echo "noise_in_uvrms = $&noise_in_uvrms"
  echo "noise_mod_v2 = $&noise_mod_v2"
  echo "ota_noise: the totals are estimates from a .noise run of the integrating phase"
else
  echo "ota_noise: no in-band total found"
end

* in-band share of each device pair
let sinks = inoise_total.m.xo.xmn1.msky130_fd_pr__nfet_01v8^2 + inoise_total.m.xo.xmn2.msky130_fd_pr__nfet_01v8^2
let cmfb_sinks = inoise_total.m.xo.xmf1.msky130_fd_pr__nfet_01v8^2 + inoise_total.m.xo.xmf2.msky130_fd_pr__nfet_01v8^2
let pair = inoise_total.m.xo.xm1.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xo.xm2.msky130_fd_pr__pfet_01v8^2
let sources = inoise_total.m.xo.xmp1.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xo.xmp2.msky130_fd_pr__pfet_01v8^2
let cascodes = inoise_total.m.xo.xmc1.msky130_fd_pr__nfet_01v8^2 + inoise_total.m.xo.xmc2.msky130_fd_pr__nfet_01v8^2
if total > 0
  let share_sinks_pct = 100*sinks/total
  let share_cmfb_sinks_pct = 100*cmfb_sinks/total
  let share_pair_pct = 100*pair/total
  let share_sources_pct = 100*sources/total
  let share_cascodes_pct = 100*cascodes/total
  echo "share_sinks_pct = $&share_sinks_pct"
  echo "share_cmfb_sinks_pct = $&share_cmfb_sinks_pct"
  echo "share_pair_pct = $&share_pair_pct"
  echo "share_sources_pct = $&share_sources_pct"
  echo "share_cascodes_pct = $&share_cascodes_pct"
end

* bias resistors, which must make noise
let resistors = inoise_total_r.xb.xrn.x0.rbody^2 + inoise_total_r.xb.xrc.x0.rbody^2
if resistors > 0
  echo "ota_noise: the bias resistors make noise"
else
  echo "ota_noise: the bias resistors make no noise"
end

* known answer, 100 kOhm in series adds its 4kTR
alter rkey 100k
noise v(outp, outn) vn lin 3 999 1001
setplot noise5
let keyed = -1
if abs(frequency[1] - 1000) < 1e-6
  let keyed = inoise_spectrum[1]
end
let expected = sqrt(noise1.density^2 + 4*1.380649e-23*op1.kelvin*1e5)
if keyed > 0
  if noise1.density > 0
    let key_error_pct = 100*(keyed/expected - 1)
    echo "key_error_pct = $&key_error_pct"
  end
else
  echo "ota_noise: no density found with the key resistor"
end

* density table and sampled total for the model
* The total output noise over the closed-loop band, referred back through the
* low-frequency gain, estimates what the integrator holds when its phase ends.
alter rkey 1m
noise v(outp, outn) vn dec 10 31.25 1G 1
setplot noise7
wrdata ota1_density.txt inoise_spectrum
let gain_squared = (onoise_spectrum[0]/inoise_spectrum[0])^2
setplot noise8
let sampled_in_v2 = onoise_total^2/noise7.gain_squared
echo "sampled_in_v2 = $&sampled_in_v2"
.endc
.end
