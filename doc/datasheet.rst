arbeon datasheet
================

arbeon is a BJT temperature-sensing front end on IHP SG13G2 for the crystal-compensation loop
of a sub-GHz radio. Its output VB is the base-emitter voltage of an npn13G2, Qb, which falls
by about 1.5 mV/C. A plain Vbe moves with the saturation current Is of the die, and we cut
that process spread at least in half with no per-die trim, from -30 to 105 C on a 2.97 to
3.63 V supply.

The compensation is a replica npn13G2, Qd, whose base is held at Vd, a straight CTAT line
made from the bench reference and the PTAT current Ipt. Vd does not depend on Is, so Qd's
collector current is proportional to Is, about 0.19 times Ipt at nominal. A PMOS mirror of
gain 8 adds it to Qb's bias. A die with a high Is therefore runs Qb at a higher current,
and over a fourfold span of Is Vb moves about 0.4 as far as it would without Qd. Rx, which
sets the slope of Vd, is a scaled copy of Rpt, so resistor spread cancels in their ratio.

The straight Vd cannot follow the curvature of Vbe. Qd therefore steps from 8 to 9 to 10
units as two comparators see the temperature pass 35 and 75 C, and M[1:0] reports the step
so that the loop can account for it. The comparators watch Vs, the base-emitter voltage of a
sense replica Qs fed with half of each of Qb's currents, so a converter that samples VB
cannot disturb them.

Block diagram
-------------

::

    VREF -+-> thresholds --vth35,vth75--> comparator x2 --c35,c75--> level_down --> M[1:0] (VDDC)
          |                                  ^ Vs through 1 Mohm, 1 pF each
          +-> vd_gen --Vd--> core:Qd(8/9/10) |                 +--> qd_switch selects
                   ^ 3*Ipt        | cd8,cd9,cd10               |
    ptat --Ipt--> ---------> qd_switch: steer to mirror or dump; PMOS mirror x8 --> core:Qb --> VB
     ^ core:Q1,Q2,Rpt --Ipt/2-->                     PMOS mirror x4 --> core:Qs --> Vs
                                                     CUT (VDDC) --> level_up --> qd_switch

The core holds the HBT array (Q1 and Q2 at 2 and 16 units of 32 instances, Qb, Qs and Qd
at 8 instances a unit) with Rpt and Rx, in a common-centroid arrangement with dummies. It is
drawn, checked and extracted. The other blocks are simulated as schematics with estimated
wire loads.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 14 40

   * - Pin
     - Type
     - Use
   * - VDD
     - supply
     - 2.97 to 3.63 V
   * - VDDC
     - supply
     - 1.08 to 1.32 V, logic interface and controller
   * - VSS
     - ground
     -
   * - VREF
     - analog in
     - 1.200 V bench reference, which sets Vd and the comparator thresholds
   * - VB
     - analog out
     - about 0.45 to 0.8 V, loaded by up to 2 pF
   * - M[1:0]
     - out, VDDC
     - thermometer code, Qd has 8 + M[0] + M[1] units
   * - CUT
     - in, VDDC
     - 0 in use, 1 steers every Qd unit to the dump

Operating conditions
--------------------

The front end works from -30 to 105 C with VDD from 2.97 to 3.63 V and VDDC from 1.08 to
1.32 V. VREF is taken as exact in every figure, and its own error enters Vb through the
sensitivity given under Characteristics. Each figure of this datasheet is judged at the three
corners below.

.. BEGIN GENERATED corners (make datasheet, arbeon/datasheet.py; edits here are lost)

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - VDDC
     - VREF
     - Temperature
     - res, cap, hbt
   * - tt
     - tt
     - 3.3 V
     - 1.2 V
     - 1.2 V
     - 27 C
     - typ, typ, typ
   * - slow
     - ss
     - 2.97 V
     - 1.08 V
     - 1.2 V
     - -30 C
     - wcs, wcs, wcs
   * - fast
     - ff
     - 3.63 V
     - 1.32 V
     - 1.2 V
     - 105 C
     - bcs, bcs, bcs

.. END GENERATED corners

Operation
---------

The PTAT core starts by itself once VDD rises, and Vb settles after a ramp of the supplies
as the settle row under Results shows. From then on Vb follows temperature with no clock and
no calibration. The comparators set M from Vs:

- below the first switching point M[1:0] = 00 and Qd has 8 units;
- between the two switching points M[1:0] = 01 and Qd has 9 units;
- above the second switching point M[1:0] = 11 and Qd has 10 units.

