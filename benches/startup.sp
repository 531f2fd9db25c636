ptat start-up bench: supply ramp from zero, Ipt and start-up current 100 us after the ramp

.option method=gear reltol=1e-4
.param tramp=10u

* SUPPLY
* Every node starts at 0 V and the ramp is the only excitation.
vsupply vdd_source 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_source vdd 10
vtails tails_source 0 pwl(0 0 {tramp} {vdd})
rtails tails_source vdd_tails 10

* the ramp time as a node voltage, so that .control can read it
vtramp tramp_value 0 {tramp}
.tran 0.1u {tramp + 101u} 0 {min(2u, max(0.5u, tramp / 500))}

* DEVICE UNDER TEST
xptat vdd 0 c1 b1 c2 b2 e2 ipt_qb ipt_vd pbias ncas ptat
xcore c1 b1 c2 b2 e2 cb bd cd8 cd9 cd10 0 bd 0 core

* LOADS
vmeas_qb ipt_qb cb 0
cvb cb 0 2p
vmeas_vd ipt_vd vd_diode 0
xvd_diode vd_diode vd_diode 0 0 sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsteer8 vdd ncas cd8 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsteer9 vdd ncas cd9 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsteer10 vdd ncas cd10 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail1 tail1 pbias vdd_tails vdd_tails sg13_hv_pmos w=5u l=40u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xtail1_load tail1 tail1 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail2 tail2 pbias vdd_tails vdd_tails sg13_hv_pmos w=5u l=40u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xtail2_load tail2 tail2 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RPT REPLICA
* Eight composite units driven at v(e2) give the current through Rpt, so Ipt is read without
* assuming the resistor's value at the corner and temperature.
erpt rpt_drive 0 e2 0 1
vmeas_rpt rpt_drive rpt_top 0
xrpt rpt_top 0 rpt_replica

.subckt rpt_replica top vss
xu0p top u0a vss rppd w=1u l=36u
xu0h u0a u0b vss rhigh w=1u l=1u
xu0s u0b u1 vss rsil w=1u l=40u
xu1p u1 u1a vss rppd w=1u l=36u
xu1h u1a u1b vss rhigh w=1u l=1u
xu1s u1b u2 vss rsil w=1u l=40u
xu2p u2 u2a vss rppd w=1u l=36u
xu2h u2a u2b vss rhigh w=1u l=1u
xu2s u2b u3 vss rsil w=1u l=40u
xu3p u3 u3a vss rppd w=1u l=36u
xu3h u3a u3b vss rhigh w=1u l=1u
xu3s u3b u4 vss rsil w=1u l=40u
xu4p u4 u4a vss rppd w=1u l=36u
xu4h u4a u4b vss rhigh w=1u l=1u
xu4s u4b u5 vss rsil w=1u l=40u
xu5p u5 u5a vss rppd w=1u l=36u
xu5h u5a u5b vss rhigh w=1u l=1u
xu5s u5b u6 vss rsil w=1u l=40u
xu6p u6 u6a vss rppd w=1u l=36u
xu6h u6a u6b vss rhigh w=1u l=1u
xu6s u6b u7 vss rsil w=1u l=40u
xu7p u7 u7a vss rppd w=1u l=36u
xu7h u7a u7b vss rhigh w=1u l=1u
xu7s u7b vss vss rsil w=1u l=40u
.ends rpt_replica

.control
set failed = 0
save all @n.xptat.xms.nsg13_hv_nmos[ids] @n.xptat.xmsk.nsg13_hv_nmos[ids]
run
let tread = v(tramp_value)[0] + 100u
let tstop = tread + 1u
let last = length(time) - 1
if time[last] lt tstop - 1n
  echo "error: the transient stopped short"
  quit 1
end

* FIGURES
* Read at the first time point at or after tread. The start-up branch is the injector XMS
* plus the diode pair that XMSK sinks.
let index = 0
while time[index] lt tread
  let index = index + 1
end
let ipt_ua = 1e6 * i(vmeas_rpt)[index]
let startup_na = 1e9 * (abs(@n.xptat.xms.nsg13_hv_nmos[ids][index]) + abs(@n.xptat.xmsk.nsg13_hv_nmos[ids][index]))
let vce_q1 = vecmax(v(c1))
let vce_q2 = vecmax(v(c2) - v(e2))
let vce_max_v = vce_q1
if vce_q2 gt vce_q1
  let vce_max_v = vce_q2
end
let idd_ua = -1e6 * i(vsupply)[index]
echo "ipt_ua = $&ipt_ua"
echo "startup_na = $&startup_na"
echo "vce_max_v = $&vce_max_v"
echo "idd_ua = $&idd_ua"
.endc

.end
