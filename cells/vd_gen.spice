.subckt vd_gen vref vss nbias tap vd

* STRING, 9 UNITS ABOVE THE TAP AND 61.5 BELOW
* a = 0.8723 and the tap's Thevenin resistance is 7.85 units. Both were fitted
* with Rx to the base voltage that one Qd group needs for 0.19*Ipt, -30 to 105 C.
* The upper part sets most of the line's mismatch, so it is two parallel chains of 18.
xrtopa0_rppd vref rtopa0_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopa0_rhigh rtopa0_1 rtopa0_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopa0_rsil rtopa0_2 rtopa0 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopa1_rppd rtopa0 rtopa1_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopa1_rhigh rtopa1_1 rtopa1_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopa1_rsil rtopa1_2 rtopa1 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopa2_rppd rtopa1 rtopa2_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopa2_rhigh rtopa2_1 rtopa2_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopa2_rsil rtopa2_2 rtopa2 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopa3_rppd rtopa2 rtopa3_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopa3_rhigh rtopa3_1 rtopa3_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopa3_rsil rtopa3_2 rtopa3 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopa4_rppd rtopa3 rtopa4_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopa4_rhigh rtopa4_1 rtopa4_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopa4_rsil rtopa4_2 rtopa4 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopa5_rppd rtopa4 rtopa5_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopa5_rhigh rtopa5_1 rtopa5_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopa5_rsil rtopa5_2 rtopa5 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopa6_rppd rtopa5 rtopa6_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopa6_rhigh rtopa6_1 rtopa6_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopa6_rsil rtopa6_2 rtopa6 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopa7_rppd rtopa6 rtopa7_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopa7_rhigh rtopa7_1 rtopa7_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopa7_rsil rtopa7_2 rtopa7 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopa8_rppd rtopa7 rtopa8_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopa8_rhigh rtopa8_1 rtopa8_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopa8_rsil rtopa8_2 rtopa8 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopa9_rppd rtopa8 rtopa9_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopa9_rhigh rtopa9_1 rtopa9_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopa9_rsil rtopa9_2 rtopa9 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopa10_rppd rtopa9 rtopa10_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopa10_rhigh rtopa10_1 rtopa10_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopa10_rsil rtopa10_2 rtopa10 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopa11_rppd rtopa10 rtopa11_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopa11_rhigh rtopa11_1 rtopa11_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopa11_rsil rtopa11_2 rtopa11 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopa12_rppd rtopa11 rtopa12_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopa12_rhigh rtopa12_1 rtopa12_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopa12_rsil rtopa12_2 rtopa12 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopa13_rppd rtopa12 rtopa13_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopa13_rhigh rtopa13_1 rtopa13_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopa13_rsil rtopa13_2 rtopa13 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopa14_rppd rtopa13 rtopa14_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopa14_rhigh rtopa14_1 rtopa14_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopa14_rsil rtopa14_2 rtopa14 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopa15_rppd rtopa14 rtopa15_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopa15_rhigh rtopa15_1 rtopa15_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopa15_rsil rtopa15_2 rtopa15 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopa16_rppd rtopa15 rtopa16_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopa16_rhigh rtopa16_1 rtopa16_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopa16_rsil rtopa16_2 rtopa16 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopa17_rppd rtopa16 rtopa17_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopa17_rhigh rtopa17_1 rtopa17_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopa17_rsil rtopa17_2 string_tap vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopb0_rppd vref rtopb0_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopb0_rhigh rtopb0_1 rtopb0_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopb0_rsil rtopb0_2 rtopb0 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopb1_rppd rtopb0 rtopb1_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopb1_rhigh rtopb1_1 rtopb1_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopb1_rsil rtopb1_2 rtopb1 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopb2_rppd rtopb1 rtopb2_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopb2_rhigh rtopb2_1 rtopb2_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopb2_rsil rtopb2_2 rtopb2 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopb3_rppd rtopb2 rtopb3_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopb3_rhigh rtopb3_1 rtopb3_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopb3_rsil rtopb3_2 rtopb3 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopb4_rppd rtopb3 rtopb4_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopb4_rhigh rtopb4_1 rtopb4_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopb4_rsil rtopb4_2 rtopb4 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopb5_rppd rtopb4 rtopb5_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopb5_rhigh rtopb5_1 rtopb5_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopb5_rsil rtopb5_2 rtopb5 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopb6_rppd rtopb5 rtopb6_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopb6_rhigh rtopb6_1 rtopb6_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopb6_rsil rtopb6_2 rtopb6 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopb7_rppd rtopb6 rtopb7_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopb7_rhigh rtopb7_1 rtopb7_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopb7_rsil rtopb7_2 rtopb7 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopb8_rppd rtopb7 rtopb8_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopb8_rhigh rtopb8_1 rtopb8_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopb8_rsil rtopb8_2 rtopb8 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopb9_rppd rtopb8 rtopb9_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopb9_rhigh rtopb9_1 rtopb9_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopb9_rsil rtopb9_2 rtopb9 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopb10_rppd rtopb9 rtopb10_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopb10_rhigh rtopb10_1 rtopb10_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopb10_rsil rtopb10_2 rtopb10 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopb11_rppd rtopb10 rtopb11_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopb11_rhigh rtopb11_1 rtopb11_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopb11_rsil rtopb11_2 rtopb11 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopb12_rppd rtopb11 rtopb12_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopb12_rhigh rtopb12_1 rtopb12_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopb12_rsil rtopb12_2 rtopb12 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopb13_rppd rtopb12 rtopb13_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopb13_rhigh rtopb13_1 rtopb13_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopb13_rsil rtopb13_2 rtopb13 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopb14_rppd rtopb13 rtopb14_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopb14_rhigh rtopb14_1 rtopb14_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopb14_rsil rtopb14_2 rtopb14 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopb15_rppd rtopb14 rtopb15_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopb15_rhigh rtopb15_1 rtopb15_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopb15_rsil rtopb15_2 rtopb15 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopb16_rppd rtopb15 rtopb16_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopb16_rhigh rtopb16_1 rtopb16_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopb16_rsil rtopb16_2 rtopb16 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrtopb17_rppd rtopb16 rtopb17_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrtopb17_rhigh rtopb17_1 rtopb17_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrtopb17_rsil rtopb17_2 string_tap vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot0_rppd string_tap rbot0_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot0_rhigh rbot0_1 rbot0_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot0_rsil rbot0_2 rbot0 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot1_rppd rbot0 rbot1_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot1_rhigh rbot1_1 rbot1_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot1_rsil rbot1_2 rbot1 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot2_rppd rbot1 rbot2_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot2_rhigh rbot2_1 rbot2_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot2_rsil rbot2_2 rbot2 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot3_rppd rbot2 rbot3_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot3_rhigh rbot3_1 rbot3_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot3_rsil rbot3_2 rbot3 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot4_rppd rbot3 rbot4_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot4_rhigh rbot4_1 rbot4_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot4_rsil rbot4_2 rbot4 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot5_rppd rbot4 rbot5_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot5_rhigh rbot5_1 rbot5_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot5_rsil rbot5_2 rbot5 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot6_rppd rbot5 rbot6_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot6_rhigh rbot6_1 rbot6_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot6_rsil rbot6_2 rbot6 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot7_rppd rbot6 rbot7_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot7_rhigh rbot7_1 rbot7_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot7_rsil rbot7_2 rbot7 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot8_rppd rbot7 rbot8_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot8_rhigh rbot8_1 rbot8_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot8_rsil rbot8_2 rbot8 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot9_rppd rbot8 rbot9_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot9_rhigh rbot9_1 rbot9_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot9_rsil rbot9_2 rbot9 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot10_rppd rbot9 rbot10_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot10_rhigh rbot10_1 rbot10_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot10_rsil rbot10_2 rbot10 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot11_rppd rbot10 rbot11_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot11_rhigh rbot11_1 rbot11_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot11_rsil rbot11_2 rbot11 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot12_rppd rbot11 rbot12_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot12_rhigh rbot12_1 rbot12_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot12_rsil rbot12_2 rbot12 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot13_rppd rbot12 rbot13_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot13_rhigh rbot13_1 rbot13_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot13_rsil rbot13_2 rbot13 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot14_rppd rbot13 rbot14_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot14_rhigh rbot14_1 rbot14_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot14_rsil rbot14_2 rbot14 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot15_rppd rbot14 rbot15_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot15_rhigh rbot15_1 rbot15_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot15_rsil rbot15_2 rbot15 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot16_rppd rbot15 rbot16_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot16_rhigh rbot16_1 rbot16_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot16_rsil rbot16_2 rbot16 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot17_rppd rbot16 rbot17_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot17_rhigh rbot17_1 rbot17_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot17_rsil rbot17_2 rbot17 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot18_rppd rbot17 rbot18_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot18_rhigh rbot18_1 rbot18_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot18_rsil rbot18_2 rbot18 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot19_rppd rbot18 rbot19_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot19_rhigh rbot19_1 rbot19_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot19_rsil rbot19_2 rbot19 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot20_rppd rbot19 rbot20_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot20_rhigh rbot20_1 rbot20_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot20_rsil rbot20_2 rbot20 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot21_rppd rbot20 rbot21_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot21_rhigh rbot21_1 rbot21_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot21_rsil rbot21_2 rbot21 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot22_rppd rbot21 rbot22_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot22_rhigh rbot22_1 rbot22_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot22_rsil rbot22_2 rbot22 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot23_rppd rbot22 rbot23_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot23_rhigh rbot23_1 rbot23_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot23_rsil rbot23_2 rbot23 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot24_rppd rbot23 rbot24_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot24_rhigh rbot24_1 rbot24_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot24_rsil rbot24_2 rbot24 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot25_rppd rbot24 rbot25_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot25_rhigh rbot25_1 rbot25_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot25_rsil rbot25_2 rbot25 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot26_rppd rbot25 rbot26_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot26_rhigh rbot26_1 rbot26_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot26_rsil rbot26_2 rbot26 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot27_rppd rbot26 rbot27_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot27_rhigh rbot27_1 rbot27_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot27_rsil rbot27_2 rbot27 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot28_rppd rbot27 rbot28_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot28_rhigh rbot28_1 rbot28_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot28_rsil rbot28_2 rbot28 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot29_rppd rbot28 rbot29_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot29_rhigh rbot29_1 rbot29_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot29_rsil rbot29_2 rbot29 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot30_rppd rbot29 rbot30_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot30_rhigh rbot30_1 rbot30_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot30_rsil rbot30_2 rbot30 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot31_rppd rbot30 rbot31_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot31_rhigh rbot31_1 rbot31_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot31_rsil rbot31_2 rbot31 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot32_rppd rbot31 rbot32_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot32_rhigh rbot32_1 rbot32_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot32_rsil rbot32_2 rbot32 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot33_rppd rbot32 rbot33_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot33_rhigh rbot33_1 rbot33_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot33_rsil rbot33_2 rbot33 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot34_rppd rbot33 rbot34_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot34_rhigh rbot34_1 rbot34_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot34_rsil rbot34_2 rbot34 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot35_rppd rbot34 rbot35_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot35_rhigh rbot35_1 rbot35_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot35_rsil rbot35_2 rbot35 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot36_rppd rbot35 rbot36_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot36_rhigh rbot36_1 rbot36_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot36_rsil rbot36_2 rbot36 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot37_rppd rbot36 rbot37_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot37_rhigh rbot37_1 rbot37_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot37_rsil rbot37_2 rbot37 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot38_rppd rbot37 rbot38_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot38_rhigh rbot38_1 rbot38_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot38_rsil rbot38_2 rbot38 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot39_rppd rbot38 rbot39_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot39_rhigh rbot39_1 rbot39_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot39_rsil rbot39_2 rbot39 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot40_rppd rbot39 rbot40_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot40_rhigh rbot40_1 rbot40_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot40_rsil rbot40_2 rbot40 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot41_rppd rbot40 rbot41_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot41_rhigh rbot41_1 rbot41_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot41_rsil rbot41_2 rbot41 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot42_rppd rbot41 rbot42_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot42_rhigh rbot42_1 rbot42_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot42_rsil rbot42_2 rbot42 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot43_rppd rbot42 rbot43_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot43_rhigh rbot43_1 rbot43_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot43_rsil rbot43_2 rbot43 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot44_rppd rbot43 rbot44_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot44_rhigh rbot44_1 rbot44_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot44_rsil rbot44_2 rbot44 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot45_rppd rbot44 rbot45_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot45_rhigh rbot45_1 rbot45_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot45_rsil rbot45_2 rbot45 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot46_rppd rbot45 rbot46_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot46_rhigh rbot46_1 rbot46_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot46_rsil rbot46_2 rbot46 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot47_rppd rbot46 rbot47_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot47_rhigh rbot47_1 rbot47_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot47_rsil rbot47_2 rbot47 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot48_rppd rbot47 rbot48_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot48_rhigh rbot48_1 rbot48_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot48_rsil rbot48_2 rbot48 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot49_rppd rbot48 rbot49_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot49_rhigh rbot49_1 rbot49_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot49_rsil rbot49_2 rbot49 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot50_rppd rbot49 rbot50_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot50_rhigh rbot50_1 rbot50_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot50_rsil rbot50_2 rbot50 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot51_rppd rbot50 rbot51_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot51_rhigh rbot51_1 rbot51_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot51_rsil rbot51_2 rbot51 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot52_rppd rbot51 rbot52_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot52_rhigh rbot52_1 rbot52_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot52_rsil rbot52_2 rbot52 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot53_rppd rbot52 rbot53_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot53_rhigh rbot53_1 rbot53_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot53_rsil rbot53_2 rbot53 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot54_rppd rbot53 rbot54_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot54_rhigh rbot54_1 rbot54_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot54_rsil rbot54_2 rbot54 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot55_rppd rbot54 rbot55_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot55_rhigh rbot55_1 rbot55_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot55_rsil rbot55_2 rbot55 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot56_rppd rbot55 rbot56_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot56_rhigh rbot56_1 rbot56_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot56_rsil rbot56_2 rbot56 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot57_rppd rbot56 rbot57_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot57_rhigh rbot57_1 rbot57_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot57_rsil rbot57_2 rbot57 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot58_rppd rbot57 rbot58_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot58_rhigh rbot58_1 rbot58_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot58_rsil rbot58_2 rbot58 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot59_rppd rbot58 rbot59_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot59_rhigh rbot59_1 rbot59_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot59_rsil rbot59_2 rbot59 vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
xrbot60_rppd rbot59 rbot60_1 vss rppd w=1u l=36u ; composite unit, as Rpt and Rx
xrbot60_rhigh rbot60_1 rbot60_2 vss rhigh w=1u l=1u ; composite unit, as Rpt and Rx
xrbot60_rsil rbot60_2 string_half vss rsil w=1u l=40u ; composite unit, as Rpt and Rx
* half unit
xrhalfa_rppd string_half rhalfa_1 vss rppd w=1u l=36u ; two in parallel make half a unit
xrhalfa_rhigh rhalfa_1 rhalfa_2 vss rhigh w=1u l=1u ; two in parallel make half a unit
xrhalfa_rsil rhalfa_2 vss vss rsil w=1u l=40u ; two in parallel make half a unit
xrhalfb_rppd string_half rhalfb_1 vss rppd w=1u l=36u ; two in parallel make half a unit
xrhalfb_rhigh rhalfb_1 rhalfb_2 vss rhigh w=1u l=1u ; two in parallel make half a unit
xrhalfb_rsil rhalfb_2 vss vss rsil w=1u l=40u ; two in parallel make half a unit