Each step raises Vb by about 2 mV. The hysteresis of each comparator is several times that
step (hysteresis row), so Vb's own step cannot turn M back, and M changes once each way with
no chatter. On
falling temperature M switches a few degrees below its rising point (see Switching points).

VB may be sampled by the later converter's switched capacitor of up to 2 pF, which may
arrive discharged. Such a kick moves VB by hundreds of mV for about 0.5 us. It reaches the
comparators only through the small coupling from VB to Vs and their 1 Mohm, 1 pF input
filters, and the project's kick rows hold that no M edge follows.

Vd is divided from VREF, and Qd's current is exponential in Vd, so an error of VREF moves Vb
by more than its share of a Vbe. This is a property of the architecture, and the
characteristics give Vb's change for a 1% rise of VREF as measured.

The controller on VDDC synchronises M, filters it over 16 cycles of its 250 kHz clock and
raises a one-cycle event on each change.

CUT is for production test and for measuring the spread with the compensation cut out. With
CUT set, Qs loses its share of Qd's current and Vs falls by about 24 mV, so M reads one level
high at room temperature. M is not valid while CUT is set. The controller holds its code and
its event for one filter window after CUT clears.

Characteristics
---------------

The corner table above and every table, figure and plot from here on are written by ``make
datasheet`` (arbeon/datasheet.py) from the runs that they name, and are not edited by hand.

.. BEGIN GENERATED figures (make datasheet, arbeon/datasheet.py; edits here are lost)

.. list-table::
   :header-rows: 1
   :widths: 36 8 12 12 12 20

   * - Figure
     - Unit
     - tt, 27 C
     - slow, -30 C
     - fast, 105 C
     - Run
   * - Vb at the corner's temperature
     - mV
     - 616.2
     - 700.5
     - 500.9
     - datasheet run
   * - Vb slope with M = 9 held, -30 to 105 C
     - mV/C
     - -1.47
     - -1.47
     - not measured
     - sweep bench
   * - Vb change for a 1% rise of VREF
     - mV
     - 6.05
     - 5.48
     - 6.74
     - datasheet run
   * - current drawn from VREF at 1.2 V
     - uA
     - 4.76
     - 3.65
     - 6.49
     - datasheet run

The sweep bench's figures come from the sign-off run of commit c6decc9, on schematic blocks with
the core extracted. The datasheet run is ``signoff run`` of the datasheet's own configuration
(tests/cases/datasheet.toml) on commit 4bf51d3, on schematic blocks with the core extracted. Its
reference bench holds the front end's operating point as the vb bench does, with VREF at 1.188,
1.2 and 1.212 V, and the VREF change is the slope of a line through the three.

The front end draws 13.37 uA from VDD and VDDC together at typical, 3.3 V and 27 C (settle
bench, schematic blocks with the core extracted). The controller's VDDC current from the routed
netlist is not in this run yet, so the total of front end and controller is not given here.

.. END GENERATED figures

Switching points
----------------

.. BEGIN GENERATED switching (make datasheet, arbeon/datasheet.py; edits here are lost)

Switching temperatures in C, from the sweep bench's open-loop legs in 1 C steps, so each is good
to 0.5 C (sign-off run of commit c6decc9, schematic blocks with the core extracted). The width
in mV is the hysteresis seen at Vb:

.. list-table::
   :header-rows: 1

   * - Corner
     - 35 C rising
     - 35 C falling
     - width, C
     - width, mV
     - 75 C rising
     - 75 C falling
     - width, C
     - width, mV
   * - tt
     - 34.5
     - 30.5
     - 4
     - 7.78
     - 74.5
     - 70.5
     - 4
     - 8.05
   * - slow
     - 36.5
     - 31.5
     - 5
     - 9.1
     - 76.5
     - 71.5
     - 5
     - 9.41
   * - fast
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured

The sigma of each switching temperature under mismatch comes from the model sweep (``make mc``),
which was not in the build tree when this was written.

.. END GENERATED switching

Results
-------

.. BEGIN GENERATED results (make datasheet, arbeon/datasheet.py; edits here are lost)

These tables are written by ``make datasheet`` from the sign-off run of commit c6decc9
(``signoff run`` of the whole front end and of the drawn core). The view column gives the
netlists that each bench simulated: core extracted means the drawn core from its extraction and
the other blocks as schematics. A row that holds at typical alone leaves the other corners
empty.

Rows of the specification:

