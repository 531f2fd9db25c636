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

Whole-front-end operating point fails with the comparators in
  A plain ``op`` of the whole front end converges at tt and slow, 27 C, with CUT = 0, but
  fails at 105 C at tt and fast after gmin and source stepping, and at 27 C for some
  mismatch draws. With both comparators replaced by resistors the same deck converges at
  105 C in 4 s, and nodesets on the comparators' latch nodes did not help. Not fixed in the
  circuit yet. Every bench of the whole front end reaches its state from a power-up
  transient instead, and the DC temperature sweeps start from nodesets taken from one.

Power-up stalls on the self-heating HBTs
  Second-order gear stopped with "timestep too small" in three of four mismatch draws of
  the vb bench, and in about half of the spread bench's power-ups at 60 and 105 C with Qd
  in use: near zero current early in the ramp, while Qd saturates before the Vd sink runs
  (Vd follows VREF at first), or where a comparator trips. With self-heating off on the
  core (a scratch test only) the stalls went away, but that remedy would not survive
  extraction. The vb and supply benches now integrate with backward Euler (about three
  times the cost), and the spread bench runs at reltol 1e-5 and retries a stalled deck with
  the next of three solver settings.

One mismatch draw runs twenty times slower
  Draw 24 of the vb bench at 27 C took about 15 CPU-minutes, 27 s of it in the first 2 us,
  almost all outside device evaluation, which fits near-denormal numbers from the exactly
  zero starting state. Starting the ramp at 1% of the supplies removed the slowdown, but
  another draw then failed at its first time point, so the ramp still starts at zero.

M glitches to 9 during the power-up at 27 C
  Vb overshoots to about 0.70 V while Qd is saturated and then undershoots to about
  0.594 V near 17 us, which trips the 35 C comparator until about 25 us. In one draw, whose
  Vb settles 4 mV above the threshold, M came back only at 48 us. The vb bench reads at
  100 us and voids a draw that still moves. The circuit fix (hold the comparators until
  Ipt is up, or keep Qd out of saturation while VREF leads Ipt) is not made yet.

Slow sparse solve at one fast deck
  One spread deck at fast, 27 C took 130 to 170 s, 138 s of it factoring, because the
  default sparse solver filled the matrix in. The KLU solver ran it in 8 s.

Ideal PTAT stand-in hid a Vd line error
  The vd_gen bench feeds the string with an ideal nf*VT*ln(32)/Rpt. The PTAT cell gives
  0.46% (-30 C) to 0.85% (105 C) more, so against the real cell the line is 1.2 to 5.5 mV
  below the need at tt (scratch run), and Icd/Ipt at 27 C is 0.167 instead of 0.187, while
  the vd_line row still reads 0.83 mV. The spread row holds at every corner regardless
  (0.473 at most). The line is to be refitted on the PTAT cell with the corners.

PTAT pair offset is a large mismatch term
  A 16-draw run of the ptat bench with MOS mismatch alone gave an Ipt sigma of 0.40% and
  a copy error into the Vd sink of 0.21%. Through D = 3*Ipt*Rxt these move Vb by about
  1.3 and 0.7 mV. The NMOS pair's Vt mismatch adds straight to VT*ln(32), so the pair
  and the Vd copy must grow, or the loop must sense the collectors, before k_p alone can
  bring the mismatch row under 2 mV.

Temperature sweep stalled at the first comparator flip
  Newton in a dc temp sweep cannot follow a comparator across its trip, so ngspice solved
  that point again from scratch, failed, and its transient fallback ran for over ten
  minutes at 71 C, typical. The sweep now runs in dc segments, with a transient 0.5 C past
  each switching point (every node held by .ic) whose settled end starts the next segment.

Operating points above 21 C needed gmin stepping
  A lone npn13G2 with every terminal at 0 V fails Newton at 27 C and passes at 22 C, since
  the kit's self-heating model meets NaN there. The core held 16 such dummies, and each
  sweep point above 21 C took 15 to 40 s of gmin stepping. The dummies carry no current,
  so they are left out of the schematic core (the typical sweep gave the same figures in
  40% of the CPU time). They return with the drawn core, where this needs a remedy that
  survives extraction.
  The drawn core's 126 dummies therefore have their base on e2 and collector and emitter on
  vss. Beside a diode-connected npn13G2 at 1 uA, Newton from nodesets found the operating
  point with no dummy from 22 to 50 C; a dummy all at vss failed from 25 C, one with its
  collector reverse-biased (on e2 or on the diode node) failed as well, and one with its
  base on e2 passed up to 30 C and failed from 35 C. A base held at 0.2 V passed at 40 C,
  and no base voltage passed at 60 C. In a lone op from zero, a diode-connected npn13G2
  at 1 uA met the NaN too from 70 C, so the dummies' share is removed only below about
  30 C. The core bench (Q1 and Q2 forced 4:1, nodesets)
  converges by Newton at 27 and 30 C with these dummies; with the dummies all at vss it
  went to gmin stepping and ended in the loop's zero-current state at 27 C.

Power-up at 105 C stalls
  Ramps at 105 C (typical and slow) and at 65 C (typical) stop on HBT self-heating with
  "timestep too small". The falling sweep therefore starts from the rising sweep's state
  past its last switch instead of from its own power-up.

Comparator flip stalled a transient
  With the default trtol, a transient stopped with "timestep too small" in the core HBTs
  while a comparator regenerated. trtol = 1 passed at every corner.

