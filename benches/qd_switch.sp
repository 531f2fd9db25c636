qd_switch steering, mirror gain and power-up
.param ramp=10u
* KLU, because the default sparse solver fills the matrix in at the fast corner and
* runs six times as long there.
.option gear reltol=1e-4 method=gear klu

* SUPPLIES AND REFERENCE
vdd_src vdd_pin 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rdd vdd_pin vdd 10
vref_src vref_pin 0 dc {vref} pwl(0 0 {ramp} {vref})
rref vref_pin vref 1k

* PTAT STAND-IN
* Ipt = nf*VT*ln(32)/Rpt with an 8-unit copy of Rpt at the corner, brought up with the
* supply ramp. ncas and pbias are held near their working levels through 100 kohm.
* Ipt and ncas start at 1% rather than zero, because the HBTs' self-heating stalls the
* transient at zero current.
vrpt rpt0 0 dc 1
xrpt0_rppd rpt0 rpt0_1 0 rppd w=1u l=36u
xrpt0_rhigh rpt0_1 rpt0_2 0 rhigh w=1u l=1u
xrpt0_rsil rpt0_2 rpt1 0 rsil w=1u l=40u
xrpt1_rppd rpt1 rpt1_1 0 rppd w=1u l=36u
xrpt1_rhigh rpt1_1 rpt1_2 0 rhigh w=1u l=1u
xrpt1_rsil rpt1_2 rpt2 0 rsil w=1u l=40u
xrpt2_rppd rpt2 rpt2_1 0 rppd w=1u l=36u
xrpt2_rhigh rpt2_1 rpt2_2 0 rhigh w=1u l=1u
xrpt2_rsil rpt2_2 rpt3 0 rsil w=1u l=40u
xrpt3_rppd rpt3 rpt3_1 0 rppd w=1u l=36u
xrpt3_rhigh rpt3_1 rpt3_2 0 rhigh w=1u l=1u
xrpt3_rsil rpt3_2 rpt4 0 rsil w=1u l=40u
xrpt4_rppd rpt4 rpt4_1 0 rppd w=1u l=36u
xrpt4_rhigh rpt4_1 rpt4_2 0 rhigh w=1u l=1u
xrpt4_rsil rpt4_2 rpt5 0 rsil w=1u l=40u
xrpt5_rppd rpt5 rpt5_1 0 rppd w=1u l=36u
xrpt5_rhigh rpt5_1 rpt5_2 0 rhigh w=1u l=1u
xrpt5_rsil rpt5_2 rpt6 0 rsil w=1u l=40u
xrpt6_rppd rpt6 rpt6_1 0 rppd w=1u l=36u
xrpt6_rhigh rpt6_1 rpt6_2 0 rhigh w=1u l=1u
xrpt6_rsil rpt6_2 rpt7 0 rsil w=1u l=40u
xrpt7_rppd rpt7 rpt7_1 0 rppd w=1u l=36u
xrpt7_rhigh rpt7_1 rpt7_2 0 rhigh w=1u l=1u
xrpt7_rsil rpt7_2 0 0 rsil w=1u l=40u
bipt ipt 0 v = 1.018*(1 + 1.5e-4*(temper - 27)) * 8.617333e-5*(temper + 273.15) * ln(32) * (-i(vrpt)) * max(0.01, min(1, time/{ramp}))
gqb vdd vb ipt 0 1
gqs vdd vs ipt 0 0.5 ; the Ipt/2 copy into Qs
gnbias vdd nbias ipt 0 1
gq1 vdd c1 ipt 0 4
gq2 vdd c2 ipt 0 1
bncas ncas_src 0 v = 1.45*max(0.01, min(1, time/{ramp}))
rncas ncas_src ncas 100k
cncas ncas 0 1p
bpbias pbias_src 0 v = max(v(vdd) - 0.9, 0)
rpbias pbias_src pbias 100k

