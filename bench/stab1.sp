first integrator loop gain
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

* phase levels, integrating to start with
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
XN vinp vinn sump sumn outp outn cmfbn hi hi hi hi lo lo lo lo lo lo vcmi vcm vrefp vrefn
+ p1 p1b p1d p1db p2 p2b p2d p2db vbn vdd 0 integrator1_network

* OTA with its inputs broken for double injection
Vzp gp sump dc 0 ac 0
Izp 0 gp dc 0 ac 0
Vzn gn sumn dc 0 ac 0
Izn 0 gn dc 0 ac 0
XO gn gp outp outn cmfbo vbp vbpc vbnc vbn vdd 0 ota

* common-mode loop broken at the OTA's cmfb pin
Vzc cmfbo cmfbn dc 0 ac 0
Izc 0 cmfbo dc 0 ac 0

* second integrator, the load of the outputs
XN2 outp outn sum2p sum2n out2p out2n cmfb2 hi hi hi hi lo lo lo lo vcmi vcm vrefp vrefn
+ p1 p1b p1d p1db p2 p2b p2d p2db vbn vdd 0 integrator2_network
XA2 sum2n sum2p out2p out2n cmfb2 vbp vbpc vbnc vbn vdd 0 ota2

* DC paths for floating nodes
* The servos hold the summing nodes at VCMI and the output common modes at VCM,
* as the switched-capacitor loops do in steady state. They reach the circuit
* through 1e12 H, so they set the operating point but open above a hertz and
* carry no gate leakage error, which a large resistor would.
Esp esp 0 vol='v(vcmi) + 0.5*(v(outp) - v(outn))'
Lsp esp sump 1e12
Esn esn 0 vol='v(vcmi) - 0.5*(v(outp) - v(outn))'
Lsn esn sumn 1e12
Ecf ecf 0 vol='v(vbn) + 0.5*(v(outp) + v(outn)) - v(vcm)'
Lcf ecf cmfbn 1e12
Es2p es2p 0 vol='v(vcmi) + 0.5*(v(out2p) - v(out2n))'
Ls2p es2p sum2p 1e12
Es2n es2n 0 vol='v(vcmi) - 0.5*(v(out2p) - v(out2n))'
Ls2n es2n sum2n 1e12
Ecf2 ecf2 0 vol='v(vbn) + 0.5*(v(out2p) + v(out2n)) - v(vcm)'
Lcf2 ecf2 cmfb2 1e12

* operating point in fewer gmin steps
* Steps of 100 in gmin reach the same operating point in about a third of the
* iterations of the default steps of 10.
.option gminfactor=100 noopiter

.control
* margins of the tail and the input pair
op
let vv = v(vdd)
set vdd_value = $&vv
let margin_tail = abs(@m.xo.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xo.xmt.msky130_fd_pr__pfet_01v8[vdsat])
let margin_pair = abs(@m.xo.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xo.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_sink = abs(@m.xo.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_tail_mv = 1000*margin_tail
let margin_pair_mv = 1000*margin_pair
let margin_sink_mv = 1000*margin_sink
let vcmi_v = v(vcmi)
let cmfb_minus_vbn_mv = 1000*(v(cmfbo) - v(vbn))
let supply_ua = -1e6*i(vsup)
echo "margin_tail_mv = $&margin_tail_mv"
echo "margin_pair_mv = $&margin_pair_mv"
echo "margin_sink_mv = $&margin_sink_mv"
echo "vcmi_v = $&vcmi_v"
echo "cmfb_minus_vbn_mv = $&cmfb_minus_vbn_mv"
echo "supply_ua = $&supply_ua"

* integrating, then holding
foreach run 0 1
  if $run = 1
    alter vp1 dc = $vdd_value
    alter vp1b dc = 0
    alter vp1d dc = $vdd_value
    alter vp1db dc = 0
    alter vp2 dc = 0
    alter vp2b dc = $vdd_value
    alter vp2d dc = 0
    alter vp2db dc = $vdd_value
  end
  alter vzp acmag = 1
  alter vzn acmag = 1
  alter vzn acphase = 180
  ac dec 20 10 1G
  let tvv = -(v(sump) - v(sumn))/(v(gp) - v(gn))
  alter vzp acmag = 0
  alter vzn acmag = 0
  alter izp acmag = 1
  alter izn acmag = 1
  alter izn acphase = 180
  ac dec 20 10 1G
  let idm = (i(vzp) - i(vzn))/2
  let tii = idm/(1 - idm)
  alter izp acmag = 0
  alter izn acmag = 0
  alter vzc acmag = 1
  ac dec 20 10 1G
  let tvv = -v(cmfbn)/v(cmfbo)
  alter vzc acmag = 0
  alter izc acmag = 1
  ac dec 20 10 1G
  let tii = i(vzc)/(1 - i(vzc))
  alter izc acmag = 0
end

* Middlebrook double injection: T = (Tv*Ti - 1)/(Tv + Ti + 2)
setplot new
let f = ac1.frequency
let t_dm_int = (ac1.tvv*ac2.tii - 1)/(ac1.tvv + ac2.tii + 2)
let t_cm_int = (ac3.tvv*ac4.tii - 1)/(ac3.tvv + ac4.tii + 2)
let t_dm_hold = (ac5.tvv*ac6.tii - 1)/(ac5.tvv + ac6.tii + 2)
let t_cm_hold = (ac7.tvv*ac8.tii - 1)/(ac7.tvv + ac8.tii + 2)

* first unity-gain crossing of each loop
foreach mode dm cm
  foreach config int hold
    let tt = t_{$mode}_{$config}
    let mg = mag(tt)
    let ph = 180/pi*cph(tt)
    let n = length(mg)
    let k = 1
    let found = 0
    while k < n
      if found = 0
        if mg[k] < 1
          if mg[k-1] >= 1
            let x0 = log10(f[k-1])
            let x1 = log10(f[k])
            let y0 = db(mg[k-1])
            let y1 = db(mg[k])
            let fr = (0 - y0)/(y1 - y0)
            let fu = 1e-6*10^(x0 + fr*(x1 - x0))
            let pm = 180 + ph[k-1] + fr*(ph[k] - ph[k-1])
            let found = 1
          end
        end
      end
      let k = k + 1
    end
    let t0 = db(mg[0])
    echo "t0_{$mode}_db = $&t0"
    if found = 1
      echo "ugf_{$mode}_mhz = $&fu"
      echo "pm_{$mode}_deg = $&pm"
    else
      echo "Error: stab1 found no unity-gain crossing in the $mode loop, $config"
    end
  end
end

* report the analysis time
rusage time
.endc
.end
