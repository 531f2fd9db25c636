vd_gen line against the need of one Qd group
.option gear reltol=1e-4

* SUPPLIES AND REFERENCE
vdd_src vdd 0 dc {vdd}
vref_src vref_pin 0 dc {vref}
rref vref_pin vref 1k

* PTAT STAND-IN
* Ipt = nf*VT*ln(32)/Rpt stands in for the ptat cell, with Rpt an 8-unit copy of
* the core's at the corner and nf(T) taken from the HBT card (nf = 1.018, tnf = 1.5e-4).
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
bipt ipt 0 v = 1.018*(1 + 1.5e-4*(temper - 27)) * 8.617333e-5*(temper + 273.15) * ln(32) * (-i(vrpt))
gnbias vdd nbias ipt 0 1

* CORE
* Q1, Q2 and Qb are kept at their working currents only so that no HBT sits at zero current.
xcore c1 c1 c2 c2 e2 cb cs vd cd8 cd9 cd10 tap vd 0 core
gq1 vdd c1 ipt 0 4
gq2 vdd c2 ipt 0 1
gqb vdd cb ipt 0 2.5
gqs vdd cs ipt 0 1.25
ccb cb 0 2p

* QD COLLECTORS
* NMOS cascodes on a fixed ncas stand-in hold the collectors where qd_switch puts them.
vncas ncas 0 dc 1.45
vam8 vdd d8 dc 0
xcas8 d8 ncas cd8 0 sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak inversion at 0.2 uA
xcas9 vdd ncas cd9 0 sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; an eighth of the current
xcas10 vdd ncas cd10 0 sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; an eighth of the current

* DEVICE UNDER TEST
xvd vref 0 nbias tap vd vd_gen
itest 0 vd dc 0

* NEED OF ONE QD GROUP
* A 64-instance copy of Qd8 at the collector voltage of cd8 is servoed to carry
* 0.19*Ipt; its base voltage is the line that vd must follow. At the slow and fast
* HBT cards the need is moved back by nf*VT*ln(vbic_is), so vd is judged against the
* typical card's need. Ipt still follows the resistor corner there, which moves the need
* by nf*VT*ln(Ipt/Ipt_tt), about 3 mV, so vd_err_mv is a design figure at tt only.
ecol colx 0 cd8 0 1
vamneed colx colr dc 0
fneed nneed 0 vamneed 1
gneed 0 nneed ipt 0 0.19
rneed nneed 0 1e12
ebase needcard 0 nneed 0 1
bneedtt need 0 v = v(needcard) + 1.018*(1 + 1.5e-4*(temper - 27)) * 8.617333e-5*(temper + 273.15) * ln(vbic_is)
xneed0 colr needcard 0 0 npn13G2
xneed1 colr needcard 0 0 npn13G2
xneed2 colr needcard 0 0 npn13G2
xneed3 colr needcard 0 0 npn13G2
xneed4 colr needcard 0 0 npn13G2
xneed5 colr needcard 0 0 npn13G2
xneed6 colr needcard 0 0 npn13G2
xneed7 colr needcard 0 0 npn13G2
xneed8 colr needcard 0 0 npn13G2
xneed9 colr needcard 0 0 npn13G2
xneed10 colr needcard 0 0 npn13G2
xneed11 colr needcard 0 0 npn13G2
xneed12 colr needcard 0 0 npn13G2
xneed13 colr needcard 0 0 npn13G2
xneed14 colr needcard 0 0 npn13G2
xneed15 colr needcard 0 0 npn13G2
xneed16 colr needcard 0 0 npn13G2
xneed17 colr needcard 0 0 npn13G2
xneed18 colr needcard 0 0 npn13G2
xneed19 colr needcard 0 0 npn13G2
xneed20 colr needcard 0 0 npn13G2
xneed21 colr needcard 0 0 npn13G2
xneed22 colr needcard 0 0 npn13G2
xneed23 colr needcard 0 0 npn13G2
xneed24 colr needcard 0 0 npn13G2
xneed25 colr needcard 0 0 npn13G2
xneed26 colr needcard 0 0 npn13G2
xneed27 colr needcard 0 0 npn13G2
xneed28 colr needcard 0 0 npn13G2
xneed29 colr needcard 0 0 npn13G2
xneed30 colr needcard 0 0 npn13G2
xneed31 colr needcard 0 0 npn13G2
xneed32 colr needcard 0 0 npn13G2
xneed33 colr needcard 0 0 npn13G2
xneed34 colr needcard 0 0 npn13G2
xneed35 colr needcard 0 0 npn13G2
xneed36 colr needcard 0 0 npn13G2
xneed37 colr needcard 0 0 npn13G2
xneed38 colr needcard 0 0 npn13G2
xneed39 colr needcard 0 0 npn13G2
xneed40 colr needcard 0 0 npn13G2
xneed41 colr needcard 0 0 npn13G2
xneed42 colr needcard 0 0 npn13G2
xneed43 colr needcard 0 0 npn13G2
xneed44 colr needcard 0 0 npn13G2
xneed45 colr needcard 0 0 npn13G2
xneed46 colr needcard 0 0 npn13G2
xneed47 colr needcard 0 0 npn13G2
xneed48 colr needcard 0 0 npn13G2
xneed49 colr needcard 0 0 npn13G2
xneed50 colr needcard 0 0 npn13G2
xneed51 colr needcard 0 0 npn13G2
xneed52 colr needcard 0 0 npn13G2
xneed53 colr needcard 0 0 npn13G2
xneed54 colr needcard 0 0 npn13G2
xneed55 colr needcard 0 0 npn13G2
xneed56 colr needcard 0 0 npn13G2
xneed57 colr needcard 0 0 npn13G2
xneed58 colr needcard 0 0 npn13G2
xneed59 colr needcard 0 0 npn13G2
xneed60 colr needcard 0 0 npn13G2
xneed61 colr needcard 0 0 npn13G2
xneed62 colr needcard 0 0 npn13G2
xneed63 colr needcard 0 0 npn13G2
.nodeset v(nneed)=0.5

.control
save v(vd) v(need) v(ipt) i(vam8) v(xvd.source_sink0) v(xvd.source_diode) v(nbias) @n.xvd.xmsink0.nsg13_hv_nmos[vdss]
dc temp -30 105 3
wrdata vd_line.txt v(vd) v(need) v(ipt)

* LINE ERROR
let vd_err = 1000*vecmax(abs(v(vd) - v(need)))
echo "vd_err_mv = $&vd_err"
meas dc vd27 find v(vd) at=27
meas dc vd105 find v(vd) at=105
echo "vd_27_v = $&vd27"
echo "vd_105_v = $&vd105"

* SINK HEADROOM
let headroom = vecmin(v(vd) - v(xvd.source_sink0) - @n.xvd.xmsink0.nsg13_hv_nmos[vdss])
echo "sink_headroom_v = $&headroom"

* QD CURRENT AT 27 C
let ratio = i(vam8)/v(ipt)
meas dc icd27 find ratio at=27
echo "icd_ratio = $&icd27"

* VD NODE RESISTANCE
* 10 nA into vd at three temperatures; ngspice's tf stops on these devices.
set rmax = 0
foreach t -30 27 105
  option temp=$t
  alter itest dc=0
  op
  let vtmp = v(vd)
  set vzero = "$&vtmp"
  alter itest dc=10e-9
  op
  let rstep = (v(vd) - $vzero)/10e-9
  if rstep > $rmax
    set rmax = "$&rstep"
  end
end
alter itest dc=0
let rnode_k = $rmax/1000
echo "rnode_kohm = $&rnode_k"
.endc
.end
