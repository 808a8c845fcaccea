first integrator loop gain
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
Vp2 p2s 0 {vdd}
Rp2 p2s p2 100
Vp2b p2bs 0 0
Rp2b p2bs p2b 100

XB ibias vbp vbpc vbnc vbn vcmi vdd 0 bias

* OTA with its inputs broken for double injection
Vzp gp sump dc 0 ac 0
Izp 0 gp dc 0 ac 0
Vzn gn sumn dc 0 ac 0
Izn 0 gn dc 0 ac 0
XO gp gn outp outn cmfbo vbp vbpc vbnc vbn vdd 0 ota

* common-mode loop broken at the OTA's cmfb pin
Vzc cmfbo cmfbn dc 0 ac 0
Izc 0 cmfbo dc 0 ac 0
XCM outp outn cmfbn vcm vbn p1 p1b p2 p2b vdd 0 cmfb sc=15.66 sr=11 wsw=1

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

* DC paths for floating nodes
* The servos hold the summing nodes at VCMI and the output common mode at VCM,
* as the switched-capacitor loops do in steady state. They reach the circuit
* through 1e12 H, so they set the operating point but open above a hertz and
* carry no gate leakage error, which a large resistor would.
Esp esp 0 vol='v(vcmi) - 0.5*(v(outp) - v(outn))'
Lsp esp sump 1e12
Esn esn 0 vol='v(vcmi) + 0.5*(v(outp) - v(outn))'
Lsn esn sumn 1e12
Ecf ecf 0 vol='v(vbn) + 0.5*(v(outp) + v(outn)) - v(vcm)'
Lcf ecf cmfbn 1e12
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
    alter vp2 dc = 0
    alter vp2b dc = $vdd_value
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
      echo "stab1: no unity-gain crossing in the $mode loop, $config"
    end
  end
end

* report the analysis time
rusage time
.endc
.end