.. list-table::
   :header-rows: 1
   :widths: 34 12 6 9 9 9 10 11

   * - Row
     - Limit
     - Unit
     - tt
     - slow
     - fast
     - Status
     - View
   * - Vb spread between the fast and slow HBT cards, compensated over Qd cut out, on the extracted core (27 C)
     - at most 0.5
     -  
     - 0.4107
     - 0.379
     - 0.4484
     - met
     - core extracted
   * - Vb spread between the fast and slow HBT cards, compensated over Qd cut out, on the extracted core (105 C)
     - at most 0.5
     -  
     - 0.3631
     - 0.3374
     - 0.3945
     - met
     - core extracted
   * - Sigma of Vb under fixed-seed mismatch at 27 C, on the extracted core (27 C, sigma of the 28 of 30 samples that ran)
     - at most 2
     - mV
     - 1.543 (log)
     -  
     -  
     - not measured
     - core extracted
   * - Largest Vb step when M changes, on transistors
     - at most 5
     - mV
     - 2.099 (log)
     - 1.975 (log)
     - no figure
     - not measured
     - core extracted
   * - First switching temperature on rising temperature, less its 35 C target
     - within ±8
     - C
     - -0.5 (log)
     - 1.5 (log)
     - no figure
     - not measured
     - core extracted
   * - Second switching temperature on rising temperature, less its 75 C target
     - within ±8
     - C
     - -0.5 (log)
     - 1.5 (log)
     - no figure
     - not measured
     - core extracted
   * - M changes on a rising temperature sweep from -30 to 105 C: one clean transition per comparator
     - equal to 2
     -  
     - 2 (log)
     - 2 (log)
     - no figure
     - not measured
     - core extracted
   * - M changes on a falling temperature sweep from 105 to -30 C: one clean transition per comparator
     - equal to 2
     -  
     - 2 (log)
     - 2 (log)
     - no figure
     - not measured
     - core extracted
   * - M edges other than the one expected, abs(edges - 1), in a transient started from the pre-switch state just past each switching point
     - at most 0
     -  
     - 0 (log)
     - 0 (log)
     - no figure
     - not measured
     - core extracted
   * - Each comparator's hysteresis over the Vb step at its switching point
     - at least 2
     -  
     - 3.836 (log)
     - 4.762 (log)
     - no figure
     - not measured
     - core extracted
   * - Largest distance of Vb from its final value after 200 us, following a 10 us supply ramp
     - at most 1
     - mV
     - 0
     - 0
     - 0
     - met
     - core extracted
   * - Change of Vb over a supply of 2.97 to 3.63 V at 27 C, on transistors (27 C)
     - at most 3
     - mV
     - 0.0044
     - 0.0018
     - 0.008
     - met
     - core extracted
   * - Current from VDD and VDDC together, taken at the end of the settling transient
     - at most 16
     - uA
     - 13.37
     -  
     -  
     - met
     - core extracted
   * - Largest collector-emitter voltage of any HBT during and after the supply ramp
     - at most 1.2
     - V
     - 0.7264
     - 0.8262
     - 0.6576
     - met
     - core extracted
   * - Sigma of Vb under fixed-seed mismatch at 105 C (105 C, sigma of the 28 of 30 samples that ran)
     - at most 1.5
     - mV
     - 2.065 (log)
     -  
     -  
     - not measured, stretch
     - core extracted
   * - Compensated over cut-out spread between the fast and slow HBT cards across -30 to 105 C (-30 C)
     - at most 0.5
     -  
     - 0.4265
     -  
     -  
     - met
     - core extracted
   * - Compensated over cut-out spread between the fast and slow HBT cards across -30 to 105 C (27 C)
     - at most 0.5
     -  
     - 0.4107
     -  
     -  
     - met
     - core extracted
   * - Compensated over cut-out spread between the fast and slow HBT cards across -30 to 105 C (60 C)
     - at most 0.5
     -  
     - 0.3709
     -  
     -  
     - met
     - core extracted
   * - Compensated over cut-out spread between the fast and slow HBT cards across -30 to 105 C (105 C)
     - at most 0.5
     -  
     - 0.3631
     -  
     -  
     - met
     - core extracted
   * - The whole front end from -30 to 105 C passes through M = 8, 9 and 10 in order
     - equal to 3
     -  
     - 3 (log)
     - 3 (log)
     - no figure
     - not measured
     - core extracted
   * - PTAT current 100 us after a 10 us and after a 1 ms supply ramp: the self-biased core leaves its zero state (10 us ramp)
     - at least 0.5
     - uA
     - 1.021
     - 0.7227
     - 1.495
     - met
     - core extracted
   * - PTAT current 100 us after a 10 us and after a 1 ms supply ramp: the self-biased core leaves its zero state (1 ms ramp)
     - at least 0.5
     - uA
     - 1.021
     - 0.7227
     - 1.495
     - met
     - core extracted
   * - Largest difference of the Verilog-A model's Vb from the transistors, -30 to 105 C, for each M
     - at most 1.5
     - mV
     - no figure
     -  
     -  
     - not measured
     -  
   * - Failed checks of the self-checking logic bench
     - at most 0
     -  
     - no figure
     -  
     -  
     - not measured
     -  
   * - Outputs that are unknown after reset
     - at most 0
     -  
     - no figure
     -  
     -  
     - not measured
     -  
   * - Worst setup slack of the routed logic over the slow and fast corners
     - at least 0
     - ns
     - no figure
     -  
     -  
     - not measured
     -  
   * - Worst hold slack of the routed logic over the slow and fast corners
     - at least 0
     - ns
     - no figure
     -  
     -  
     - not measured
     -  
   * - Routing and DRC violations of the routed logic
     - at most 0
     -  
     - no figure
     -  
     -  
     - not measured
     -  

