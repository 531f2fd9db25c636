.subckt arbeon_fe vdd vddc vss vref vb m0 m1 cut

* BIAS AND CORE
xptat vdd vss q1 q2 vb nbias pbias nsteer ptat
xcore q1 q1 q2 q2 e2 vb vd cd8 cd9 cd10 tap vd vss core

* VD LINE
xvd vref vss nbias tap vd vd_gen

* QD STEERING AND MIRROR
xqd vdd vss cd8 cd9 cd10 c35 c75 cuth nsteer pbias vb qd_switch

* THRESHOLDS AND COMPARATORS
xth vref vss vth35 vth75 thresholds
xcmp35 vdd vss vth35 vb pbias c35 comparator
xcmp75 vdd vss vth75 vb pbias c75 comparator

* LOGIC INTERFACE
xdown0 vdd vddc vss c35 m0 level_down
xdown1 vdd vddc vss c75 m1 level_down
xup vdd vddc vss cut cuth level_up

* WIRE LOADS, CORE
* Estimates for the array's collector, base and resistor runs until the core is drawn.
cw_q1 q1 vss 50f
cw_q2 q2 vss 60f
cw_e2 e2 vss 60f
cw_vb vb vss 40f
cw_vd vd vss 60f
cw_cd8 cd8 vss 40f
cw_cd9 cd9 vss 10f
cw_cd10 cd10 vss 10f
cw_tap tap vss 30f

* WIRE LOADS, BIAS
cw_nbias nbias vss 15f
cw_pbias pbias vss 30f
cw_nsteer nsteer vss 30f

* WIRE LOADS, COMPARATORS AND LOGIC
cw_vth35 vth35 vss 15f
cw_vth75 vth75 vss 15f
cw_c35 c35 vss 15f
cw_c75 c75 vss 15f
cw_cuth cuth vss 15f
cw_m0 m0 vss 10f
cw_m1 m1 vss 10f
.ends arbeon_fe
