.subckt vd_gen_unit a b vss
* The composite unit of Rpt and Rx in the core, weighted for low spread and near-zero TC
xrppd a n1 vss rppd w=1u l=36u
xrhigh n1 n2 vss rhigh w=4u l=4.6u ; 1.2% sigma against 5% for 1u x 1u, same value and TC
xrsil n2 b vss rsil w=1u l=40u
.ends vd_gen_unit

.subckt vd_gen vref vss nbias tap vd

* STRING, 9 UNITS ABOVE THE TAP AND 56.5 BELOW
* a = 0.8626 and the tap's Thevenin resistance is 7.76 units. Both were fitted, with
* the trim, to the base voltage that one Qd group needs for 0.19*Ipt from -30 to 105 C,
* on the PTAT cell's Ipt.
* The upper part sets most of the line's mismatch, so it is two parallel chains of 18.

* upper chain a
xrtopa0 vref rtopa0 vss vd_gen_unit
xrtopa1 rtopa0 rtopa1 vss vd_gen_unit
xrtopa2 rtopa1 rtopa2 vss vd_gen_unit
xrtopa3 rtopa2 rtopa3 vss vd_gen_unit
xrtopa4 rtopa3 rtopa4 vss vd_gen_unit
xrtopa5 rtopa4 rtopa5 vss vd_gen_unit
xrtopa6 rtopa5 rtopa6 vss vd_gen_unit
xrtopa7 rtopa6 rtopa7 vss vd_gen_unit
xrtopa8 rtopa7 rtopa8 vss vd_gen_unit
xrtopa9 rtopa8 rtopa9 vss vd_gen_unit
xrtopa10 rtopa9 rtopa10 vss vd_gen_unit
xrtopa11 rtopa10 rtopa11 vss vd_gen_unit
xrtopa12 rtopa11 rtopa12 vss vd_gen_unit
xrtopa13 rtopa12 rtopa13 vss vd_gen_unit
xrtopa14 rtopa13 rtopa14 vss vd_gen_unit
xrtopa15 rtopa14 rtopa15 vss vd_gen_unit
xrtopa16 rtopa15 rtopa16 vss vd_gen_unit
xrtopa17 rtopa16 string_tap vss vd_gen_unit

* upper chain b
xrtopb0 vref rtopb0 vss vd_gen_unit
xrtopb1 rtopb0 rtopb1 vss vd_gen_unit
xrtopb2 rtopb1 rtopb2 vss vd_gen_unit
xrtopb3 rtopb2 rtopb3 vss vd_gen_unit
xrtopb4 rtopb3 rtopb4 vss vd_gen_unit
xrtopb5 rtopb4 rtopb5 vss vd_gen_unit
xrtopb6 rtopb5 rtopb6 vss vd_gen_unit
xrtopb7 rtopb6 rtopb7 vss vd_gen_unit
xrtopb8 rtopb7 rtopb8 vss vd_gen_unit
xrtopb9 rtopb8 rtopb9 vss vd_gen_unit
xrtopb10 rtopb9 rtopb10 vss vd_gen_unit
xrtopb11 rtopb10 rtopb11 vss vd_gen_unit
xrtopb12 rtopb11 rtopb12 vss vd_gen_unit
xrtopb13 rtopb12 rtopb13 vss vd_gen_unit
xrtopb14 rtopb13 rtopb14 vss vd_gen_unit
xrtopb15 rtopb14 rtopb15 vss vd_gen_unit
xrtopb16 rtopb15 rtopb16 vss vd_gen_unit
xrtopb17 rtopb16 string_tap vss vd_gen_unit

