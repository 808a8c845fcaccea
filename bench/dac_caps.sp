DAC1 and Cs1 unit capacitance match
* Each of eight copies of the array has one element's bottom plates driven
* with 1 V AC through that element's own switch, held in its discharge
* state. The current into each top plate, held at AC ground, gives the unit's
* capacitance, C = |I| / (2 pi f), with the coupling of that element's wires
* to both top plates. A ninth copy drives the Cs1 plates sp and sn directly,
* which gives the mean Cs1 unit of each side. At 100 kHz the switch adds
* under 1e-6.

.include spice/tgate.sp
.include spice/dac_switch.sp

Vdd vdd 0 {vdd}
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}
Vac drive 0 dc {vcm} ac 1
Vq quiet 0 {vcm}
Vtp topp 0 0
Vtn topn 0 0
Von on 0 0
Vdis dis 0 {vdd}
Vsel sel 0 0

* copy 1
Vtp1 topp tp1 0
Vtn1 topn tn1 0
X1 tp1 tn1 bp1_1 bp1_2 bp1_3 bp1_4 bp1_5 bp1_6 bp1_7 bp1_8 bn1_1 bn1_2 bn1_3 bn1_4 bn1_5 bn1_6 bn1_7 bn1_8 quiet quiet 0 dac_array
XS1_1 bp1_1 bn1_1 sel on dis vrefp vrefn drive vdd 0 dac_switch
XS1_2 bp1_2 bn1_2 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS1_3 bp1_3 bn1_3 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS1_4 bp1_4 bn1_4 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS1_5 bp1_5 bn1_5 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS1_6 bp1_6 bn1_6 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS1_7 bp1_7 bn1_7 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS1_8 bp1_8 bn1_8 sel on dis vrefp vrefn quiet vdd 0 dac_switch

* copy 2
Vtp2 topp tp2 0
Vtn2 topn tn2 0
X2 tp2 tn2 bp2_1 bp2_2 bp2_3 bp2_4 bp2_5 bp2_6 bp2_7 bp2_8 bn2_1 bn2_2 bn2_3 bn2_4 bn2_5 bn2_6 bn2_7 bn2_8 quiet quiet 0 dac_array
XS2_1 bp2_1 bn2_1 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS2_2 bp2_2 bn2_2 sel on dis vrefp vrefn drive vdd 0 dac_switch
XS2_3 bp2_3 bn2_3 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS2_4 bp2_4 bn2_4 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS2_5 bp2_5 bn2_5 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS2_6 bp2_6 bn2_6 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS2_7 bp2_7 bn2_7 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS2_8 bp2_8 bn2_8 sel on dis vrefp vrefn quiet vdd 0 dac_switch

* copy 3
Vtp3 topp tp3 0
Vtn3 topn tn3 0
X3 tp3 tn3 bp3_1 bp3_2 bp3_3 bp3_4 bp3_5 bp3_6 bp3_7 bp3_8 bn3_1 bn3_2 bn3_3 bn3_4 bn3_5 bn3_6 bn3_7 bn3_8 quiet quiet 0 dac_array
XS3_1 bp3_1 bn3_1 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS3_2 bp3_2 bn3_2 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS3_3 bp3_3 bn3_3 sel on dis vrefp vrefn drive vdd 0 dac_switch
XS3_4 bp3_4 bn3_4 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS3_5 bp3_5 bn3_5 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS3_6 bp3_6 bn3_6 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS3_7 bp3_7 bn3_7 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS3_8 bp3_8 bn3_8 sel on dis vrefp vrefn quiet vdd 0 dac_switch