Operating points near a switch failed from nodesets
  Operating points at 37, 51, 76 and 80 C, typical, failed even from an exact solution
  given as .nodeset, and with only the comparators held by .ic at 70.75 C. Holding every
  node by .ic passed, as did dc runs with the comparators held by resistors for their
  first point. A singular matrix at an HBT substrate node went away with pivrel = 0.1.

Mismatch row missed at k_p = 32 with the first PTAT sizes
  With k_p = 32, the sense replica and the first PTAT sizes, 30 draws at tt and 27 C gave
  2.04 mV (signoff sim, vb bench, extracted core). Fifteen draws with one kit section in
  mismatch at a time split it into 1.42 mV from the HBTs, 1.16 mV from the MOS devices and
  1.05 mV from the resistors. The resistor share came from the composite unit's rhigh
  piece: a 1u x 1u rhigh draws 5 to 6% sigma (60 draws), against 0.28% for the rppd piece.
  The unit's rhigh is now 4u x 4.6u, which has the same value and TC within 0.15% and 1.2%
  sigma, and the PTAT pair and mirror units have four times the area. The same run then
  gave 1.85 mV over 30 draws (schematic), with 0.67 mV from MOS, 1.09 mV from the HBTs and
  0.40 mV from the resistors over 15 draws each. Earlier attempts: k_p = 8, 2.74 mV.

Power-up too slow for the mismatch draws
  The vb bench read Vb after a 100 us power-up with backward Euler, 93 s a draw at k_p = 32,
  or about 90 CPU-minutes for the 60 draws. A plain operating point from zero converged at
  27 C in 3 s but failed at 105 C after more than five minutes of stepping, with singular
  matrices inside the Rpt chain. Holding the comparator outputs at their level for that
  temperature through 1 kohm, and releasing them at a second dc point 0.01 C on, found the
  point at 105 C in 7 s. The vb bench and the sweep's start now work this way: 11 s a draw
  at 27 C.

Sweep power-up left Vb moving at -30 C
  After the PTAT's gate lines grew fourfold, the sweep's power-up at -30 C, typical,
  stalled with gear at 4 us, and its backward-Euler retry ended with Vb still moving at
  80 us. The sweep now starts from the held operating point above.

Vd line 9.5 mV low on the PTAT cell
  Once the vd_gen bench fed the string from the PTAT cell, its operating point at -30 C
  failed from zero, and the node-resistance operating point at 105 C had already failed
  with the whole core in. The bench now sweeps from 27 C down and up, and repeats both
  sweeps with 10 nA into vd. The line then reads 1.5 mV low at -30 C, 3.8 mV at 27 C and
  9.5 mV at 105 C against the need, with a bend above 85 C, and Icd/Ipt is 0.165 at 27 C.
  The vd_line row is missed at tt (attempt 1, schematic).

Start-up bench stalled on Qs at slow
  With a 10 us ramp at slow, gear stopped with "timestep too small" in Qs at 13 us, while
  Qs still carried almost no current. The start-up bench now integrates with backward
  Euler and meets both rows at slow.
Converter kick latched M on the design without the sense replica
  We ran the chatter bench with the converter's kick (a 2 pF cap_cmim discharged to VSS
  and joined to VB once every 10 us by two sg13_hv_nmos switches, gates at VDD through
  1 kohm with 10 ns edges) once on the design of 973ced9, k_p = 8, whose comparators watch
  VB itself, at tt. Each kick took VB to 0.075 V. The kick run at 34.25 C started at M = 8
  and latched M = 9 at its first kick, while the 75 C comparator flipped and came back at
  every kick (41 edges); the run at 74 C started at M = 9 and latched M = 10 at its first
  kick (1 edge). kick_edges read 42 and the comparators' input moved 529 mV. The five kicks
  at the end of the falling runs re-tripped M as well, 1 and 11 extra edges, so the chatter
  row read 12. This is the case of R12: a kick on VB reaches a comparator that watches VB.
  The comparators now watch the sense replica Vs through their own RC filters (174a657).
  There, at tt, kick_edges reads 0, the filtered inputs move 0.130 mV (35 C) and 0.129 mV
  (75 C) at most, and the chatter row reads 0 with the kicks in the falling runs.

Chatter dc runs stuck past a comparator flip
  The chatter bench's dc searches first took the sweep's operating-point aids (dynamic
  gmin stepping and an optran command with a zero step). A fine run from 71.25 C, typical,
  took 281 s, its twin at slow ran past 15 minutes, and a coarse run from 72.25 C at slow
  past 9 minutes, each at the point past a comparator flip. The same fine deck with Newton
  alone took 65 s. The stuck coarse deck at slow, with the optran command left out and
  source stepping off, took 126 s and went through the flip, which points to the transient
  op that ngspice runs at a failed point once the command is given; but that setting then
  spent over 8 minutes on the coarse run from -30 C at typical. No setting was cheap past
  every flip. The bench tries Newton alone first in every dc run and reruns one that finds
  no first point with the sweep's aids (at fast, the runs from 75 and 72.5 C did, losing
  about 100 s each); so set, it ran at tt, slow and fast in 16.6, 14.2 and 22.9
  CPU-minutes. The sweep bench still gives the optran command; we left it as it is.

Timing of a kicked run, and stalls
  One kicked run at tt, from the power-up state at -30 C, 220 us with 20 kicks, took
  79 CPU-seconds (4184 time points) with trapezoidal integration and trtol = 1, with no
  stall although VB fell to 0.046 V at each kick. In the bench the two kick runs took 85
  to 145 s each and the falling runs with five kicks 50 to 130 s, at tt, slow and fast, on
  a shared machine. We met no "timestep too small" in a kicked run, so the bench's remedy,
  a rerun with gear and then with backward Euler (solver options only, no HBT instance
  parameter), had not been needed. It was later removed, since it ran a second deck for
  the same point; a stalled transient now fails the bench plainly. The power-up at -30 C, typical, of the k_p = 32
  design did stall with gear at 4.07 us on a Q1 instance, and the sweep's backward Euler
  retry completed it (about 70 s).