Rows of the project:

.. list-table::
   :header-rows: 1
   :widths: 34 12 6 9 9 9 10 11

   * - Row
     - Limit
     - Unit
     - tt
     - slow
     - fast
     - Status
     - View
   * - M edges in two 200 us runs under the converter's kick (a discharged 2 pF on VB every 10 us), each from the lower M level 1.5 C below a rising switching point
     - at most 0
     -  
     - 0 (log)
     - 0 (log)
     - no figure
     - not measured
     - core extracted
   * - Largest deviation of a comparator's input from its value just before a kick, within that kick's period, over both kick runs
     - at most 1
     - mV
     - 0.1024 (log)
     - 0.0949 (log)
     - no figure
     - not measured
     - core extracted
   * - Vds - Vdsat of the Vd sink, lowest over -30 to 105 C
     - at least 0.1
     - V
     - 0.1112
     - 0.1133
     - 0.1083
     - met
     - core extracted
   * - Largest distance of the Vd line from the typical need of the Qd group, -30 to 105 C
     - at most 3
     - mV
     - 2.146
     -  
     -  
     - met
     - core extracted
   * - Resistance of the Vd node, so Qd's base current moves Vd by less than 1 mV
     - at most 300
     - kohm
     - 181.9
     - 202.9
     - 160.7
     - met
     - core extracted
   * - Difference of the Ipt copy into Qb between the fast and slow HBT cards (27 C)
     - at most 0.05
     - %
     - 0.0215
     - 0.02235
     - 0.02148
     - met
     - core extracted
   * - Start-up branch current 100 us after the ramp (10 us ramp)
     - at most 10
     - nA
     - 2.189e-6
     - 1.591e-6
     - 0.0003108
     - met
     - core extracted
   * - Start-up branch current 100 us after the ramp (1 ms ramp)
     - at most 10
     - nA
     - 4.42e-7
     - 6.929e-9
     - 0.0003045
     - met
     - core extracted
   * - Ipt copy into the Vd sink's diode against the current through Rpt, after a power-up
     - within ±0.05
     - %
     - -0.0007836
     - 0.002324
     - -0.0009367
     - met
     - core extracted
   * - Comparator hysteresis at the 35 C tap from DC sweeps, at least twice the 1.9 to 2.1 mV Vb step of an M change
     - at least 4
     - mV
     - 7.9 (log)
     - no figure
     - 9.2 (log)
     - not measured
     - schematic
   * - M shifter reaches 10% and 90% of VDDC and switches both ways, on a comparator's output
     - at least 1
     -  
     - 1
     - 1
     - 1
     - met
     - schematic
   * - CUT shifter reaches 10% and 90% of VDD and switches both ways, on the steering drivers
     - at least 1
     -  
     - 1
     - 1
     - 1
     - met
     - schematic
   * - Qd mirror gain into Qs at M = 8; 2% moves Vs by about 0.3 mV, half the switching budget for mirror and MOS corners
     - at least 3.92, at most 4.08
     -  
     - 4.009
     - 4.007
     - 4.012
     - met
     - core extracted
   * - Supply current of the front end at 3.3 V and 27 C, so that front end and controller stay within 16 uA
     - at most 15.5
     - uA
     - 13.37
     -  
     -  
     - met
     - core extracted

