ptat start-up: Ipt and the start-up branch current 100 us after a supply ramp from zero
.param tramp=10u
* Backward Euler: second-order gear stopped with "timestep too small" in Qs at 13 us
* into the 10 us ramp at slow, while Qs still carried almost no current.
.option reltol=1e-4 method=gear maxord=1
.csparam tramp_s={tramp}

* SUPPLIES AND REFERENCE
vdd_src vdd_pin 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rdd vdd_pin vdd 10
vref_src vref_pin 0 dc {vref} pwl(0 0 {tramp} {vref})
rref vref_pin vref 1k

* PTAT AND CORE
* Ipt is read on vq2, between the ptat cell and Q2's diode, so it is the current through Rpt.
xptat vdd 0 q1 q2 ipt_qb ipt_qs ipt_vd pbias nsteer ptat
vq1 q1 q1_core 0
vq2 q2 q2_core 0
xcore q1_core q1_core q2_core q2_core e2 qb qs vd cd8 cd9 cd10 tap vd 0 core

* NEXT STAGES
vqb ipt_qb qb 0
vqs ipt_qs qs 0
cvb qb 0 2p
vvd ipt_vd nbias 0
xvd vref 0 nbias tap vd vd_gen
xsteer8 vdd nsteer cd8 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsteer9 vdd nsteer cd9 0 sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsteer10 vdd nsteer cd10 0 sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtail1 tail1 pbias vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail1_load tail1 tail1 0 0 sg13_hv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail2 tail2 pbias vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail2_load tail2 tail2 0 0 sg13_hv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RUN TO 110 US AFTER THE RAMP
* The step limit follows the ramp, so a 1 ms ramp costs about as many points as a 10 us one.
* uic starts every node at 0 V with the supplies, so the run needs no operating point. One
* at zero supplies met NaN in the HBT self-heating and needed gmin stepping.
.tran 0.2u {tramp + 110u} 0 {max(0.5u, tramp / 200)} uic

.control
save v(q2_core) v(e2) i(vq2) @n.xptat.xms.nsg13_hv_nmos[ids] @n.xptat.xmsk.nsg13_hv_nmos[ids]
run

* RUN CHECKS
* Each figure starts at a marker that a failed measure leaves in place, and any marker left
* stops the run, so a missing device vector can't pass as a zero.
let tread = tramp_s + 100u
let tend = time[length(time) - 1]
if tend lt tread
  echo "error: the transient stopped at $&tend s, before the read time"
  quit 1
end
let ipt = 1e30
let ims = 1e30
let imsk = 1e30
meas tran ipt find i(vq2) at=$&tread
meas tran ims find @n.xptat.xms.nsg13_hv_nmos[ids] at=$&tread
meas tran imsk find @n.xptat.xmsk.nsg13_hv_nmos[ids] at=$&tread
if (ipt eq 1e30) or (ims eq 1e30) or (imsk eq 1e30)
  echo "error: a figure could not be measured"
  quit 1
end

* FIGURES
let ipt_ua = 1e6 * ipt
let startup_na = 1e9 * (abs(ims) + abs(imsk))
let vce_q2 = v(q2_core) - v(e2)
let vce_q2_max_v = vecmax(vce_q2)
echo "ipt_ua = $&ipt_ua"
echo "startup_na = $&startup_na"
echo "vce_q2_max_v = $&vce_q2_max_v"
.endc
.end
