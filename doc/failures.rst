Design failures
===============

Each failure met while building the front end, with its cause and its fix.

Sweep deck for the tables wrote no files
  The Vbe table deck named its output ``vbe_$t.txt`` inside a ngspice loop, and ngspice read
  ``t.txt`` as the variable name. Fixed by writing one sweep per temperature from Python.

Whole front end finds no operating point
  The first integrated run (vb bench, typical, 27 C, with a draft PTAT cell) stopped with
  "Transient op failed, timestep too small" on the core's Q1 instances after dynamic gmin
  stepping. In the draft, the line of the start-up's discharge device had been folded into
  a comment, so the start-up gate was a capacitor node with no DC path, and the NMOS
  cascode bias came only from a PTAT copy, so the loop could not start even with the
  start-up working. A power-up transient of the draft stalled with the cascode gate at
  0.2 V. The PTAT cell was rebuilt in the plan's plain form (Q1 and Q2 diode-connected,
  NMOS pair, cascoded 4:1 PMOS mirror) with a start-up that pulls the mirror gate line
  down until the pair's gate line is up. Its block bench then ran at all three corners
  at the first attempt, and the whole front end powers up at tt, slow and fast.

Qd collectors above 1.2 V during power-up
  With the steering gates at the PTAT's NMOS cascode level (1.80 V at tt), the settle bench
  read 1.38 V on the Qd collectors about 5 us after the ramp, while Vd was still low and
  Qd carried almost no current. A starved Qd lets its collector rise to the gate level
  less a cut-off Vgs. The steering gates now take their own bias, 0.27 V lower, from a
  stack with a shorter bottom diode, and the largest Vce is 0.96 V at tt, 1.01 V at slow
  and 0.84 V at fast (settle bench, schematic).

Mismatch bench ran every sample while designing
  ``signoff sim`` on the vb bench runs all 60 mismatch samples of the two rows that use it.
  Each sample of the non-converging circuit ran for over 15 minutes before it was stopped.
  While designing, the bench is now run with ``--samples 0``.

Comparator hysteresis scattered with short loads
  The first comparator used 2u/4u NMOS loads. A 20-draw mismatch run gave a hysteresis sigma
  of 2.2 mV and an offset sigma of 1.7 mV, because the load current mismatch at gm/ID 11 was
  large next to the 9% cross-pair ratio. Loads of 2u/20u at gm/ID 5.7 brought both to about
  0.6 mV.

Ramp-measured hysteresis read high
  A slow input ramp read about 2 mV more hysteresis than a DC sweep, because the latch
  regenerates slowly near its trip point. The comparator bench ramps at 5 V/s and also
  prints the DC-sweep trip points, which are what the temperature sweep sees.

Comparator kickback on the threshold taps
  Each input pair kicks its 600 kohm tap by 1.4 mV when it switches. A 1 pF tap capacitor
  cuts the kick to 0.9 mV (two comparators on one tap), and the kick pushes against the
  decision, not toward it.

Vd line 170 mV low in the first vd_gen run
  The core still had Rx at 12 units, drawn before the string's Thevenin resistance was
  counted in Rxt. Rx is now 7 units in the core, with a 0.70-unit trim in vd_gen.

Vd line fit about 1 mV off
  The fitting script took the composite unit's temperature coefficient as a straight
  -110 ppm/K. It is -159 ppm/K from -30 to 27 C and -72 ppm/K from 27 to 105 C. The
  vd_gen bench now takes Ipt*Ru from a copy of the real Rpt, which is exact.

Timestep too small on Qb during the supply ramp
  HBT self-heating stalls at near-zero current (seen at typical, 3.63 V). The qd_switch
  bench starts its PTAT and cascode stand-ins at 1% and limits the step to 0.2 us.

ngspice crash on a transfer-function analysis
  ``tf`` on the Vd node exited with signal 11 with these devices. The vd_gen bench
  measures the node resistance by injecting 10 nA at -30, 27 and 105 C.
