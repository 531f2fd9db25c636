.subckt level_down vdd vddc vss in out

* VDD INVERTER
xn1 mid in vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; near minimum, one gate of load
xp1 mid in vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for a centred switching point

* VDDC INVERTER
* Its gate swings to VDD, so the PMOS is cut off hard when the output is low.
xn2 out mid vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; full VDD on the gate, minimum is enough
xp2 out mid vddc vddc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; only 1.08 V of drive at slow, so wider
.ends level_down