* TAP TRIM
* 0.70 unit in series with the core's Rx, in parallel copies of the same unit, sets
* the slope of the line finer than whole units of Rx.
xrtrim0_0_rppd string_tap rtrim0_0_1 vss rppd w=1u l=36u ; 2 in parallel make 1/2 unit
xrtrim0_0_rhigh rtrim0_0_1 rtrim0_0_2 vss rhigh w=1u l=1u ; 2 in parallel make 1/2 unit
xrtrim0_0_rsil rtrim0_0_2 trim0 vss rsil w=1u l=40u ; 2 in parallel make 1/2 unit
xrtrim0_1_rppd string_tap rtrim0_1_1 vss rppd w=1u l=36u ; 2 in parallel make 1/2 unit
xrtrim0_1_rhigh rtrim0_1_1 rtrim0_1_2 vss rhigh w=1u l=1u ; 2 in parallel make 1/2 unit
xrtrim0_1_rsil rtrim0_1_2 trim0 vss rsil w=1u l=40u ; 2 in parallel make 1/2 unit
xrtrim1_0_rppd trim0 rtrim1_0_1 vss rppd w=1u l=36u ; 5 in parallel make 1/5 unit
xrtrim1_0_rhigh rtrim1_0_1 rtrim1_0_2 vss rhigh w=1u l=1u ; 5 in parallel make 1/5 unit
xrtrim1_0_rsil rtrim1_0_2 tap vss rsil w=1u l=40u ; 5 in parallel make 1/5 unit
xrtrim1_1_rppd trim0 rtrim1_1_1 vss rppd w=1u l=36u ; 5 in parallel make 1/5 unit
xrtrim1_1_rhigh rtrim1_1_1 rtrim1_1_2 vss rhigh w=1u l=1u ; 5 in parallel make 1/5 unit
xrtrim1_1_rsil rtrim1_1_2 tap vss rsil w=1u l=40u ; 5 in parallel make 1/5 unit
xrtrim1_2_rppd trim0 rtrim1_2_1 vss rppd w=1u l=36u ; 5 in parallel make 1/5 unit
xrtrim1_2_rhigh rtrim1_2_1 rtrim1_2_2 vss rhigh w=1u l=1u ; 5 in parallel make 1/5 unit
xrtrim1_2_rsil rtrim1_2_2 tap vss rsil w=1u l=40u ; 5 in parallel make 1/5 unit
xrtrim1_3_rppd trim0 rtrim1_3_1 vss rppd w=1u l=36u ; 5 in parallel make 1/5 unit
xrtrim1_3_rhigh rtrim1_3_1 rtrim1_3_2 vss rhigh w=1u l=1u ; 5 in parallel make 1/5 unit
xrtrim1_3_rsil rtrim1_3_2 tap vss rsil w=1u l=40u ; 5 in parallel make 1/5 unit
xrtrim1_4_rppd trim0 rtrim1_4_1 vss rppd w=1u l=36u ; 5 in parallel make 1/5 unit
xrtrim1_4_rhigh rtrim1_4_1 rtrim1_4_2 vss rhigh w=1u l=1u ; 5 in parallel make 1/5 unit
xrtrim1_4_rsil rtrim1_4_2 tap vss rsil w=1u l=40u ; 5 in parallel make 1/5 unit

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