* SELECT DRIVERS
* VDD-level steps with 1 ns edges through 1 kohm: M = 8, then 9, 10, cut, and 10 again.
vsel9_src sel9_pin 0 pwl(0 0 400u 0 400.001u {vdd})
rsel9 sel9_pin sel9 1k
vsel10_src sel10_pin 0 pwl(0 0 500u 0 500.001u {vdd})
rsel10 sel10_pin sel10 1k
vcut_src cut_pin 0 pwl(0 0 600u 0 600.001u {vdd} 700u {vdd} 700.001u 0)
rcut cut_pin cut 1k

* CORE, VD LINE AND SWITCH
xcore c1 c1 c2 c2 e2 vb vs vd qd8 qd9 qd10 tap vd 0 core
vam8 cd8 qd8 dc 0
vam9 cd9 qd9 dc 0
vam10 cd10 qd10 dc 0
xvd vref 0 nbias tap vd vd_gen
vamdd vdd vdd_cell dc 0
vamcas ncas ncas_cell dc 0
xdut vdd_cell 0 cd8 cd9 cd10 sel9 sel10 cut ncas_cell pbias vb_cell vs_cell qd_switch
vamvb vb_cell vb dc 0
vamvs vs_cell vs dc 0

* LOADS
* VB carries the 2 pF sampling capacitor, Vs the two comparator filters of the top.
cvb vb 0 2p
xrf35 vs vsf35 0 rhigh w=0.5u l=380u
xcf35 vsf35 0 cap_cmim w=26u l=26u
xrf75 vs vsf75 0 rhigh w=0.5u l=380u
xcf75 vsf75 0 cap_cmim w=26u l=26u

.control
save v(vb) v(vs) v(vd) v(ncas) v(cd8) v(cd9) v(cd10) i(vam8) i(vam9) i(vam10) i(vamvb) i(vamvs) i(vamdd) i(vamcas)
* POWER-UP
* uic starts every node at 0 V. The operating point at t = 0, with Ipt and ncas at 1%,
* met NaN in the HBT self-heating and needed gmin stepping, so Vb now charges from 0 V
* and settle_us counts that too.
tran 0.1u 800u 0 0.2u uic

* A failed measure keeps its old value, so each one starts from a sentinel and is
* checked before anything is printed. Their own lines go to /dev/null.
set measures = ( vb_m8 vb_m9 vb_m10 vb_cut vb_back vs_m8 vs_m9 vs_m10 iout8 iouts8 iin8 iout10
+ iouts10 iin10a iin10b iin10c ioutcut icell8 icas vcb8_min vcb9_min vcb10_min vce8_max vce9_max
+ vce10_max ncas_top ncas_bottom vb_final err_max t_settle )
foreach name $measures
  let $name = -1e30
end

* VB AND VS AT EACH STATE
meas tran vb_m8 avg v(vb) from=390u to=400u > /dev/null
meas tran vb_m9 avg v(vb) from=490u to=500u > /dev/null
meas tran vb_m10 avg v(vb) from=590u to=600u > /dev/null
meas tran vb_cut avg v(vb) from=690u to=700u > /dev/null
meas tran vb_back avg v(vb) from=790u to=800u > /dev/null
meas tran vs_m8 avg v(vs) from=390u to=400u > /dev/null
meas tran vs_m9 avg v(vs) from=490u to=500u > /dev/null
meas tran vs_m10 avg v(vs) from=590u to=600u > /dev/null

* MIRROR CURRENTS
meas tran iout8 avg i(vamvb) from=390u to=400u > /dev/null
meas tran iouts8 avg i(vamvs) from=390u to=400u > /dev/null
meas tran iin8 avg i(vam8) from=390u to=400u > /dev/null
meas tran iout10 avg i(vamvb) from=590u to=600u > /dev/null
meas tran iouts10 avg i(vamvs) from=590u to=600u > /dev/null
meas tran iin10a avg i(vam8) from=590u to=600u > /dev/null
meas tran iin10b avg i(vam9) from=590u to=600u > /dev/null
meas tran iin10c avg i(vam10) from=590u to=600u > /dev/null
meas tran ioutcut avg i(vamvb) from=690u to=700u > /dev/null
meas tran icell8 avg i(vamdd) from=390u to=400u > /dev/null
meas tran icas avg i(vamcas) from=390u to=400u > /dev/null

