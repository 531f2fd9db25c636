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
     - 1.200 V bench reference from a source of at most 1 kohm, which sets Vd and the
       comparator thresholds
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
1.32 V. Every figure is taken with VREF at 1.200 V through 1 kohm. An error of VREF moves Vb
by the sensitivity given under Characteristics and also scales Qd's current, and so the
compensation. With VREF 1% low, or from a source well above 1 kohm, the spread row fails at
the fast corner (scratch decks of the whole front end on the extracted core, fast, 27 C,
VB loaded by 2 pF: a ratio of 0.537 with VREF at 1.188 V through 1 kohm and 0.615 with
1.200 V through 5 kohm, against at most 0.5; CI does not run them), so the spread figures
hold only for VREF at 1.200 V from at most 1 kohm.
Each figure of this datasheet is judged at the three corners below.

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
     - 616.8
     - 701.2
     - 501.4
     - datasheet run
   * - Vb slope with M = 9 held, -30 to 105 C
     - mV/C
     - -1.47
     - -1.47
     - -1.47
     - sweep bench
   * - Vb change for a 1% rise of VREF
     - mV
     - 6.16
     - 5.66
     - 6.8
     - datasheet run
   * - current drawn from VREF at 1.2 V
     - uA
     - 4.75
     - 3.64
     - 6.49
     - datasheet run

The sweep bench's figures come from the sign-off run of commit dd4178f, on schematic blocks with
the core extracted. The datasheet run is ``signoff run`` of the datasheet's own configuration
(tests/cases/datasheet.toml) on commit dd4178f, on schematic blocks with the core extracted. Its
reference bench holds the front end's operating point as the vb bench does, with VREF at 1.188,
1.2 and 1.212 V, and the VREF change is the slope of a line through the three.

The front end draws 13.45 uA from VDD and VDDC together at typical, 3.3 V and 27 C (settle
bench, schematic blocks with the core extracted). The controller adds 0.2817 uA on VDDC (power
report of the routed netlist at typical), so front end and controller draw 13.73 uA together,
against the specification's 16 uA.

.. END GENERATED figures

Switching points
----------------

.. BEGIN GENERATED switching (make datasheet, arbeon/datasheet.py; edits here are lost)

Switching temperatures in C, from the sweep bench's open-loop legs in 1 C steps, so each is good
to 0.5 C (sign-off run of commit dd4178f, schematic blocks with the core extracted). The width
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
     - 35.5
     - 31.5
     - 4
     - 7.83
     - 75.5
     - 70.5
     - 5
     - 9.58
   * - slow
     - 36.5
     - 32.5
     - 4
     - 7.68
     - 76.5
     - 72.5
     - 4
     - 7.96
   * - fast
     - 34.5
     - 30.5
     - 4
     - 7.89
     - 74.5
     - 70.5
     - 4
     - 8.15

Under mismatch (200 draws of the model at typical, ``make mc`` on commit 73913de) the switching
temperatures have these sigmas, in C. A draw that never switches between -30 and 105 C is
counted apart:

.. list-table::
   :header-rows: 1

   * -  
     - 35 C rising
     - 35 C falling
     - 75 C rising
     - 75 C falling
   * - sigma
     - 1.18
     - 1.2
     - 1.36
     - 1.39
   * - draws with no switch
     - 0
     - 0
     - 0
     - 0

.. END GENERATED switching

Results
-------

.. BEGIN GENERATED results (make datasheet, arbeon/datasheet.py; edits here are lost)