* copy 4
Vtp4 topp tp4 0
Vtn4 topn tn4 0
X4 tp4 tn4 bp4_1 bp4_2 bp4_3 bp4_4 bp4_5 bp4_6 bp4_7 bp4_8 bn4_1 bn4_2 bn4_3 bn4_4 bn4_5 bn4_6 bn4_7 bn4_8 quiet quiet 0 dac_array
XS4_1 bp4_1 bn4_1 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS4_2 bp4_2 bn4_2 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS4_3 bp4_3 bn4_3 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS4_4 bp4_4 bn4_4 sel on dis vrefp vrefn drive vdd 0 dac_switch
XS4_5 bp4_5 bn4_5 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS4_6 bp4_6 bn4_6 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS4_7 bp4_7 bn4_7 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS4_8 bp4_8 bn4_8 sel on dis vrefp vrefn quiet vdd 0 dac_switch

* copy 5
Vtp5 topp tp5 0
Vtn5 topn tn5 0
X5 tp5 tn5 bp5_1 bp5_2 bp5_3 bp5_4 bp5_5 bp5_6 bp5_7 bp5_8 bn5_1 bn5_2 bn5_3 bn5_4 bn5_5 bn5_6 bn5_7 bn5_8 quiet quiet 0 dac_array
XS5_1 bp5_1 bn5_1 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS5_2 bp5_2 bn5_2 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS5_3 bp5_3 bn5_3 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS5_4 bp5_4 bn5_4 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS5_5 bp5_5 bn5_5 sel on dis vrefp vrefn drive vdd 0 dac_switch
XS5_6 bp5_6 bn5_6 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS5_7 bp5_7 bn5_7 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS5_8 bp5_8 bn5_8 sel on dis vrefp vrefn quiet vdd 0 dac_switch

* copy 6
Vtp6 topp tp6 0
Vtn6 topn tn6 0
X6 tp6 tn6 bp6_1 bp6_2 bp6_3 bp6_4 bp6_5 bp6_6 bp6_7 bp6_8 bn6_1 bn6_2 bn6_3 bn6_4 bn6_5 bn6_6 bn6_7 bn6_8 quiet quiet 0 dac_array
XS6_1 bp6_1 bn6_1 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS6_2 bp6_2 bn6_2 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS6_3 bp6_3 bn6_3 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS6_4 bp6_4 bn6_4 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS6_5 bp6_5 bn6_5 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS6_6 bp6_6 bn6_6 sel on dis vrefp vrefn drive vdd 0 dac_switch
XS6_7 bp6_7 bn6_7 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS6_8 bp6_8 bn6_8 sel on dis vrefp vrefn quiet vdd 0 dac_switch

* copy 7
Vtp7 topp tp7 0
Vtn7 topn tn7 0
X7 tp7 tn7 bp7_1 bp7_2 bp7_3 bp7_4 bp7_5 bp7_6 bp7_7 bp7_8 bn7_1 bn7_2 bn7_3 bn7_4 bn7_5 bn7_6 bn7_7 bn7_8 quiet quiet 0 dac_array
XS7_1 bp7_1 bn7_1 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS7_2 bp7_2 bn7_2 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS7_3 bp7_3 bn7_3 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS7_4 bp7_4 bn7_4 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS7_5 bp7_5 bn7_5 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS7_6 bp7_6 bn7_6 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS7_7 bp7_7 bn7_7 sel on dis vrefp vrefn drive vdd 0 dac_switch
XS7_8 bp7_8 bn7_8 sel on dis vrefp vrefn quiet vdd 0 dac_switch

* copy 8
Vtp8 topp tp8 0
Vtn8 topn tn8 0
X8 tp8 tn8 bp8_1 bp8_2 bp8_3 bp8_4 bp8_5 bp8_6 bp8_7 bp8_8 bn8_1 bn8_2 bn8_3 bn8_4 bn8_5 bn8_6 bn8_7 bn8_8 quiet quiet 0 dac_array
XS8_1 bp8_1 bn8_1 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS8_2 bp8_2 bn8_2 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS8_3 bp8_3 bn8_3 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS8_4 bp8_4 bn8_4 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS8_5 bp8_5 bn8_5 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS8_6 bp8_6 bn8_6 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS8_7 bp8_7 bn8_7 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS8_8 bp8_8 bn8_8 sel on dis vrefp vrefn drive vdd 0 dac_switch

