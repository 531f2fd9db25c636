.subckt comparator vdd vss vth vb pbias out

* TAIL
* Same W/L as the PTAT mirror unit (20u/40u) on its gate line, so the tail copies Ipt,
* 1 uA at 27 C, on a twenty-fifth of the area.
xtail tail pbias vdd vdd sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; W/L of the PTAT unit

* INPUT PAIR
xinb sa vb tail tail sg13_hv_pmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; weak inversion, so hysteresis scales with n*VT; 80 um2 for offset
xint sb vth tail tail sg13_hv_pmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; matches xinb

* LOADS WITH POSITIVE FEEDBACK
* The cross pair is 1.09 times the diode loads. A side switches once its current
* exceeds 1.09 times the other, which puts the trip points about n*VT*ln(1.09)
* either side of vth. Loads and cross pair are long so their ratio, not their
* threshold mismatch, sets the hysteresis.
xloada sa sa vss vss sg13_hv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gm/ID near 6, current mismatch small against the 9% ratio
xloadb sb sb vss vss sg13_hv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xloada
xcrossa sa sb vss vss sg13_hv_nmos w=2.18u l=20u ng=1 as=0.7412p ad=0.7412p ps=5.04u pd=5.04u ; 1.09 x load: hysteresis 8 mV at tt
xcrossb sb sa vss vss sg13_hv_nmos w=2.18u l=20u ng=1 as=0.7412p ad=0.7412p ps=5.04u pd=5.04u ; matches xcrossa

* OUTPUT STAGE
xouta mirror sb vss vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; quarter of a load, 0.25 uA at most
xoutb outb sa vss vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xouta
xmirrord mirror mirror vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; strong inversion at 0.25 uA
xmirroro outb mirror vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmirrord
xinvn out outb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; near minimum, drives a few gates
xinvp out outb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for a centred switching point
.ends comparator
