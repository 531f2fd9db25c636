.subckt qd_switch vdd vss cd8 cd9 cd10 sel9 sel10 cut nsteer pbias vb vs

* SELECT LOGIC ON VDD
xcutbn cutb cut vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, near minimum
xcutbp cutb cut vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS
xnand9a n9 sel9 nand9_mid vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, twice the inverter NMOS
xnand9b nand9_mid cutb vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair
xnand9c n9 sel9 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xnand9d n9 cutb vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xen9n en9 n9 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xen9p en9 n9 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xnand10a n10 sel10 nand10_mid vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, twice the inverter NMOS
xnand10b nand10_mid cutb vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair
xnand10c n10 sel10 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xnand10d n10 cutb vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xen10n en10 n10 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xen10p en10 n10 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic

* STEERING GATE DRIVERS ON NSTEER
* Inverters supplied from the PTAT's steering bias put an on-gate exactly at nsteer, so
* Qd's collectors sit at the same level for every M. Their inputs swing to vdd,
* which turns the PMOS hard off, so nsteer gives gate charge and never static current.
xdrv_on8n on8 cut vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives about 40 fF
xdrv_on8p on8 cut nsteer nsteer sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; source on nsteer
xdrv_off8n off8 cutb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives about 40 fF
xdrv_off8p off8 cutb nsteer nsteer sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; source on nsteer
xdrv_on9n on9 n9 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives about 10 fF
xdrv_on9p on9 n9 nsteer nsteer sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; source on nsteer
xdrv_off9n off9 en9 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives about 10 fF
xdrv_off9p off9 en9 nsteer nsteer sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; source on nsteer
xdrv_on10n on10 n10 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives about 10 fF
xdrv_on10p on10 n10 nsteer nsteer sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; source on nsteer
xdrv_off10n off10 en10 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives about 10 fF
xdrv_off10p off10 en10 nsteer nsteer sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; source on nsteer

* STEERING PAIRS
xto_mirror8 sum on8 cd8 vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak inversion at 0.15 to 0.5 uA keeps cd8 high
xto_dump8 vdd off8 cd8 vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; equal to the mirror side, so Vce holds on a switch
xto_mirror9 sum on9 cd9 vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; an eighth of the current on a quarter of the width
xto_dump9 vdd off9 cd9 vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal to the mirror side
xto_mirror10 sum on10 cd10 vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as group 9
xto_dump10 vdd off10 cd10 vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal to the mirror side

* MIRROR OF GAIN 8 INTO QB AND 4 INTO QS
* The gate line is about 0.9 pF, so the Qd current alone slews it in a few us at power-up
* and it needs no pull-down. The Qs units are the same device, interleaved in the layout.
xmirror_in sum sum vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gm/ID 7 at 0.19 uA: 0.9% gain sigma, which moves Vb by 0.14 mV
xmirror_out0 vb sum vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit copy
xmirror_out1 vb sum vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit copy
xmirror_out2 vb sum vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit copy
xmirror_out3 vb sum vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit copy
xmirror_out4 vb sum vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit copy
xmirror_out5 vb sum vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit copy
xmirror_out6 vb sum vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit copy
xmirror_out7 vb sum vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit copy
xmirror_s0 vs sum vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit copy into Qs
xmirror_s1 vs sum vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit copy into Qs
xmirror_s2 vs sum vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit copy into Qs
xmirror_s3 vs sum vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit copy into Qs
.ends qd_switch