* copy 9, Cs1
Vtp9 topp tp9 0
Vtn9 topn tn9 0
X9 tp9 tn9 bp9_1 bp9_2 bp9_3 bp9_4 bp9_5 bp9_6 bp9_7 bp9_8 bn9_1 bn9_2 bn9_3 bn9_4 bn9_5 bn9_6 bn9_7 bn9_8 drive drive 0 dac_array
XS9_1 bp9_1 bn9_1 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS9_2 bp9_2 bn9_2 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS9_3 bp9_3 bn9_3 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS9_4 bp9_4 bn9_4 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS9_5 bp9_5 bn9_5 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS9_6 bp9_6 bn9_6 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS9_7 bp9_7 bn9_7 sel on dis vrefp vrefn quiet vdd 0 dac_switch
XS9_8 bp9_8 bn9_8 sel on dis vrefp vrefn quiet vdd 0 dac_switch

.control
ac lin 1 100k 100k

* unit capacitance of each plate
let cp1 = mag(i(Vtp1))/(2*pi*100k)
let cn1 = mag(i(Vtn1))/(2*pi*100k)
let cp2 = mag(i(Vtp2))/(2*pi*100k)
let cn2 = mag(i(Vtn2))/(2*pi*100k)
let cp3 = mag(i(Vtp3))/(2*pi*100k)
let cn3 = mag(i(Vtn3))/(2*pi*100k)
let cp4 = mag(i(Vtp4))/(2*pi*100k)
let cn4 = mag(i(Vtn4))/(2*pi*100k)
let cp5 = mag(i(Vtp5))/(2*pi*100k)
let cn5 = mag(i(Vtn5))/(2*pi*100k)
let cp6 = mag(i(Vtp6))/(2*pi*100k)
let cn6 = mag(i(Vtn6))/(2*pi*100k)
let cp7 = mag(i(Vtp7))/(2*pi*100k)
let cn7 = mag(i(Vtn7))/(2*pi*100k)
let cp8 = mag(i(Vtp8))/(2*pi*100k)
let cn8 = mag(i(Vtn8))/(2*pi*100k)
let csp = mag(i(Vtp9))/(2*pi*100k)/8
let csn = mag(i(Vtn9))/(2*pi*100k)/8

* largest deviation from the mean of the 32 active units
let c = vector(18)
let c[0] = cp1
let c[1] = cn1
let c[2] = cp2
let c[3] = cn2
let c[4] = cp3
let c[5] = cn3
let c[6] = cp4
let c[7] = cn4
let c[8] = cp5
let c[9] = cn5
let c[10] = cp6
let c[11] = cn6
let c[12] = cp7
let c[13] = cn7
let c[14] = cp8
let c[15] = cn8
let c[16] = csp
let c[17] = csn
let cmean = (mean(c[0,15])*16 + 8*csp + 8*csn)/32
let dev = 100*vecmax(abs(c - cmean))/cmean
let dac_dev = 100*vecmax(abs(c[0,15] - cmean))/cmean
let cs1_dev = 100*vecmax(abs(c[16,17] - cmean))/cmean
let cmean_ff = 1e15*cmean
echo "unit_cap_ff = $&cmean_ff"
echo "dac_dev_pct = $&dac_dev"
echo "cs1_dev_pct = $&cs1_dev"
echo "max_dev_pct = $&dev"

* every unit, for the model
foreach plate p n
  foreach k 1 2 3 4 5 6 7 8
    let unit_ff = 1e15*c{$plate}{$k}
    echo "c{$plate}{$k}_ff = $&unit_ff"
  end
end
let unit_ff = 1e15*csp
echo "csp_ff = $&unit_ff"
let unit_ff = 1e15*csn
echo "csn_ff = $&unit_ff"

* report the analysis time
rusage time
.endc
.end
