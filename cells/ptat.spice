.subckt ptat vdd vss q1 q2 ipt_qb ipt_qs ipt_vd pbias nsteer

* Q1 and Q2 are diode-connected in the core, so each one's base current is part of the
* current that its NMOS carries. Rpt then carries exactly the Q2 branch current, and every
* PMOS copy of it is beta-free.

* PMOS MIRROR, 4:1
* Q2's side is the wide-swing diode (gate line at its cascode's drain).
xmp1_0 p1 pbias vdd vdd sg13_hv_pmos w=20u l=40u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; mirror unit: 800 um2, so the 4:1 ratio and each copy hold within 0.1%
xmp1_1 p1 pbias vdd vdd sg13_hv_pmos w=20u l=40u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; unit
xmp1_2 p1 pbias vdd vdd sg13_hv_pmos w=20u l=40u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; unit
xmp1_3 p1 pbias vdd vdd sg13_hv_pmos w=20u l=40u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; unit
xmp2 p2 pbias vdd vdd sg13_hv_pmos w=20u l=40u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; unit
xmpc1_0 ngate pcas p1 vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; cascode unit, moderate inversion
xmpc1_1 ngate pcas p1 vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; cascode unit
xmpc1_2 ngate pcas p1 vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; cascode unit
xmpc1_3 ngate pcas p1 vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; cascode unit
xmpc2 pbias pcas p2 vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; cascode unit

* NMOS PAIR AND CASCODES
* Equal current density in the pair puts Q1 and Q2 plus Rpt at the same voltage, so the
* pair's Vt mismatch adds straight to VT*ln(32). Long and wide for that reason.
xmnc1_0 ngate ncas d1 vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; cascode unit, holds the pair's Vds equal
xmnc1_1 ngate ncas d1 vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; cascode unit
xmnc1_2 ngate ncas d1 vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; cascode unit
xmnc1_3 ngate ncas d1 vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; cascode unit
xmnc2 pbias ncas d2 vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; cascode unit
xmn1_0 d1 ngate q1 vss sg13_hv_nmos w=40u l=40u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; pair unit: 1600 um2, 0.18 mV Vt sigma, which adds to VT*ln(32)
xmn1_1 d1 ngate q1 vss sg13_hv_nmos w=40u l=40u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; pair unit
xmn1_2 d1 ngate q1 vss sg13_hv_nmos w=40u l=40u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; pair unit
xmn1_3 d1 ngate q1 vss sg13_hv_nmos w=40u l=40u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; pair unit
xmn2 d2 ngate q2 vss sg13_hv_nmos w=40u l=40u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; pair unit

* IPT COPIES
xmcq cq pbias vdd vdd sg13_hv_pmos w=20u l=40u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; unit: copy into Qb
xmcqc ipt_qb pcas cq vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; cascode unit, holds the copy over the supply range
xmcs_a cs1 pbias vdd vdd sg13_hv_pmos w=20u l=40u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; two units in series copy Ipt/2 into Qs
xmcs_b cs2 pbias cs1 vdd sg13_hv_pmos w=20u l=40u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; lower unit of the series pair, same bulk
xmcsc ipt_qs pcas cs2 vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; cascode unit
xmcv cv pbias vdd vdd sg13_hv_pmos w=20u l=40u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; unit: copy into the Vd sink's diode
xmcvc ipt_vd pcas cv vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; cascode unit

* CASCODE BIAS
* ncas is a long NMOS diode standing in for Vbe plus the pair's Vds, with a cascode-density
* diode on top, so the pair's drains sit 0.1 to 0.2 V above Q1. pcas is a weak PMOS diode
* that leaves the mirror units about 0.3 V of Vds.
xmbp ncas pbias vdd vdd sg13_hv_pmos w=2.5u l=20u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; a quarter of the unit W/L, 0.25 uA
xmba ncas ncas nmid vss sg13_hv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; cascode density at a quarter of the current
xmbb nmid nmid vss vss sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Vgs near Vbe of Q1 plus 0.15 V over temperature
xmgs pcas nmid vss vss sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of xmbb, 0.25 uA
xmg pcas pcas vdd vdd sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a tenth of the unit's W/L at a quarter of its current

* STEERING BIAS FOR THE QD COLLECTORS
* The same stack with a shorter bottom diode, 0.27 V below ncas. A Qd group that carries
* almost no current (at power-up, or with Vd still low) lets its collector rise to this
* level less a cut-off Vgs, which must stay under 1.2 V.
xmsp nsteer pbias vdd vdd sg13_hv_pmos w=2.5u l=20u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; a quarter of the unit W/L, 0.25 uA
xmsa nsteer nsteer nsmid vss sg13_hv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; as xmba
xmsb nsmid nsmid vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.27 V below xmbb at every corner

* START-UP
* The capacitor holds startup_gate near VDD through the ramp, so xms pulls the mirror gate
* down while the loop is off. Once the pair's gate line is up, xmsk discharges
* startup_gate and the start-up devices carry no current.
* xmsc pulls pcas down with pbias so the PMOS cascodes conduct from the start. Left to its
* weak diode, pcas comes up last and xms drags pbias far down meanwhile. Ipt then
* overshoots three to four times, and the Vd sink's copy holds Vd low for some 30 us while
* the starved Qd collectors float above 1.2 V.
xcs vdd startup_gate cap_cmim w=10u l=10u ; 150 fF against about 80 fF on startup_gate
xms pbias startup_gate vss vss sg13_hv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, so a few uA at most
xmsc pcas startup_gate vss vss sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; its gate load on startup_gate eases xms, so Ipt overshoots by a third at slow
xmsk startup_gate ngate vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; on once ngate passes its Vt, 0.6 V below its working level
.ends ptat
