first OTA input-referred noise
.include spice/integrator1.sp
.include spice/integrator2.sp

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
Vp1d p1ds 0 0
Rp1d p1ds p1d 100
Vp1db p1dbs 0 {vdd}
Rp1db p1dbs p1db 100
Vp2 p2s 0 {vdd}
Rp2 p2s p2 100
Vp2b p2bs 0 0
Rp2b p2bs p2b 100
Vp2d p2ds 0 {vdd}
Rp2d p2ds p2d 100
Vp2db p2dbs 0 0
Rp2db p2dbs p2db 100

* logic levels, both DACs at code 0, normal input
Vhi hi 0 {vdd}
Vlo lo 0 0

* modulator input at the common mode
Vip vips 0 {vcm}
Rip vips vinp 100
Vin vins 0 {vcm}
Rin vins vinn 100

XB ibias vbp vbpc vbnc vbn vcmi vdd 0 bias

* first integrator network
XN vinp vinn sump sumn outp outn cmfb hi hi hi hi lo lo lo lo lo lo vcmi vcm vrefp vrefn
+ p1 p1b p1d p1db p2 p2b p2d p2db vbn vdd 0 integrator1_network

* OTA with a noise input in series with its positive input
* Rkey is raised to 100 kOhm for the known-answer run at the end.
Vn gp sumn dc 0 ac 1
Rkey gp gq 1m
XO gq sump outp outn cmfb vbp vbpc vbnc vbn vdd 0 ota

* second integrator, the load of the outputs
XN2 outp outn sum2p sum2n out2p out2n cmfb2 hi hi hi hi lo lo lo lo vcmi vcm vrefp vrefn
+ p1 p1b p1d p1db p2 p2b p2d p2db vbn vdd 0 integrator2_network
XA2 sum2n sum2p out2p out2n cmfb2 vbp vbpc vbnc vbn vdd 0 ota2

* servos for the floating nodes
* The summing nodes and the cmfb nodes have no DC path in the integrating
* phase. The servos reach them through 1e12 H, so they hold the operating
* point of the switched-capacitor loops and are open from 31 Hz up.
Esp esp 0 vol='v(vcmi) + 0.5*(v(outp) - v(outn))'
Lsp esp sump 1e12
Esn esn 0 vol='v(vcmi) - 0.5*(v(outp) - v(outn))'
Lsn esn sumn 1e12
Ecf ecf 0 vol='v(vbn) + 0.5*(v(outp) + v(outn)) - v(vcm)'
Lcf ecf cmfb 1e12
Es2p es2p 0 vol='v(vcmi) + 0.5*(v(out2p) - v(out2n))'
Ls2p es2p sum2p 1e12
Es2n es2n 0 vol='v(vcmi) - 0.5*(v(out2p) - v(out2n))'
Ls2n es2n sum2n 1e12
Ecf2 ecf2 0 vol='v(vbn) + 0.5*(v(out2p) + v(out2n)) - v(vcm)'
Lcf2 ecf2 cmfb2 1e12

* temperature in kelvin, for the known answer
Btk tk 0 v=temper + 273.15

* operating point in fewer gmin steps
* Steps of 100 in gmin reach the same operating point in about a third of the
* iterations of the default steps of 10.
.option gminfactor=100 noopiter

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

* report the analysis time
rusage time
.endc
.end