These tables are written by ``make datasheet`` from the sign-off run of commit dd4178f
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
     - 0.4006
     - 0.3681
     - 0.4392
     - met
     - core extracted
   * - Vb spread between the fast and slow HBT cards, compensated over Qd cut out, on the extracted core (105 C)
     - at most 0.5
     -  
     - 0.3573
     - 0.3313
     - 0.3891
     - met
     - core extracted
   * - Sigma of Vb under fixed-seed mismatch at 27 C, on the extracted core (27 C, sigma of 30 samples)
     - at most 2
     - mV
     - 1.612
     -  
     -  
     - met
     - core extracted
   * - Largest Vb step when M changes, on transistors
     - at most 5
     - mV
     - 2.13
     - 2.003
     - 2.183
     - met
     - core extracted
   * - First switching temperature on rising temperature, less its 35 C target
     - within ±8
     - C
     - 0.5
     - 1.5
     - -0.5
     - met
     - core extracted
   * - Second switching temperature on rising temperature, less its 75 C target
     - within ±8
     - C
     - 0.5
     - 1.5
     - -0.5
     - met
     - core extracted
   * - M changes on a rising temperature sweep from -30 to 105 C: one clean transition per comparator
     - equal to 2
     -  
     - 2
     - 2
     - 2
     - met
     - core extracted
   * - M changes on a falling temperature sweep from 105 to -30 C: one clean transition per comparator
     - equal to 2
     -  
     - 2
     - 2
     - 2
     - met
     - core extracted
   * - M edges other than the one expected, abs(edges - 1), in a transient started from the pre-switch state just past each switching point
     - at most 0
     -  
     - 0
     - 0
     - 0
     - met
     - core extracted
   * - Each comparator's hysteresis over the Vb step at its switching point
     - at least 2
     -  
     - 3.952
     - 3.973
     - 3.733
     - met
     - core extracted
   * - Largest distance of Vb from its final value after 200 us, following a 10 us supply ramp
     - at most 1
     - mV
     - 0
     - 0
     - 0.0001
     - met
     - core extracted
   * - Change of Vb over a supply of 2.97 to 3.63 V at 27 C, on transistors (27 C)
     - at most 3
     - mV
     - 0.0044
     - 0.0019
     - 0.008
     - met
     - core extracted
   * - Current from VDD and VDDC together, taken at the end of the settling transient
     - at most 16
     - uA
     - 13.45
     -  
     -  
     - met
     - core extracted
   * - Largest collector-emitter voltage of any HBT during and after the supply ramp
     - at most 1.2
     - V
     - 0.725
     - 0.8258
     - 0.6566
     - met
     - core extracted
   * - Sigma of Vb under fixed-seed mismatch at 105 C (105 C, sigma of 30 samples)
     - at most 1.5
     - mV
     - 2.025
     -  
     -  
     - missed, stretch
     - core extracted
   * - Compensated over cut-out spread between the fast and slow HBT cards across -30 to 105 C (-30 C)
     - at most 0.5
     -  
     - 0.4117
     -  
     -  
     - met
     - core extracted
   * - Compensated over cut-out spread between the fast and slow HBT cards across -30 to 105 C (27 C)
     - at most 0.5
     -  
     - 0.4006
     -  
     -  
     - met
     - core extracted
   * - Compensated over cut-out spread between the fast and slow HBT cards across -30 to 105 C (60 C)
     - at most 0.5
     -  
     - 0.3629
     -  
     -  
     - met
     - core extracted
   * - Compensated over cut-out spread between the fast and slow HBT cards across -30 to 105 C (105 C)
     - at most 0.5
     -  
     - 0.3573
     -  
     -  
     - met
     - core extracted
   * - The whole front end from -30 to 105 C passes through M = 8, 9 and 10 in order
     - equal to 3
     -  
     - 3
     - 3
     - 3
     - met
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
     - 0.3912
     -  
     -  
     - met
     - core extracted
   * - Failed checks of the self-checking logic bench
     - at most 0
     -  
     - 0
     -  
     -  
     - met
     - RTL
   * - Outputs that are unknown after reset
     - at most 0
     -  
     - 0
     -  
     -  
     - met
     - RTL
   * - Worst setup slack of the routed logic over the slow and fast corners
     - at least 0
     - ns
     - 19.72
     -  
     -  
     - met
     - routed logic
   * - Worst hold slack of the routed logic over the slow and fast corners
     - at least 0
     - ns
     - 0.159
     -  
     -  
     - met
     - routed logic
   * - Routing and DRC violations of the routed logic
     - at most 0
     -  
     - 0
     -  
     -  
     - met
     - routed logic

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
     - 0
     - 0
     - 0
     - met
     - core extracted
   * - Largest deviation of a comparator's input from its value just before a kick, within that kick's period, over both kick runs
     - at most 1
     - mV
     - 0.1003
     - 0.093
     - 0.1229
     - met
     - core extracted
   * - Vds - Vdsat of the Vd sink, lowest over -30 to 105 C
     - at least 0.1
     - V
     - 0.1123
     - 0.1145
     - 0.1093
     - met
     - core extracted
   * - Largest distance of the Vd line from the typical need of the Qd group, -30 to 105 C
     - at most 3
     - mV
     - 1.685
     -  
     -  
     - met
     - core extracted
   * - Resistance of the Vd node, so Qd's base current moves Vd by less than 1 mV
     - at most 300
     - kohm
     - 181.9
     - 203
     - 160.7
     - met
     - core extracted
   * - Difference of the Ipt copy into Qb between the fast and slow HBT cards (27 C)
     - at most 0.05
     - %
     - 0.01763
     - 0.01735
     - 0.01721
     - met
     - core extracted
   * - Start-up branch current 100 us after the ramp (10 us ramp)
     - at most 10
     - nA
     - 2.186e-6
     - 1.591e-6
     - 0.0003108
     - met
     - core extracted
   * - Start-up branch current 100 us after the ramp (1 ms ramp)
     - at most 10
     - nA
     - 4.389e-7
     - 1.461e-8
     - 0.0003045
     - met
     - core extracted
   * - Ipt copy into the Vd sink's diode against the current through Rpt, after a power-up
     - within ±0.05
     - %
     - -0.0007836
     - 0.002366
     - -0.0009367
     - met
     - core extracted
   * - Comparator hysteresis at the 35 C tap from DC sweeps, at least twice the 1.9 to 2.1 mV Vb step of an M change
     - at least 4
     - mV
     - 7.9
     - 6.65
     - 9.15
     - met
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
     - 13.45
     -  
     -  
     - met
     - core extracted
   * - VDDC current of the routed controller at 250 kHz, from the flow's power report, so that front end and controller stay within 16 uA
     - at most 0.5
     - uA
     - 0.2817
     -  
     -  
     - met
     - routed logic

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