The drawn core alone (DRC pass, LVS pass):

.. list-table::
   :header-rows: 1
   :widths: 34 12 6 9 9 9 10 11

   * - Row
     - Limit
     - Unit
     - tt
     - slow
     - fast
     - Status
     - View
   * - Ipt that the drawn core's Q1, Q2 and Rpt set, with the bench forcing Q1's current to 4 times Q2's, at 27 C (27 C)
     - at least 0.95, at most 1.05
     - uA
     - 1.021
     -  
     -  
     - met
     - extracted

.. END GENERATED results

Unmet rows
----------

.. BEGIN GENERATED unmet (make datasheet, arbeon/datasheet.py; edits here are lost)

These rows stand unmet in the sign-off run of commit c6decc9, each with its worst figure there
and its reason from the pending list:

- ``mismatch``: 1.543 mV at tt, 27 C, sigma of the 28 of 30 samples that ran (at most 2), the
  worst that the finished runs printed. Signoff: 2 of 30 runs gave no value: at tt temp=27
  sample 17, the command of bench vb exited with 1: vb bench failed: ngspice exited -15 on
  build/signoff/arbeon/spec/vb/tt_temp_27_sample_17/vb.sp. Pending: the vb bench's held
  operating point leans on ngspice's dynamic gmin stepping, whose step count has no bound: in
  the last CI run draw 15 at 27 C ended with an error (28 draws gave 1.41 mV before, extracted
  core); a bounded start (a held power-up from a stored state) is not built yet, first attempt.
- ``m_step``: 2.099 mV at tt (at most 5), the worst that the finished runs printed. Signoff: 1
  of 3 runs gave no value: at fast, the command of bench sweep had not finished after 30 minutes
  (patience = 3 triples every time-out). It is not on the pending list, so CI fails on it.
- ``switch_35``: 1.5 C at slow (within ±8), the worst that the finished runs printed. Signoff: 1
  of 3 runs gave no value: at fast, the command of bench sweep had not finished after 30 minutes
  (patience = 3 triples every time-out). It is not on the pending list, so CI fails on it.
- ``switch_75``: 1.5 C at slow (within ±8), the worst that the finished runs printed. Signoff: 1
  of 3 runs gave no value: at fast, the command of bench sweep had not finished after 30 minutes
  (patience = 3 triples every time-out). It is not on the pending list, so CI fails on it.
- ``edges_rising``: 2 at tt (equal to 2), the worst that the finished runs printed. Signoff: 1
  of 3 runs gave no value: at fast, the command of bench sweep had not finished after 30 minutes
  (patience = 3 triples every time-out). It is not on the pending list, so CI fails on it.
- ``edges_falling``: 2 at tt (equal to 2), the worst that the finished runs printed. Signoff: 1
  of 3 runs gave no value: at fast, the command of bench sweep had not finished after 30 minutes
  (patience = 3 triples every time-out). It is not on the pending list, so CI fails on it.
- ``chatter``: 0 at tt (at most 0), the worst that the finished runs printed. Signoff: 1 of 3
  runs gave no value: at fast, the command of bench chatter had not finished after 30 minutes
  (patience = 3 triples every time-out). It is not on the pending list, so CI fails on it.
- ``hysteresis``: 3.836 at tt (at least 2), the worst that the finished runs printed. Signoff: 1
  of 3 runs gave no value: at fast, the command of bench sweep had not finished after 30 minutes
  (patience = 3 triples every time-out). It is not on the pending list, so CI fails on it.
- ``function``: 3 at tt (equal to 3), the worst that the finished runs printed. Signoff: 1 of 3
  runs gave no value: at fast, the command of bench sweep had not finished after 30 minutes
  (patience = 3 triples every time-out). It is not on the pending list, so CI fails on it.
- ``model``: no figure. Signoff: there is no [[bench]] named model yet. Pending: the Verilog-A
  model and its bench are not built yet.
- ``logic_bench``: no figure. Signoff: there is no [[bench]] named logic yet. Pending: the
  control logic and its self-checking bench are not built yet.
- ``logic_reset``: no figure. Signoff: there is no [[bench]] named logic yet. Pending: the
  control logic and its Icarus reset test are not built yet.
- ``flow_setup``: no figure. Signoff: there is no [[bench]] named flow yet. Pending: the control
  logic and its flow script are not built yet.
- ``flow_hold``: no figure. Signoff: there is no [[bench]] named flow yet. Pending: the control
  logic and its flow script are not built yet.