* QD COLLECTORS AND NCAS
let vcb8 = v(cd8) - v(vd)
let vcb9 = v(cd9) - v(vd)
let vcb10 = v(cd10) - v(vd)
meas tran vcb8_min min vcb8 from=50u to=800u > /dev/null
meas tran vcb9_min min vcb9 from=50u to=800u > /dev/null
meas tran vcb10_min min vcb10 from=50u to=800u > /dev/null
meas tran vce8_max max v(cd8) from=0 to=800u > /dev/null
meas tran vce9_max max v(cd9) from=0 to=800u > /dev/null
meas tran vce10_max max v(cd10) from=0 to=800u > /dev/null
meas tran ncas_top max v(ncas) from=50u to=800u > /dev/null
meas tran ncas_bottom min v(ncas) from=50u to=800u > /dev/null

* POWER-UP
* Final value is Vb at 400 us; the error is taken 200 us after the 10 us ramp.
meas tran vb_final find v(vb) at=400u > /dev/null
let verr = abs(v(vb) - vb_final)
meas tran err_max max verr from=210u to=400u > /dev/null
meas tran t_settle when verr=1m fall=last from=0 to=400u > /dev/null

let missing = 0
foreach name $measures
  if $name = -1e30
    let missing = missing + 1
  end
end
if missing > 0
  echo "qd_switch: $&missing of the measures found nothing"
else
  let step89 = 1000*(vb_m9 - vb_m8)
  let step910 = 1000*(vb_m10 - vb_m9)
  let back = 1000*(vb_back - vb_m10)
  let vs_vb = 1000*max(max(abs(vs_m8 - vb_m8), abs(vs_m9 - vb_m9)), abs(vs_m10 - vb_m10))
  let gain8 = iout8/iin8
  let gain10 = iout10/(iin10a + iin10b + iin10c)
  let gain_qs = iouts8/iin8
  let gain_qs10 = iouts10/(iin10a + iin10b + iin10c)
  let iout8_ua = 1e6*iout8
  let iout10_ua = 1e6*iout10
  let icut_na = 1e9*ioutcut
  let icell_ua = 1e6*icell8
  let icas_na = 1e9*icas
  let vcb_min = min(min(vcb8_min, vcb9_min), vcb10_min)
  let vce_max = max(max(vce8_max, vce9_max), vce10_max)
  let glitch = 1000*(ncas_top - ncas_bottom)
  let err_mv = 1000*err_max
  let settle_us = 1e6*t_settle - 10
  echo "vb_v = $&vb_m8"
  echo "vb_cut_v = $&vb_cut"
  echo "step_89_mv = $&step89"
  echo "step_910_mv = $&step910"
  echo "return_mv = $&back"
  echo "vs_vb_mv = $&vs_vb"
  echo "mirror_gain = $&gain8"
  echo "mirror_gain_m10 = $&gain10"
  echo "mirror_gain_qs = $&gain_qs"
  echo "mirror_gain_qs_m10 = $&gain_qs10"
  echo "iout_m8_ua = $&iout8_ua"
  echo "iout_m10_ua = $&iout10_ua"
  echo "iout_cut_na = $&icut_na"
  echo "icell_ua = $&icell_ua"
  echo "incas_na = $&icas_na"
  echo "qd_vcb_min_v = $&vcb_min"
  echo "qd_vce_max_v = $&vce_max"
  echo "ncas_glitch_mv = $&glitch"
  echo "settle_err_mv = $&err_mv"
  echo "settle_us = $&settle_us"
end
.endc
.end