Every binding and project row is met in the sign-off run of commit dd4178f.

The stretch row ``mismatch_hot`` reads 2.025 mV at tt, 105 C, sigma of 30 samples (at most 1.5).
It gates nothing.

Parts still open on the pending list:

- mismatch-hot: stretch row, printed and gating nothing: sigma of Vb under mismatch at 105 C
  reads 2.03 mV against 1.5 mV (vb bench, CI run of dd4178f, extracted core); the plan puts 1.5
  mV at 105 C beyond k_p = 32, at k_p above 100
- blocks-layout: only the core is drawn: the PTAT generator, Qd mirror, Vd generator,
  thresholds, comparators and level shifters and the assembled macro are schematics with
  estimated wire loads, and the review findings R19 to R22 (benches that read ports only, the
  comparator's layout fault, the macro's own row, the top's wire estimates) wait for them

.. END GENERATED unmet

Curves
------

.. BEGIN GENERATED plots (make datasheet, arbeon/datasheet.py; edits here are lost)

.. figure:: datasheet_switching.png
   :width: 100%

   Vb less a straight line along a rising (solid) and a falling (dashed) temperature sweep, with
   M held at each level in grey, from the sweep bench's open-loop legs (sign-off run of commit
   dd4178f, schematic blocks with the core extracted).

.. figure:: datasheet_cards.png
   :width: 100%

   Left: Vb(T) less a straight line at the three HBT cards with Qd in use for M = 8, 9 and 10
   (solid) and cut out (dashed), the model's mean Vb for each M dotted, from the cards bench
   with M held (datasheet run of commit dd4178f, schematic blocks with the core extracted).
   Right: spread of Vb between the fast and slow cards with Qd in use (M as rising temperature
   sets it) and cut out, from the same curves, and the spread bench's points (sign-off run of
   commit dd4178f, schematic blocks with the core extracted). The model's curves come from
   ``make mc`` on commit 73913de.

.. figure:: datasheet_mismatch.png
   :width: 100%

   Left: Vb at 27 C, typical, under mismatch, about its mean, from the vb bench's 30 (sign-off
   run of commit dd4178f, schematic blocks with the core extracted). The curve is a normal
   distribution with the model's sigma at 27 C, M = 8 (``make mc`` on commit 73913de). Right:
   sigma of Vb against temperature for each M from the model, and the mismatch rows' figures at
   27 and 105 C on the transistors.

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

Nothing is missing from this datasheet.

.. END GENERATED lacks