* 56.5 units below the tap
xrbot0 string_tap rbot0 vss vd_gen_unit
xrbot1 rbot0 rbot1 vss vd_gen_unit
xrbot2 rbot1 rbot2 vss vd_gen_unit
xrbot3 rbot2 rbot3 vss vd_gen_unit
xrbot4 rbot3 rbot4 vss vd_gen_unit
xrbot5 rbot4 rbot5 vss vd_gen_unit
xrbot6 rbot5 rbot6 vss vd_gen_unit
xrbot7 rbot6 rbot7 vss vd_gen_unit
xrbot8 rbot7 rbot8 vss vd_gen_unit
xrbot9 rbot8 rbot9 vss vd_gen_unit
xrbot10 rbot9 rbot10 vss vd_gen_unit
xrbot11 rbot10 rbot11 vss vd_gen_unit
xrbot12 rbot11 rbot12 vss vd_gen_unit
xrbot13 rbot12 rbot13 vss vd_gen_unit
xrbot14 rbot13 rbot14 vss vd_gen_unit
xrbot15 rbot14 rbot15 vss vd_gen_unit
xrbot16 rbot15 rbot16 vss vd_gen_unit
xrbot17 rbot16 rbot17 vss vd_gen_unit
xrbot18 rbot17 rbot18 vss vd_gen_unit
xrbot19 rbot18 rbot19 vss vd_gen_unit
xrbot20 rbot19 rbot20 vss vd_gen_unit
xrbot21 rbot20 rbot21 vss vd_gen_unit
xrbot22 rbot21 rbot22 vss vd_gen_unit
xrbot23 rbot22 rbot23 vss vd_gen_unit
xrbot24 rbot23 rbot24 vss vd_gen_unit
xrbot25 rbot24 rbot25 vss vd_gen_unit
xrbot26 rbot25 rbot26 vss vd_gen_unit
xrbot27 rbot26 rbot27 vss vd_gen_unit
xrbot28 rbot27 rbot28 vss vd_gen_unit
xrbot29 rbot28 rbot29 vss vd_gen_unit
xrbot30 rbot29 rbot30 vss vd_gen_unit
xrbot31 rbot30 rbot31 vss vd_gen_unit
xrbot32 rbot31 rbot32 vss vd_gen_unit
xrbot33 rbot32 rbot33 vss vd_gen_unit
xrbot34 rbot33 rbot34 vss vd_gen_unit
xrbot35 rbot34 rbot35 vss vd_gen_unit
xrbot36 rbot35 rbot36 vss vd_gen_unit
xrbot37 rbot36 rbot37 vss vd_gen_unit
xrbot38 rbot37 rbot38 vss vd_gen_unit
xrbot39 rbot38 rbot39 vss vd_gen_unit
xrbot40 rbot39 rbot40 vss vd_gen_unit
xrbot41 rbot40 rbot41 vss vd_gen_unit
xrbot42 rbot41 rbot42 vss vd_gen_unit
xrbot43 rbot42 rbot43 vss vd_gen_unit
xrbot44 rbot43 rbot44 vss vd_gen_unit
xrbot45 rbot44 rbot45 vss vd_gen_unit
xrbot46 rbot45 rbot46 vss vd_gen_unit
xrbot47 rbot46 rbot47 vss vd_gen_unit
xrbot48 rbot47 rbot48 vss vd_gen_unit
xrbot49 rbot48 rbot49 vss vd_gen_unit
xrbot50 rbot49 rbot50 vss vd_gen_unit
xrbot51 rbot50 rbot51 vss vd_gen_unit
xrbot52 rbot51 rbot52 vss vd_gen_unit
xrbot53 rbot52 rbot53 vss vd_gen_unit
xrbot54 rbot53 rbot54 vss vd_gen_unit
xrbot55 rbot54 string_half vss vd_gen_unit

* half unit, two in parallel
xrhalfa string_half vss vss vd_gen_unit
xrhalfb string_half vss vss vd_gen_unit

* TAP TRIM
* A third of a unit in series with the core's Rx, three in parallel, sets the slope of the
* line finer than whole units of Rx.

xrtrim0 string_tap tap vss vd_gen_unit
xrtrim1 string_tap tap vss vd_gen_unit
xrtrim2 string_tap tap vss vd_gen_unit

* SINK OF 3*IPT
* The drain is vd itself, 0.36 V at 105 C, so the sink is uncascoded: a diode unit and three
* equal units, each a long NMOS near weak inversion on 0.1 V of rppd degeneration.
xmdiode nbias nbias source_diode vss sg13_hv_nmos w=160u l=10u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u ; 1600 um2 near weak inversion: 0.15% ratio sigma, Vds - Vdsat 0.11 V at fast 105 C
xrdiode source_diode vss vss rppd w=2u l=660u ; 0.1 V at Ipt; w=2u halves its share of the ratio error
xmsink0 vd nbias source_sink0 vss sg13_hv_nmos w=160u l=10u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u ; equal to the diode unit
xrsink0 source_sink0 vss vss rppd w=2u l=660u ; equal to the diode unit's
xmsink1 vd nbias source_sink1 vss sg13_hv_nmos w=160u l=10u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u ; equal to the diode unit
xrsink1 source_sink1 vss vss rppd w=2u l=660u ; equal to the diode unit's
xmsink2 vd nbias source_sink2 vss sg13_hv_nmos w=160u l=10u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u ; equal to the diode unit
xrsink2 source_sink2 vss vss rppd w=2u l=660u ; equal to the diode unit's
.ends vd_gen
