.subckt thresholds_coarse a b vss
xr a b vss rhigh w=1u l=32u ; 47.5 kohm, a 23.2 mV step
.ends thresholds_coarse

.subckt thresholds_fine a b vss
xr a b vss rhigh w=1u l=2u ; 3.12 kohm, a 1.52 mV step or about 0.95 C of Vb
.ends thresholds_fine

.subckt thresholds vref vss vth35 vth75

* The taps sit at Vb(35 C, M = 8) and Vb(75 C, M = 9) plus half the hysteresis,
* because the trip on rising temperature is at the tap less half the hysteresis.
* The taps were set on the first cut's Vb and then moved up by 2 (35 C) and 3 (75 C)
* fine units once the Vd line was refitted on the PTAT cell, which raised Vb by about
* 2.3 mV at 27 C.
* A tap moves by one fine unit when its name is swapped with the next node, and the
* total, so the current, stays the same.
* One sheet resistance sets every unit, so the taps depend on ratios only. rhigh
* keeps the 2.46 Mohm string small. Its current moves from 0.34 to 0.78 uA over
* the corners, and the taps do not.

* BELOW VTH75, 23 coarse + 15 fine
xc1 n1 vss vss thresholds_coarse
xc2 n2 n1 vss thresholds_coarse
xc3 n3 n2 vss thresholds_coarse
xc4 n4 n3 vss thresholds_coarse
xc5 n5 n4 vss thresholds_coarse
xc6 n6 n5 vss thresholds_coarse
xc7 n7 n6 vss thresholds_coarse
xc8 n8 n7 vss thresholds_coarse
xc9 n9 n8 vss thresholds_coarse
xc10 n10 n9 vss thresholds_coarse
xc11 n11 n10 vss thresholds_coarse
xc12 n12 n11 vss thresholds_coarse
xc13 n13 n12 vss thresholds_coarse
xc14 n14 n13 vss thresholds_coarse
xc15 n15 n14 vss thresholds_coarse
xc16 n16 n15 vss thresholds_coarse
xc17 n17 n16 vss thresholds_coarse
xc18 n18 n17 vss thresholds_coarse
xc19 n19 n18 vss thresholds_coarse
xc20 n20 n19 vss thresholds_coarse
xc21 n21 n20 vss thresholds_coarse
xc22 n22 n21 vss thresholds_coarse
xc23 n23 n22 vss thresholds_coarse
xf24 n24 n23 vss thresholds_fine
xf25 n25 n24 vss thresholds_fine
xf26 n26 n25 vss thresholds_fine
xf27 n27 n26 vss thresholds_fine
xf28 n28 n27 vss thresholds_fine
xf29 n29 n28 vss thresholds_fine
xf30 n30 n29 vss thresholds_fine
xf31 n31 n30 vss thresholds_fine
xf32 n32 n31 vss thresholds_fine
xf33 n33 n32 vss thresholds_fine
xf34 n34 n33 vss thresholds_fine
xf35 n35 n34 vss thresholds_fine
xf36 n36 n35 vss thresholds_fine
xf37 n37 n36 vss thresholds_fine
xf38 vth75 n37 vss thresholds_fine

* VTH75 TO VTH35, 1 fine + 2 coarse + 6 fine
xf39 n39 vth75 vss thresholds_fine
xc40 n40 n39 vss thresholds_coarse
xc41 n41 n40 vss thresholds_coarse
xf42 n42 n41 vss thresholds_fine
xf43 n43 n42 vss thresholds_fine
xf44 n44 n43 vss thresholds_fine
xf45 n45 n44 vss thresholds_fine
xf46 n46 n45 vss thresholds_fine
xf47 vth35 n46 vss thresholds_fine

* ABOVE VTH35, 7 fine + 25 coarse
xf48 n48 vth35 vss thresholds_fine
xf49 n49 n48 vss thresholds_fine
xf50 n50 n49 vss thresholds_fine
xf51 n51 n50 vss thresholds_fine
xf52 n52 n51 vss thresholds_fine
xf53 n53 n52 vss thresholds_fine
xf54 n54 n53 vss thresholds_fine
xc55 n55 n54 vss thresholds_coarse
xc56 n56 n55 vss thresholds_coarse
xc57 n57 n56 vss thresholds_coarse
xc58 n58 n57 vss thresholds_coarse
xc59 n59 n58 vss thresholds_coarse
xc60 n60 n59 vss thresholds_coarse
xc61 n61 n60 vss thresholds_coarse
xc62 n62 n61 vss thresholds_coarse
xc63 n63 n62 vss thresholds_coarse
xc64 n64 n63 vss thresholds_coarse
xc65 n65 n64 vss thresholds_coarse
xc66 n66 n65 vss thresholds_coarse
xc67 n67 n66 vss thresholds_coarse
xc68 n68 n67 vss thresholds_coarse
xc69 n69 n68 vss thresholds_coarse
xc70 n70 n69 vss thresholds_coarse
xc71 n71 n70 vss thresholds_coarse
xc72 n72 n71 vss thresholds_coarse
xc73 n73 n72 vss thresholds_coarse
xc74 n74 n73 vss thresholds_coarse
xc75 n75 n74 vss thresholds_coarse
xc76 n76 n75 vss thresholds_coarse
xc77 n77 n76 vss thresholds_coarse
xc78 n78 n77 vss thresholds_coarse
xc79 vref n78 vss thresholds_coarse
.ends thresholds
