* SUPPLIES AND REFERENCE
* Each source holds its DC value for op and dc analyses. In a transient it ramps from
* start times its value, so start = 0 gives a power-up and start = 1 a steady supply.
vdd_src vdd_pin 0 dc {vdd} pwl(0 {start*vdd} {ramp} {vdd})
rdd vdd_pin vdd 10
vddc_src vddc_pin 0 dc {vddc} pwl(0 {start*vddc} {ramp} {vddc})
rddc vddc_pin vddc 10
vref_src vref_pin 0 dc {vref} pwl(0 {start*vref} {ramp} {vref})
rref vref_pin vref 1k

* CUT, DRIVEN AT VDDC LEVEL
vcut_src cut_pin 0 dc {cut*vddc} pwl(0 {start*cut*vddc} {ramp} {cut*vddc})
rcut cut_pin cut 1k

* LOADS
* Vb drives the later converter's 2 pF sampling capacitor. Each M bit drives one
* thin-oxide gate on VDDC.
cvb vb 0 2p
xload0n mload0 m0 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xload0p mload0 m0 vddc vddc sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xload1n mload1 m1 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xload1p mload1 m1 vddc vddc sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u

* FRONT END
xfe vdd vddc 0 vref vb m0 m1 cut arbeon_fe
