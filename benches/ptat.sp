ptat block bench: Ipt, its copies and the bias levels after a power-up
.param ramp=10u cut=0
.option gear reltol=1e-4 method=gear

* SUPPLIES AND REFERENCE
vdd_src vdd_pin 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rdd vdd_pin vdd 10
vref_src vref_pin 0 dc {vref} pwl(0 0 {ramp} {vref})
rref vref_pin vref 1k

* DEVICE UNDER TEST
* Ammeters sit between the ptat cell and the core's diodes, so Ipt is the current that
* crosses Rpt.
xptat vdd 0 q1 q2 ipt_qb ipt_qs ipt_vd pbias nsteer ptat
vq1 q1 q1_core 0
vq2 q2 q2_core 0
xcore q1_core q1_core q2_core q2_core e2 qb qs vd cd8 cd9 cd10 tap vd 0 core

* NEXT STAGES
* Qb with the 2 pF sampling load, the Vd line, the Qd collectors behind steering devices
* on nsteer, and two comparator tails on pbias.
vqb ipt_qb qb 0
vqs ipt_qs qs 0
cvb qb 0 2p
vvd ipt_vd nbias 0
xvd vref 0 nbias tap vd vd_gen
xsteer8 vdd nsteer cd8 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsteer9 vdd nsteer cd9 0 sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsteer10 vdd nsteer cd10 0 sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtail1 tail1 pbias vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vtail1 tail1 tail1_load 0
xtail1_load tail1_load tail1_load 0 0 sg13_hv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail2 tail2 pbias vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail2_load tail2 tail2 0 0 sg13_hv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
save v(vdd) v(q1) v(q2) v(e2) v(pbias) v(xptat.ncas) v(nsteer) v(xptat.pcas) v(xptat.ngate) v(xptat.d1) v(xptat.d2)
+ v(xptat.p1) v(xptat.p2) v(xptat.startup_gate) v(vd) v(qb) i(vq1) i(vq2) i(vqb) i(vvd) i(vtail1) i(vdd_src)
+ @n.xptat.xms.nsg13_hv_nmos[ids] @n.xptat.xmsk.nsg13_hv_nmos[ids]
* POWER-UP
* uic starts every node at 0 V with the supplies, so the run needs no operating point. One
* at zero supplies met NaN in the HBT self-heating and needed gmin stepping.
tran 0.2u 110u 0 0.5u uic

* FIGURES AT 110 US
meas tran ipt find i(vq2) at=110u
meas tran iq1 find i(vq1) at=110u
meas tran iqb find i(vqb) at=110u
meas tran ivd find i(vvd) at=110u
meas tran itail find i(vtail1) at=110u
meas tran idd find i(vdd_src) at=110u
meas tran ims find @n.xptat.xms.nsg13_hv_nmos[ids] at=110u
meas tran imsk find @n.xptat.xmsk.nsg13_hv_nmos[ids] at=110u
meas tran vq1 find v(q1) at=110u
meas tran vd1 find v(xptat.d1) at=110u
meas tran vngate find v(xptat.ngate) at=110u
meas tran vncas find v(xptat.ncas) at=110u
meas tran vnsteer find v(nsteer) at=110u
meas tran vp2 find v(xptat.p2) at=110u
meas tran vpbias find v(pbias) at=110u
meas tran vsupply find v(vdd) at=110u
meas tran vq2 find v(q2) at=110u
meas tran ve2 find v(e2) at=110u

let ipt_ua = 1e6 * ipt
let ratio = iq1 / ipt
let copy_qb_pct = 100 * (iqb - ipt) / ipt
let copy_vd_pct = 100 * (ivd - ipt) / ipt
let tail_ua = 1e6 * itail
let idd_ua = -1e6 * idd
let startup_na = 1e9 * (abs(ims) + abs(imsk))
let pair_vds_v = vd1 - vq1
let mirror_vsd_v = vsupply - vp2
let ncas_v = vncas
let ngate_v = vngate
let vce_q2_v = vq2 - ve2
let rpt_kohm = 1e-3 * ve2 / ipt
echo "ipt_ua = $&ipt_ua"
echo "q1_ratio = $&ratio"
echo "copy_qb_pct = $&copy_qb_pct"
echo "copy_vd_pct = $&copy_vd_pct"
echo "tail_ua = $&tail_ua"
echo "idd_ua = $&idd_ua"
echo "startup_na = $&startup_na"
echo "pair_vds_v = $&pair_vds_v"
echo "mirror_vsd_v = $&mirror_vsd_v"
echo "ncas_v = $&ncas_v"
echo "nsteer_v = $&vnsteer"
echo "ngate_v = $&ngate_v"
echo "vce_q2_v = $&vce_q2_v"
echo "rpt_kohm = $&rpt_kohm"
.endc
.end
