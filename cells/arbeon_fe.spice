.subckt arbeon_fe vdd vddc vss vref vb m0 m1 cut

* BIAS AND CORE
xptat vdd vss q1 q2 vb vs nbias pbias nsteer ptat
xcore q1 q1 q2 q2 e2 vb vs vd cd8 cd9 cd10 tap vd vss core

* VD LINE
xvd vref vss nbias tap vd vd_gen

* QD STEERING AND MIRROR
xqd vdd vss cd8 cd9 cd10 c35 c75 cuth nsteer pbias vb vs qd_switch

* THRESHOLDS AND COMPARATORS
xth vref vss vth35 vth75 thresholds
* Each comparator watches the sense replica Vs through its own RC, never VB: a kick on
* VB that reaches Vs through stray capacitance is cut about fifty times, and the
* comparator's own kickback stays off Qs.
xrf35 vs vsf35 vss rhigh w=0.5u l=380u ; about 1 Mohm
xcf35 vsf35 vss cap_cmim w=26u l=26u ; about 1 pF: 1 us against a kick of tens of ns
xrf75 vs vsf75 vss rhigh w=0.5u l=380u ; as xrf35
xcf75 vsf75 vss cap_cmim w=26u l=26u ; as xcf35
xcmp35 vdd vss vth35 vsf35 pbias c35 comparator
xcmp75 vdd vss vth75 vsf75 pbias c75 comparator

* LOGIC INTERFACE
xdown0 vdd vddc vss c35 m0 level_down
xdown1 vdd vddc vss c75 m1 level_down
xup vdd vddc vss cut cuth level_up

* WIRE LOADS, TOP
* The drawn core's own wiring comes from its extraction (0.5 fF from cb to cs). The
* runs from the core to the Qd mirror and the comparators are not drawn yet.
cw_vb vb vss 20f
cw_vs vs vss 20f
cw_vbvs vb vs 10f ; VB to Vs along the mirror outputs, kept as the estimate
cw_vd vd vss 30f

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
