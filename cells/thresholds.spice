.subckt thresholds vref vss vth35 vth75

* The taps sit at Vb(35 C, M = 8) and Vb(75 C, M = 9) plus half the hysteresis,
* because the trip on rising temperature is at the tap less half the hysteresis.
* With Vb at 0.6045 and 0.5461 V (16 Qb instances, typical card) and 3.9 mV added,
* they are 0.6084 and 0.5500 V on a 1.2 V reference.
* Coarse units (l=32u) are 47.5 kohm and 23.2 mV, fine units (l=2u) 3.12 kohm and
* 1.52 mV, or about 0.95 C of Vb. A tap moves by one fine unit when its name is
* swapped with the next node, and the total, so the current, stays the same.
* One sheet resistance sets every unit, so the taps depend on ratios only. rhigh
* keeps the 2.46 Mohm string small. Its current moves from 0.34 to 0.78 uA over
* the corners, and the taps do not.

* BELOW VTH75, 23 coarse + 12 fine
xc1 n1 vss vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc2 n2 n1 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc3 n3 n2 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc4 n4 n3 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc5 n5 n4 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc6 n6 n5 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc7 n7 n6 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc8 n8 n7 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc9 n9 n8 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc10 n10 n9 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc11 n11 n10 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc12 n12 n11 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc13 n13 n12 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc14 n14 n13 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc15 n15 n14 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc16 n16 n15 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc17 n17 n16 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc18 n18 n17 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc19 n19 n18 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc20 n20 n19 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc21 n21 n20 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc22 n22 n21 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc23 n23 n22 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xf24 n24 n23 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf25 n25 n24 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf26 n26 n25 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf27 n27 n26 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf28 n28 n27 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf29 n29 n28 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf30 n30 n29 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf31 n31 n30 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf32 n32 n31 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf33 n33 n32 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf34 n34 n33 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf35 vth75 n34 vss rhigh w=1u l=2u ; fine unit, 1.52 mV

* VTH75 TO VTH35, 4 fine + 2 coarse + 4 fine
xf36 n36 vth75 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf37 n37 n36 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf38 n38 n37 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf39 n39 n38 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xc40 n40 n39 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc41 n41 n40 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xf42 n42 n41 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf43 n43 n42 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf44 n44 n43 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf45 vth35 n44 vss rhigh w=1u l=2u ; fine unit, 1.52 mV

* ABOVE VTH35, 9 fine + 25 coarse
xf46 n46 vth35 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf47 n47 n46 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf48 n48 n47 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf49 n49 n48 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf50 n50 n49 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf51 n51 n50 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf52 n52 n51 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf53 n53 n52 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xf54 n54 n53 vss rhigh w=1u l=2u ; fine unit, 1.52 mV
xc55 n55 n54 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc56 n56 n55 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc57 n57 n56 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc58 n58 n57 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc59 n59 n58 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc60 n60 n59 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc61 n61 n60 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc62 n62 n61 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc63 n63 n62 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc64 n64 n63 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc65 n65 n64 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc66 n66 n65 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc67 n67 n66 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc68 n68 n67 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc69 n69 n68 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc70 n70 n69 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc71 n71 n70 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc72 n72 n71 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc73 n73 n72 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc74 n74 n73 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc75 n75 n74 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc76 n76 n75 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc77 n77 n76 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc78 n78 n77 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV
xc79 vref n78 vss rhigh w=1u l=32u ; coarse unit, 23.2 mV

* TAP CAPACITORS
* Each tap sees about 600 kohm. A comparator's input pair kicks its tap when it
* switches, by 1.4 mV without the capacitor and 0.9 mV with it, after the decision
* and against it, so the kick must stay well inside the hysteresis.
xcap35 vth35 vss cap_cmim w=26u l=26u ; 1 pF against kickback
xcap75 vth75 vss cap_cmim w=26u l=26u ; 1 pF against kickback
.ends thresholds