Closed-loop temperature sweeps too slow at k_p = 32
  With the sweep's dc runs following the whole loop, every point past a comparator flip
  failed, and ngspice then spent minutes in gmin stepping on it; the first point of every
  run after a flip needed the same, and one fine run at 77.5 C, typical, did not finish in
  ten minutes. A typical sweep ran past 30 minutes. The optran command made it worse: it
  switches the transient operating point on, so a failed point also ran a transient. The
  sweep and chatter benches now find each switching point with M held open (comparator
  outputs tied to the old level through 1 kohm, the comparators free), where no dc point
  has to follow the loop's jump: 33 coarse points took 36 s at typical. The closed loop is
  judged by the chatter bench's transients from the legs' states.

KLU stopped the held operating points
  The spread bench's held operating points failed with dynamic gmin stepping under
  ".option klu" and passed in 13 s with Sparse 1.3 (hbt_bcs, 27 C). KLU is no longer set.

Singular matrices inside the resistor chains
  Operating points from zero at -30 C (hbt_bcs) and of the PTAT deck at 27 C stopped on
  singular matrices at nodes between r3_cmc units (xcore.rx_2_1, xvd.xrtopa14.n1) and then
  failed every stepping method after minutes. One teraohm from every node to ground
  (rshunt) found both in 5 and 12 s. It draws 1 pA per volt, far below any current here.

Switching points late after the Vd line refit
  The refit raised Vb by about 2.3 mV at 27 C, and the typical open-loop sweep put the
  rising switches at 36.75 and 77.75 C, against R2's 1 C. The taps moved up by two and
  three fine units.

Low-hysteresis fault on the comparator row
  The planted comparator with 1.02 in place of 1.09 fails the chatter row: 183 extra edges
  at tt and 229 at fast at k_p = 8, and 38 at tt at k_p = 32 with the held start below
  (signoff sim of the chatter bench on the patched tree, extracted core, 21 CPU-minutes,
  three of its transients stalled and were rerun with gear). At fast the same bench ran
  past its 30-minute time-out in the rising 75 C leg, where the nearly bistable latch
  slows every dc point. A fault reruns its row at every corner, so CI registers the fault
  against the comparator's hysteresis row, which its block bench judges in under a minute
  a corner. The registration against the chatter row is listed in signoff/pending.

Chatter bench past its time-out at k_p = 32
  Each chatter and kick transient began with an operating point from .ic lines on all
  2,523 saved nodes. At k_p = 32 Newton failed there even from the solution, and the gmin
  stepping that followed took 100 to 170 s, while the 200 us transient itself took about
  10 s. An op iteration cost about 70 ms against 4 ms in the transient, and the cost fell
  with fewer nodeset lines, so it lies in ngspice's handling of the lines, not in the
  devices. Starting with uic at the state instead left the devices' internal nodes at
  zero: Vb started 20 mV off, and a kick run stopped at its first step on NaN in an HBT's
  self-heating. Each run now starts from zero with uic and drives every saved node to its
  state along the 0.5 us supply ramp through 10 ohm switches, which open at 2 us. With
  the legs in the sweep's 1 C steps and started 15 C or more from their switches, the
  bench took 7.3 to 7.9 CPU-minutes a corner (signoff sim, extracted core, three corners
  at once) and met all three rows at tt, slow and fast.

Legs stuck at a comparator's jump
  In the first full run with the open-loop legs, the typical falling leg stopped at 74 C,
  where the 75 C comparator's latch jumps: Newton failed there within its 50 dc iterations
  and the gmin stepping that followed ran for over ten minutes. With 500 iterations a
  point the same leg (80 to 70 C) crossed the jump with no stepping in 88 s.