- ``flow_violations``: no figure. Signoff: there is no [[bench]] named flow yet. Pending: the
  control logic and its flow script are not built yet.
- ``kick``: 0 at tt (at most 0), the worst that the finished runs printed. Signoff: 1 of 3 runs
  gave no value: at fast, the command of bench chatter had not finished after 30 minutes
  (patience = 3 triples every time-out). It is not on the pending list, so CI fails on it.
- ``kick_excursion``: 0.1024 mV at tt (at most 1), the worst that the finished runs printed.
  Signoff: 1 of 3 runs gave no value: at fast, the command of bench chatter had not finished
  after 30 minutes (patience = 3 triples every time-out). It is not on the pending list, so CI
  fails on it.
- ``comparator_hysteresis``: 7.9 mV at tt (at least 4), the worst that the finished runs
  printed. Signoff: 1 of 3 runs gave no value: at slow, no line 'static_hyst_mv = number' was
  printed (only: none). Pending: the tap capacitors float on dead nodes of the threshold string,
  so the comparator bench's operating point meets a singular matrix and at slow prints no
  hysteresis (7.90/6.65/9.15 mV at tt/slow/fast with them on the taps, signoff sim); on the taps
  they stalled three whole front end operating points, so they stay off until those get a
  bounded start.

The stretch row ``mismatch_hot`` reads 2.065 mV at tt, 105 C, sigma of the 28 of 30 samples that
ran (at most 1.5), the worst that the finished runs printed. It gates nothing.

Parts still open on the pending list:

- model: the Verilog-A model, its parameter fit and the 200-draw mismatch sweep are not built
  yet
- logic: the control logic (synchroniser, 16-cycle filter, m_event, CUT register) is not built
  yet; it runs at 250 kHz on VDDC within 0.5 uA
- logic-flow: the stock flow script for the control logic is not built yet
- datasheet: doc/datasheet.rst and make datasheet stand, but make datasheet needs make mc, whose
  sweep gives the sigma of each switching temperature and of Vb against temperature, and the
  flow's VDDC current for the total supply current
- fault-model: the planted circuit fault that moves a figure of the model is not built yet
- fault-logic: the planted logic fault comes with the control logic
- fault-chatter: the low-hysteresis fault is registered against the comparator's hysteresis row,
  not the chatter row: on the patched tree the chatter bench gave 38 extra edges at tt (21
  CPU-minutes) and ran past its 30-minute time-out at fast

.. END GENERATED unmet

Curves
------

.. BEGIN GENERATED plots (make datasheet, arbeon/datasheet.py; edits here are lost)

.. figure:: datasheet_switching.png
   :width: 100%

   Vb less a straight line along a rising (solid) and a falling (dashed) temperature sweep, with
   M held at each level in grey, from the sweep bench's open-loop legs (sign-off run of commit
   c6decc9, schematic blocks with the core extracted).

.. figure:: datasheet_cards.png
   :width: 100%

   Left: Vb(T) less a straight line at the three HBT cards with Qd in use for M = 8, 9 and 10
   (solid) and cut out (dashed), from the cards bench with M held (datasheet run of commit
   4bf51d3, schematic blocks with the core extracted). Right: spread of Vb between the fast and
   slow cards with Qd in use (M as rising temperature sets it) and cut out, from the same
   curves, and the spread bench's points (sign-off run of commit c6decc9, schematic blocks with
   the core extracted).

.. figure:: datasheet_mismatch.png
   :width: 100%

   Vb at 27 C, typical, under mismatch, about its mean, from the vb bench's 28 of 30 draws that
   ran, as the mismatch row has no figure (sign-off run of commit c6decc9, schematic blocks with
   the core extracted). The model's sigma against temperature waits for the model sweep (``make
   mc``).

.. END GENERATED plots

Layout
------

.. figure:: core_layout.png
   :width: 100%

   The drawn core, written by ``make layout`` from the gdstk script of the core. Its DRC, LVS
   and extraction are judged by the sign-off run of the core above.

Open items
----------

.. BEGIN GENERATED lacks (make datasheet, arbeon/datasheet.py; edits here are lost)

This datasheet still lacks:

- the controller's VDDC current (flow.vddc_current_ua), which is not in the sign-off run yet,
  and so the total supply current
- the switching points at fast, where the sweep bench gave no figure
- the sigma of each switching temperature under mismatch, from the model sweep (make mc)
- the model's Vb(T) and Vb sigma against temperature, from the model sweep (make mc)

.. END GENERATED lacks
