Design review
=============

The plan was given, with the requirements alone, to reviewers who had no part in it. They
worked concrete cases through it by hand from the kit's model cards and reported only faults
they could show. The plan was then fixed. Each finding below has the test or run that covers
it in this project. "Project row" means a row of our own in the sign-off configuration,
printed and judged with the specification's rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The n*Ipt sink's drain is Vd itself (0.51 V at 27 C, 0.31 to 0.37 V at 105 C). A
       cascoded sink at gm/ID 5 sits in triode, raises Vd and breaks the spread and the
       switching points.
     - high
     - One long uncascoded NMOS with rppd degeneration or in moderate inversion, 0.25 V
       compliance. Qd stays at 8 units so Vd stays at 0.37 V or more at 105 C.
     - vd_gen bench, project row sink_headroom (Vds - Vdsat at least 0.1 V at every corner,
       so at fast 105 C and slow -30 C).
   * - R2
     - Vb falls with temperature, so the rising trip sits at tap - H/2. A tap at
       Vb(target) - H/2 trips 4 to 7 C late.
     - high
     - Taps at Vb(35 C, M = 8) + H/2 and Vb(75 C, M = 9) + H/2.
     - switch_35 and switch_75 from the sweep bench. The first typical sweep must land within
       1 C of target before the corners are run.
   * - R3
     - The Q1/Q2 area term is nearly all of the mismatch variance. With the 30-draw sample
       sigma spreading 13%, too few instances fail 2 mV often.
     - high
     - Q1 at 4 times Q2's current, dVbe = VT*ln(32). Q1/Q2 scaled alone, k_p = 32 the target.
     - mismatch row; make tables measures the Vbe sigma of 1 and 8 instances over 30 seeds.
   * - R4
     - A chatter transient started past the trip already sits at M = 9, so it never sees an
       edge and cannot fail.
     - high
     - Start from the pre-switch state (.ic on the comparator and M, no uic) 0.5 C past each
       switching point, both directions, count every M edge over 200 us.
     - chatter bench. The planted circuit fault (comparator hysteresis below the step)
       failed it with 38 extra edges at tt (signoff sim of the chatter bench on the tree of
       commit 4551b32 with the fault's patch, extracted core, recorded in commit ee862b4).
       A fault reruns its row at every corner and that run cost 21 CPU-minutes at tt, so
       the fault is registered against the comparator's hysteresis row instead.
   * - R5
     - The sink current crosses the upper string as well as Rx. Drawing Rx alone as Rxt puts
       the line 50 mV low at 105 C.
     - high
     - Rxt = Rx + the string's Thevenin resistance; the string is made of the same composite
       unit as Rpt.
     - vd_gen bench, project row vd_line (3 mV at most from the typical need, -30 to 105 C);
       spread and function_range at 60 and 105 C.
   * - R6
     - Res bcs raises Ipt 12% while Icd stays. Ipt copies that follow Q2's collector add beta,
       which the HBT cards move, for about 0.05 on the spread ratio at fast.
     - medium
     - Copies carry the current through Rpt. nf(T) is kept in every equation and the line is
       fitted to the typical Vd(T) table.
     - spread row at fast; spread bench, project row ipt_cards (Ipt copy difference between
       the fast and slow cards, 0.05% at most).
   * - R7
     - With n = 2 the Vd node is 309 to 343 kohm against 300 kohm.
     - medium
     - n = 3, node about 220 to 255 kohm.
     - vd_gen bench, project row vd_node (300 kohm at most at every corner, res wcs included).
   * - R8
     - The matched gate lines start near VDD. The Qd mirror slews on 0.1 uA in about 130 us,
       and a weak start-up leaves Ipt low after a 10 us ramp. A start-up that never turns off
       still passes the start-up row.
     - medium
     - Budget by slew, start-up of several uA while the core is off, Qd mirror gate line
       pulled to its working level at power-up, Ipt read 100 us after the ramp.
     - settle row at slow; startup row at 10 us and 1 ms; project row startup_off (start-up
       branch current 10 nA at most).
   * - R9
     - Resetting the filtered M register to 00 gives two false m_event corrections when a hot
       die leaves reset.
     - medium
     - During reset the filtered code loads the synchronised M; m_event waits for the first
       stable window.
     - Logic bench cases that release reset at M = 8, 9 and 10 and allow no m_event (row
       logic_bench).
   * - R10
     - The headroom line added to 2.5 V (0.47 V left at 2.97 V, not 0.8 V), and Vb falls by 1.5
       to 1.7 mV/C.
     - medium
     - Both corrected in the plan.
     - settle and sweep at the slow corner; the crossings run (slow and cold, fast and hot at
       low supply) before the corners count as closed.
   * - R11
     - At tt, 3.3 V and 27 C the budget left 4.2 uA for a controller clocked at 32 MHz on
       VDDC, which allows 109 fF switched a cycle, less than 15 flip-flops and their clock
       tree. The settle deck holds no controller, so supply_current passed while the
       product drew more than 16 uA.
     - high
     - Controller clock lowered to 250 kHz (R13). The analog supply and the controller's
       VDDC current each get a project row at tt.
     - Project rows analog_supply (settle.isupply_ua, 15.5 uA at most at tt) and
       controller_current (flow.vddc_current_ua, 0.5 uA at most at tt).
   * - R12
     - VB is unbuffered and the converter connects a discharged 2 pF. At 33 C, rising, the
       kick drops Vb by hundreds of mV for about 0.5 us, a comparator on VB trips, and its
       hysteresis holds M = 9 down to about 30 C. A static 2 pF shows none of this.
     - high
     - The comparators watch Vs, the Vbe of a sense replica Qs (one unit of k instances on
       half of Qb's currents), never VB.
     - Kick runs in the chatter bench, 1.5 C below each rising switching point, no M edge
       allowed (project row kick). They were first run on the design with the comparators on
       VB (see the design failures).
   * - R13
     - At 1 MHz the kit's reset flip-flops cost about 36 fJ a cycle at the clock pin, so 15
       of them draw 0.45 uA before the clock tree, against a 0.5 uA budget.
     - high
     - Clock at 250 kHz. The Vd sink's reference from VDD is one Ipt; its 3*Ipt comes from
       VREF. The 15.5 uA row is at tt only.
     - Project row controller_current, from the routed netlist's power report.
   * - R14
     - A kick takes VB from 0.61 V to about 0.07 V in one 10 ns edge. Every fF from VB to Vs
       moves Vs by 0.5 to 1 mV for tens of ns, enough to re-trip a comparator just past a
       falling switching point.
     - high
     - Each comparator takes Vs through a kit rhigh of about 1 Mohm and a 1 pF MIM. A VSS
       line runs between the cb and cs nets in the drawn array. The top carries 10 fF from
       VB to Vs for the mirror wiring, which is not drawn.
     - Project row kick_excursion (largest excursion of each comparator's filtered input
       during a kick, 1 mV at most). The extracted core gives 0.5 fF from cb to cs.
   * - R15
     - Kicks in every chatter run at three corners, doubled by the chatter fault, cost an
       estimated 12 to 36 minutes of CI, with a risk of the self-heating stall.
     - medium
     - Kicks only in the two falling chatter runs and in the two kick runs. One kicked run
       is timed at tt first.
     - The README's CI time; the design failures record the timing and any stall.
   * - R16
     - Below a rising switching point M = 9 stays latched over 2.5 to 4.9 C. A kick run that
       starts at M = 9 can never show an edge, so the kick row would pass whatever the
       coupling.
     - medium
     - Each kick run starts from a held state at the lower M level and prints M at the
       release; a run that does not start there is void and fails the bench.
     - The kick row, shown able to fail by the first run with the comparators on VB.
   * - R17
     - With CUT = 1, Qs loses its Icd share and Vs falls about 24 mV, so M reads one level
       high at room temperature and the controller would raise m_event on CUT and again
       after it.
     - low
     - The controller holds its code and m_event while CUT is set and for one filter window
       after it clears. The datasheet says M is not valid while CUT is set.
     - Logic bench cases that set and clear CUT at M = 8 and at M = 9 and allow no m_event
       (row logic_bench).

Review of the plan to draw the remaining blocks
-----------------------------------------------

The plan for the bounded start and the drawn blocks went to one more reviewer with the
specification, the landed project and the sign-off command's help, who worked by reading
and ran no simulation. R18 is answered here; R19 to R22 concern the blocks still to be
drawn and are listed in signoff/pending until those blocks land.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R18
     - signoff runs a command bench once for each corner and sample, and benches share no
       results, so each of the vb bench's 60 mismatch draws needs a first solution of its
       own. Unbounded gmin stepping is not allowed, and a power-up at 75 to 88 CPU-s a
       draw would cost 80 CPU-minutes for that bench alone.
     - high
     - One first start a run, bounded and costing about 10 CPU-s: a 30 us held
       power-up with uic (the bias lines, Vb and Vs driven near their levels until 2 us,
       backward Euler at reltol 1e-3). Every other point of the run starts from a solution
       found earlier in it, by Newton with every npn13G2 off and nodesets from that
       solution (no stepping, itl1 and itl2 bounds, no transient operating point), or by a
       short held transient from it where a logic level changes. No solution is taken from
       another run or a committed file.
     - The CI run of dd4178f (92.8 CPU-minutes, 17.8 minutes on 8 cores) and its CPU table
       by bench in the README; each first start's CPU seconds in its run's log (76 first
       starts, 7.6 to 18.1 CPU-s).