Held operating points stuck at 60 C and 40 C
  In the full run, the held operating points that start the typical falling 35 C leg
  (60 C) and the slow rising 75 C leg (40 C) ran in gmin stepping for over 20 minutes,
  while the same decks had found their points in seconds on the schematic core. The PTAT
  loop also holds at zero current in dc. With .nodeset on the loop's nodes near their
  working levels (q1, q2, e2, the pair's gate line and the mirror gate), the 60 C leg
  found its first point and ran on, and all three corners' legs finished in the next full
  run. In that run, though, a spread deck at fast, 105 C (hbt_wcs, CUT set) ran for over
  20 minutes with the same nodesets, where the run before, without them, had passed. Only
  the legs take the nodesets now; that split has not been through a full run.

Qd collector above 1.2 V at slow during the power-up
  The full run read 1.24 V as the largest HBT Vce at slow (settle bench, extracted core),
  against 1.01 V before the PTAT's gate lines grew fourfold. A settle run at slow with the
  node waveforms saved put it on Qd9, an unselected group, at 34 us. The PMOS cascode bias
  pcas came up last through its weak diode, so the cascodes stayed cut off while the
  start-up dragged pbias down, and Ipt reached about 2.5 uA against 0.72 uA (ptat bench).
  The Vd sink's copy of it held Vd near 0.15 V from 16 to 25 us, every Qd group starved,
  and the collectors floated to nsteer less a cut-off Vgs (1.12 V). As Vd then recovered
  over some 20 us, each floating collector followed it through Cbc by about a third of its
  rise. The same happened at tt (1.07 V) and fast (0.89 V) with more margin.

  The start-up now pulls pcas down together with pbias (xmsc in the ptat cell), so the
  cascodes conduct from the start and the loop leaves the start-up near its working
  current. At the end of the settle run, Vb, Vs, Vd, the supply current, the Qd mirror
  gains into Qb and Qs and the Ipt copies move by less than one part in a million at tt,
  slow and fast, and xmsc carries 1.3 fA at tt, 1 aA at slow and 0.78 pA at fast.

  =========  ===============================================  ============================
  attempt    change                                           largest Vce, settle bench
  =========  ===============================================  ============================
  1          steering gates on their own bias, 0.27 V below   1.24 V at slow (full run)
             ncas (see above)
  2          xmsc of 0.5u x 20u                               0.90 V slow, 0.74 V tt
  3          xmsc of 1u x 20u                                 0.83 V slow, 0.73 V tt,
                                                              0.66 V fast
  =========  ===============================================  ============================

  Attempt 2 met the row, but the ptat bench at slow then stopped with "timestep too small"
  at 12.9 us on a Qd10 instance (second-order gear), so ptat_copy gave no value. Lengths
  of 10, 30 and 40 um and the 1u x 20u device all ran that bench through. The wider gate
  also lowers startup_gate during the ramp from 2.52 to about 1.96 V at slow, which eases
  xms, and Ipt then peaks at 1.36 times its final value at slow instead of 1.74 (ptat
  bench with the settle bench's backward Euler, scratch runs). Figures of attempts 2 and 3
  are from single settle runs with the extracted core. With attempt 3, the settle,
  startup, startup_off and ptat_copy rows hold at tt, slow and fast, the supply rows at tt,
  and the qd_switch bench, which has its own PTAT stand-in, reads as before.

Power-up M glitch moved from typical to fast
  With the start-up of attempt 3 above, the settle run at tt holds M from 15.5 us on,
  where M had gone to 9 from 30.5 to 66.5 us before. At fast, Ipt now comes up from below,
  Vd leads it and Qd saturates longer, and M drops from 10 to 8 at 20.5 us and is back at
  10 at 45.4 us (settle deck at fast with the node saves added, extracted core). Before,
  M was back at 10 by 15.7 us there. The remedy of the earlier M glitch entry (hold the
  comparators until Ipt is up) covers this case as well and is still open.

Comparator bench gave no hysteresis at slow
  When the taps moved after the Vd line refit, the two tap capacitors stayed on the old
  node numbers n47 and n38, which the move had taken out of the threshold string. Each
  was then a capacitor with no DC path. Every operating point of the comparator bench met
  a singular matrix there and fell back to the transient op. At slow that start left the
  35 C comparator in the wrong state, its output fell at 5 us, and the bench found an edge
  out of its window and printed no figure. At tt and fast it passed, with the taps 0.06 mV
  off their DC values and no kickback capacitor on them. With the capacitors on vth35
  and vth75 the bench ran at tt, slow and fast (signoff sim, schematic) with a static
  hysteresis of 7.90, 6.65 and 9.15 mV; they went back to the dead nodes for the reason
  given under "Operating points stuck after the tap capacitors moved". The tap kick of both comparators on one
  tap reads 1.95 mV at tt, against 2.83 mV with the capacitors floating.

  The capacitors are now taken out of the threshold cell. On the dead nodes they did
  nothing, and every whole front end run that met the chatter, kick and sweep rows had
  them there, so the circuit as verified is unchanged. The comparator bench then ran at
  tt, slow and fast (signoff sim, schematic) with a static hysteresis of 7.90, 6.65 and
  9.15 mV and a tap kick of 2.83, 2.97 and 1.72 mV, which stays inside the hysteresis.
  With the low-hysteresis fault applied to a copy, the same bench at slow read 1.15 mV.

vd_gen bench finds no operating point at slow on the extracted core
  With the core extracted from build/gds/core.gds, the first point (27 C) of the vd_gen
  sweeps at slow fails dynamic and true gmin stepping, source stepping, and the
  transient op ("timestep too small" on a Q2 instance). The schematic core converges
  there by dynamic gmin stepping. The bench's need servo is the cause: the same extracted
  deck with the servo and its 64 copies of Qd8 left out converged at 27 C in 7 s.
  Neither more nodesets (the PTAT's cascode lines, nbias, vd, cd8), 1000 Newton
  iterations, a power-up transient op (10 us ramp, 110 us), nor a clamp on the servo's
  base drive found the point. Starting both sweeps at 21 C passed at slow (extracted and
  schematic) and at tt (extracted), but failed at tt on the schematic core, and with the
  clamp added it ran past signoff's 30-minute time-out at slow, so neither was kept. The
  bench now stops with an error when a sweep is short, where it used to print a zero
  vd_err_mv and rnode_kohm. A servo of 1e8 ohm in place of 1e12 (a loop gain near 700)
  ran at slow on the extracted core in 62 CPU-seconds (sink headroom 0.113 V, node
  203 kohm, signoff sim) and at fast in the CI run, but at tt in the same CI run its first
  point fell through every stepping method into the transient op, which was stopped
  after about 15 minutes. With the 1e12 ohm servo back, the bench at slow again ended in
  a failed transient op after 516 CPU-seconds and printed no figure (signoff sim of
  160568a, extracted core).

  The bench now reads the need open-loop, with no servo. The 64-instance copy of Qd8 is
  forced with 0.19*Ipt at its collector, and a level holds its base below the collector
  by cd8's collector-base voltage, so the copy is diode-connected at cd8's bias and its
  base voltage is the need. The level supplies the base current, so the collector
  carries exactly 0.19*Ipt, as under the servo. The level takes cd8's collector-base
  voltage against vd rather than the need, which moves the copy's Vce by the line error,
  a few mV, and its current by a negligible amount through the Early effect. At tt on
  the extracted core the bench reads vd_err_mv 2.1465 against 2.1467 with the servo
  (signoff sim of 160568a), and the same sink headroom and node resistance.

  Run one corner at a time with signoff sim of 9e36b7f on the extracted core, the bench
  took 57, 61 and 57 CPU-seconds at tt, slow and fast, extraction included. It read a
  sink headroom of 0.111, 0.113 and 0.108 V (at least 0.1), a node resistance of 182, 203
  and 161 kohm (at most 300), and a line error of 2.15, 4.37 and 6.22 mV. The vd_line row
  judges the line at tt only (3 mV at most), since the slow and fast figures carry the
  resistor corner's shift of Ipt. The same deck on the schematic core (signoff sim
  with --schematic) gave the same figures at all three corners. Both sweeps still start
  on the NaN described in the next note and reach their first point through dynamic gmin
  stepping, whose step count has no bound.

Every operating point of the whole front end starts on NaN
  The supply bench's dc sweep of VDD stopped at typical with "The operating point could
  not be simulated successfully" (CI run, extracted core). Newton limited to one iteration
  already returned NaN on every node of the PTAT and core at -30, 0, 15, 20, 27 and
  105 C, with or without the comparator holds, pivrel = 0.1, shunts of 1 Mohm, or all 806
  HBT thermal nodes tied to ground. The first iteration of any operating point uses the
  junction guesses, so spice3 gmin stepping, source stepping and the transient operating
  point (with or without its supply ramp) all start from that NaN and fail. Only dynamic
  gmin stepping recovers, because it restarts from zero after the first failure, and its
  step count has no bound, which is how a vb draw at 105 C ran for 30 minutes. A lone
  npn13G2 shows the same NaN at 27 C and not at 15 C. A transient started with uic from
  zero never meets it. The supply bench now powers up once with uic at 2.97 V, holds the
  comparator outputs at VSS until 40 us, and steps VDD to 3.30 and 3.63 V in the same
  transient, 100 us a level. It reads 0.0042, 0.0030 and 0.0073 mV at tt, slow and fast
  (signoff sim, extracted core), with at most 8.3 uV of movement over the last 20 us of a
  level, in about 85 to 95 CPU-seconds a corner.

Mismatch draws stuck in gmin stepping
  The vb bench's held operating point relies on dynamic gmin stepping (see above). In the
  last CI run draw 15 at 27 C ended with ngspice error 1, and draw 1 at 105 C had not
  finished after 30 minutes, so the stretch row was not measured. When Newton, gmin and
  source stepping all fail, ngspice 45 also runs its default transient operating point,
  which spent 35,000 iterations (about 200 s) before "timestep too small" in a scratch
  run. A uic power-up with the holds converges for draw 1 at 27 and 105 C, but costs 188
  and 122 CPU-seconds a draw (3,760 and 2,554 time points, half as many rejected), against
  the 20 s a draw that the 60 draws allow. The remedy is in the next entry.

Held operating points at 105 C and the mismatch draws
  The vb bench found its operating point at the target temperature from zero, with the
  comparator outputs held and released one point later. In the last CI run draw 15 at
  27 C failed at the release, because its Vs lay 3.6 mV above the tap, inside the
  hysteresis band, and the operating point had put the 35 C comparator's latch on its
  upper branch. Draws 6 and 20 at 105 C ran in gmin stepping until the time-out.

  Attempts, each a signoff sim of the vb bench at tt on the extracted core unless said:

  - A walk in dc steps from 27 C, outputs held at the end's level, release dropped: draws
    6 and 20 at 105 C reached 501.077 and 499.052 mV in 12 s (scratch decks of the CI
    run's draws), and 59 of 60 draws of the bench passed. Draw 6 at 105 C (after the PTAT
    start-up change moved the draws) then ran in gmin stepping at 27 C for minutes.
  - A walk from 10 C: two of 30 draws at 27 C ran in gmin stepping for over 8 minutes with
    itl2 = 500. Without it one of them took 7 s. Dynamic gmin stepping runs each of its
    steps to itl2, so the held starts keep the default.
  - Held levels that follow each walk point (low at 27 C, high past 35 and 75 C): draw 6
    passed, but four draws at 105 C took 3.5 to over 10 minutes at the points where M
    steps. Reverted.
  - A larger gmin (1e-10 and 1e-11) ended the stepping early but moved Vb by 10 and
    1.4 mV. Not kept.
  - The sweep's PTAT nodesets: draw 6 at 105 C passed in 15 s, but draw 9 at 27 C then ran
    for minutes, where it took 7 s without them.

  Which start runs long changes from draw to draw and is not predictable, and no ngspice
  option bounds the number of dynamic gmin steps. The vb bench therefore walks from 27 C
  with the outputs held to the end, runs the plain start and the PTAT-nodeset start side by
  side, and takes the first to finish. The sweep and chatter legs and the spread decks do
  the same. Vb is taken at the M that rising temperature gives, and the comparators' own
  decision is printed as m_code beside it.

  A full CI run of commit 30129de with the legs back on one start, to save the CPU time
  of the second, was stopped after 30 minutes, because three legs had then run in gmin
  stepping for 14 to 27 minutes: the sweep bench's rising 35 C leg at fast, which starts
  at -30 C, its rising 75 C leg at slow, and the chatter bench's rising 75 C leg at slow.
  Every leg runs from both starts again, as in the passing run of commit 90630c9, whose
  192.7 CPU-minutes are above the 150 that CI is held to (see signoff/pending).

  The full CI run of commit 5ce2547 (clean clone, empty HOME, 8 cores) then met every row
  of the vb, sweep, chatter and settle benches, but the spread bench's PTAT deck at slow,
  105 C, which still had a single start, ran in gmin stepping until the time-out. With the
  PTAT nodesets the same deck finished in 13 s, so it and the chatter's held start also
  run from both starts now. That run took 34.4 minutes and 167 CPU-minutes, about 30 in
  that one stalled deck.

Operating points stuck after the tap capacitors moved
  In the full runs of commits a5e4b02 and 1e42071 three dc operating points ran in gmin
  stepping until signoff's 30-minute time-out: the first point of the sweep bench's
  falling 35 C leg at tt (60 C), of the chatter bench's falling 75 C leg at slow (90 C),
  and a spread deck at tt, 105 C (hbt_bcs, Qd in use). The sweep deck had passed in the
  run of 756eca9 and the chatter deck in a signoff sim earlier the same day, before the
  two tap capacitors moved onto vth35 and vth75. The capacitors change no dc solution,
  but the matrix and its pivots change, and every operating point of the whole front end
  starts on NaN and leans on dynamic gmin stepping. The sweep leg's deck alone, with the
  capacitors back on the dead nodes, ran through its 91 points; with them on the taps it
  was still in gmin stepping after four minutes. The capacitors are back on the dead
  nodes, where the whole front end was last run through, and the comparator bench at slow
  and the low-hysteresis fault (whose row then fails without the fault) are listed in
  signoff/pending. The capacitors have since been taken out of the threshold cell (see
  "Comparator bench gave no hysteresis at slow"), and every leg and spread deck now runs
  from two starts side by side (see the entry above).

Ipt above its PTAT law above 85 C
  The model bench first fitted Ipt (the copy into Qb) as nf*VT*ln(32)/Rpt with a
  quadratic Rpt. It missed by 0.28% at 105 C, which would put the model's Vd 1.8 mV off,
  because Ipt bends up above 85 C. The cause is the collector-substrate leakage of Q2's
  512 instances: with c2 and e2 both held at 0.43 V, an operating point at 105 C, tt,
  drew 8.0 nA from c2 (extracted core, scratch deck). Q2's branch loses that current and
  the loop replaces it, so it adds to every Ipt copy, and the Vd sink's three copies pull
  Vd down by about 4.4 mV at 105 C. This is the bend that the Vd line showed above 85 C.
  The circuit is unchanged. The model carries the leakage as its own term of Ipt with an
  activation energy, fitted with Rpt (1.21 eV, 0.56 pA at 27 C), and then meets Ipt
  within 0.0012% and Vd within 0.073 mV from -30 to 105 C (model bench, tt).

Comparator trip levels read 2.2 mV high in the model bench
  The first comparator deck fed the threshold string alone through the reference's
  1 kohm. In the front end the Vd line draws 4.3 to 4.7 uA more from the same pin, which
  lowers both taps by about 2.2 mV, and the model's first rising switch read 33.5 C
  against 34.5 C from the sweep bench (CI run, extracted core, good to 0.5 C). The deck
  now draws the PTAT deck's reference current at each target temperature from VREF, and
  its tails take the PTAT deck's Ipt. The model's first rising switch then reads 35.0 C.

Every operating point from one bounded first start
  The benches of the whole front end found each first operating point by dynamic gmin
  stepping from ngspice's junction guesses, which start on NaN (see above), and ran each
  from two starts side by side because the stepping has no bound. Two CI runs of cbb5993
  cost 218 and 172 CPU-minutes. Each run now has one first start, bounded, and every other
  point starts from a solution found earlier in the same run. The attempts, each a scratch
  deck of the whole front end at tt with the extracted core unless said:

  - A plain power-up with uic (10 us ramp, gear, maxord 1, reltol 1e-4) cost 52 CPU-s for
    60 us, with 934 of its 1421 points between 10 and 20 us. There Vd leads Ipt: Vd stands
    at 0.71 V, Qd saturates, the Qd mirror's gate falls to 0.08 V and VDD draws 447 uA
    at 15 us. A 1 us ramp, and Vd held at zero until 5 or 10 us, cost the same (50 to
    53 CPU-s): the PTAT loop itself crawls through near-zero currents until about 10 us.
  - Driving the bias lines (pbias, nbias, nsteer, Vd, the pair's gate line, the cascode
    bias and the Qd mirror's gate) to about their working levels through 10 ohm switches
    along a 0.5 us supply ramp, released at 2 us: 31 to 41 CPU-s at -30, 27 and 105 C
    at reltol 1e-4, 12 to 16 CPU-s at reltol 1e-3. The trapezoidal rule (4.6 CPU-s) and
    second-order gear (4 CPU-s) stopped with "timestep too small" on a Qb unit at 105 C
    and at slow, 27 C. Backward Euler at reltol 1e-3, with Vb and Vs driven too, passed at
    every corner and temperature tried (tt, slow and fast at -30, 27, 35, 60 and 105 C)
    in 8 to 14 CPU-s.
  - Newton from the start's end state, with every npn13G2 off (one alter line per
    instance) and nodesets on every node but the HBTs' internal ones, converged in 14 to
    53 iterations and 3 to 5 CPU-s, with no stepping. Vb agreed within 0.2 uV whether the
    start ran 10 or 20 us. Nodesets on the 1,612 HBT-internal nodes too took 7.1 s in
    place of 4.8 s for the same answer.
  - With the start stopped at 10 us, 5 of 30 mismatch draws at 27 C failed Newton: the
    35 C comparator's output stage was caught between the rails (0.4 to 2.6 V), still
    recovering from the start's dip of Vs. The start now runs to 30 us and fails plainly
    where any node moves more than 0.2 V over its last 2 us. All 60 draws of the vb bench
    (27 and 105 C) then passed, and the sigma read 1.612 and 2.025 mV (scratch draws with
    the headers of signoff's vb runs, extracted core), against 1.588 and 2.008 mV with the
    shunt below in the CI run of cbb5993.
  - Newton from a solution failed where a logic level changes (CUT set, a held M bit
    moved to its other rail). Such a point starts from a short held run instead: the old
    state's nodes driven along the ramp and released at 2 us under the new conditions.
    Holding every node stopped a move from M = 10 to 8 at slow, 105 C, with "timestep too
    small" on Qb at the release, where the held logic nodes let go against their new
    levels. Holding only the nodes off the rails, and leaving the comparator outputs to
    their new holds, passed for CUT and for M at tt, slow and fast from -30 to 105 C.

  Every Newton run is bounded by count: itl1 = 200, itl2 = 100 (500 where a leg crosses a
  comparator's jump), and `optran 1 0 0 0 10u 0`, which turns off gmin and source stepping
  and the transient operating point, so a point that does not converge fails in seconds.

  Figures before (CI run of cbb5993, with the shunt) and after (CI run of dd4178f on a
  clean clone, extracted core) where they moved, tt / slow / fast unless said. Rows that
  moved in their last digits only (vd_node by 0.02 kohm at most, startup_off, ptat_copy
  and the 1 ms startup at slow) moved with the power-ups from uic and the vd_gen sweeps'
  new start at 0 C. Every other row read the same to its printed digits.

  ==============================  ==========================  ==========================  =====================================
  row                             cbb5993                     dd4178f                     cause
  ==============================  ==========================  ==========================  =====================================
  spread, 27 C                    0.411 / 0.379 / 0.448       0.401 / 0.368 / 0.439       shunt (see the next entry)
  spread, 105 C                   0.363 / 0.337 / 0.395       0.357 / 0.331 / 0.389       shunt
  function_range, -30 and 60 C    0.426, 0.371                0.412, 0.363                shunt
  mismatch, mismatch_hot (mV)     1.588, 2.008                1.612, 2.025                shunt
  m_step (mV)                     2.099 / 1.975 / 2.162       2.130 / 2.003 / 2.183       shunt (Qd current 4% higher)
  switch_35, switch_75 (C)        -0.5, -0.5 at tt            +0.5, +0.5 at tt            shunt, one 1 C leg step
  hysteresis over step            3.84 / 4.76 / 4.44          3.95 / 3.97 / 3.73          one leg step of the falling trips
  model (mV)                      0.382                       0.391                       shunt (0.382 with it put back)
  kick_excursion (mV)             0.102 / 0.095 / 0.125       0.100 / 0.093 / 0.123       shunt
  sink_headroom (V)               0.111 / 0.113 / 0.108       0.112 / 0.114 / 0.109       shunt
  vd_line (mV)                    2.15                        1.68                        shunt (Vd 1.1 mV higher)
  ipt_cards (%)                   0.022 / 0.022 / 0.021       0.018 / 0.017 / 0.017       shunt (0.0215 with it put back)
  settle (mV), hbt_vce slow (V)   0.0001 / 0.0001 / 0.0,      0.0 / 0.0 / 0.0001,         power-up from uic, not from an
                                  0.825798                    0.825809                    operating point at zero supplies
  ==============================  ==========================  ==========================  =====================================

Shunt on every node moved Vb by 0.6 mV
  The command benches carried `.option rshunt=1e12` against singular matrices in the
  resistor chains at a start from zero. It is gone, since no operating point starts from
  zero any more: Vb at tt, 27 C reads 616.813 mV, as the settle bench's power-up (which
  never had it) does, against 616.194 mV with it (scratch operating points, extracted
  core), and the spread ratio moved from 0.411 to 0.401 (CI runs of cbb5993 and dd4178f).
  Scratch probes on the same netlist traced the shift to Q2, the Ipt branch of the core: its 512
  instances run at 2.0 nA each (2.6 nA at 105 C), and the shunts on their internal nodes
  took 1.5 nA, about 3 pA an instance, from the branch. The PTAT loop makes that up, so
  Ipt rose 0.20%. The Vd sink carries three copies through the Vd node, so Vd fell
  1.1 mV, the Qd units' current (3 nA each) fell 4.1%, and Vb fell 0.62 mV. Without the
  shunt a 1.5 nA sink at q2 alone moved Vb by -0.57 mV, and with it the same current fed
  back left -0.05 mV. Vb moves about -0.4 mV for each nA drawn from q2, because Vd is the
  tap less 3*Ipt times the node resistance and the Qd current is exponential in Vd.

  This is a defect of the circuit, not of the bench. The kit's own card gives each Q2
  unit 0.6 pA of substrate current at 27 C and 13.6 pA at 105 C, 0.3 and 6.9 nA for the
  group. Fed back into q2 in a scratch deck, the group's substrate current raises Vb by
  0.12 mV at 27 C and by 2.9 mV at 105 C, more than an M step. So at 105 C the junction
  leakage of a branch biased at 2 nA a device sets Vb, and mismatch or a process spread of
  that leakage goes straight into the switching points. The model bench already carries
  the leakage as its own term of Ipt (see "Ipt above its PTAT law above 85 C"). The circuit
  is unchanged here. A higher current density in Q2 would cut the leakage's share, but the
  mismatch row rests on Q2's instance count and the supply row on Ipt, so that trade is
  left to the next change of the PTAT.

Block decks without gmin stepping
  Once every operating point is bounded by count (itl1, itl2 and optran, so no gmin,
  source or transient-op stepping), several block decks failed where they had leaned on
  stepping. Each was mended at its start, with tt, slow and fast figures unchanged within
  their printed resolution apart from the shunt's share (signoff sim of each bench):

  - The power-up decks (settle, startup, ptat, qd_switch) began with an operating point
    at zero supplies, which needed dynamic gmin stepping and met NaN. They start with uic
    now, the same all-zero state. The settle bench's largest step went from 0.5 to 2 us,
    which moved no figure. KLU cut a fifth more but moved the largest Vce at slow by
    0.1 mV, so it stays on Sparse.
  - The model bench's PTAT deck found the loop from five nodesets at 27 C but met NaN at
    25, -30 and 105 C. It starts from a short driven power-up like the first start, then
    Newton from every node. The Qd mirror deck failed at -30 C without gmin stepping and
    takes nodesets on its gate line and collectors.
  - The comparator decks failed at a latch's jump within 100 and 1,000 iterations. Each
    model sweep is a deck of its own with nodesets of the state past the trip, and
    comparator.sp sets the output-high state and allows itl2 = 500.
  - The model's reference met NaN at 35 C with M held at 8, where the 35 C comparator's
    latch jumps behind its output hold. Along the held curves the latch nodes are held
    too. They have no dc path to Vs or Vb, and Vb agreed within 0.3 uV either way.
  - The levels deck's operating point at slow stopped on the up shifter's cross-coupled
    pair and takes nodesets for its low-input state.
  - The vd_gen deck lost its shunt. Its extracted core is renumbered by signoff, so a
    plain deck cannot start its npn13G2 instances off, and Newton from ngspice's junction
    guesses met NaN at 27 C at fast even from exact nodesets. With nodesets on the loop,
    the line and the need, Newton converged at every corner from -12 to 3 C and failed at
    27 C at fast and 6 C at slow, so both sweeps start at 0 C. That start is a fixed
    choice rather than a robust one: a change of the cells can move the window. A command
    bench with a first start and off lines would remove it.

Leg points cost a second each above 0 C
  A held dc temp point of the whole front end costs 1.1 to 1.4 CPU-s above 0 C and about
  0.05 CPU-s at or below it (scratch reruns of the sweep bench's leg decks, extracted
  core). On 81 points from -30 to 50 C at tt (64 CPU-s), Newton took
  356 iterations, and the matrix work 5.3 s in all. The kit's npn13G2 card computes tf
  from temper, and ngspice keeps one model per instance, so at each point it alters 806
  models and, after each, reruns the temperature setup of the whole circuit whenever
  CKTtime is above zero. In a dc temp run CKTtime holds the last point's temperature in
  C, which is why the cost starts at 0 C. Six points from 40 C called the PSP model setup
  644,385 times, against 1,197 from -30 C. With the temper term replaced by a constant in
  a scratch copy of the kit, eleven points from 40 C took 3.6 CPU-s instead of 19.3, with
  every node identical, since tf only sets stored charge. The remedy lies in ngspice or
  the kit's card and is not made; it would take about 230 CPU-s off each sweep run and
  130 off each chatter run.

Newton does not follow a comparator's latch jump
  Inside an open-loop leg a comparator's latch jumps at its trip. At slow the falling
  35 C trip stopped with the default pivot threshold and the falling 75 C trip with 0.1,
  within 500 and even 3,000 iterations, and the fallback operating point then met NaN.
  pivrel = 0.5 passed both slow trips, while pivrel = 1 ran one point for over 15
  minutes. At fast the rising jumps still stopped in 1 C and 0.5 C steps. A held
  transient from the point before does not cross either: at 75 C, fast, the latch near
  its threshold kept its old state 28 us after the release. A leg that stops now keeps
  its points and crosses from the point before in steps four times finer, recursing where
  a crossing stops (at most six crossings a leg, three levels deep, down to 1/64 C), and
  the crossing must show a comparator switching or the bench fails. Only the 1 C points
  enter the leg, so the figures keep their resolution. A crossing costs 50 to 60 CPU-s,
  most of it in ngspice's own operating point after the stopped point.

First start inside a hysteresis band at fast
  At fast, 27 C, Vs lies 3.1 mV above the 35 C tap, inside that comparator's band, and
  the held first start left it decided hot, so no leg could begin. The sweep and chatter
  benches take their one first start at 20 C, which is outside every band at every
  corner by about 6 C or more.

Switching points one step later without the shunt
  With the shunt gone Vb reads about 0.6 mV higher, about 0.4 C of temperature, and in
  the CI run of dd4178f (extracted core) both rising switching points at tt moved by one 1 C step of the legs, from -0.5 to +0.5 C of
  their targets. The hysteresis is read on the same grid, one step being about 1.6 mV, so
  the hysteresis over the Vb step fell from 4.76 to 3.97 at slow and from 4.44 to 3.73 at
  fast (at least 2). These are moves of one grid step, the bench's printed resolution.
