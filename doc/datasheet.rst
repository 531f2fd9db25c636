arbeon datasheet
================

arbeon is a BJT temperature-sensing front end on IHP SG13G2 for the crystal-compensation loop
of a sub-GHz radio. Its output VB is the base-emitter voltage of an npn13G2, Qb, which falls
by about 1.6 mV/C. A plain Vbe moves with the saturation current Is of the die, and we cut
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
.. END GENERATED corners

Operation
---------

The PTAT core starts by itself once VDD rises, and Vb settles within 1 mV in 200 us after a
10 us ramp of the supplies. From then on Vb follows temperature with no clock and no
calibration. The comparators set M from Vs:

- below the first switching point M[1:0] = 00 and Qd has 8 units;
- between the two switching points M[1:0] = 01 and Qd has 9 units;
- above the second switching point M[1:0] = 11 and Qd has 10 units.

Each step raises Vb by about 2 mV. The hysteresis of each comparator is at least twice that
step, so Vb's own step cannot turn M back, and M changes once each way with no chatter. On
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
.. END GENERATED figures

Switching points
----------------

.. BEGIN GENERATED switching (make datasheet, arbeon/datasheet.py; edits here are lost)
.. END GENERATED switching

Results
-------

.. BEGIN GENERATED results (make datasheet, arbeon/datasheet.py; edits here are lost)
.. END GENERATED results

Unmet rows
----------

.. BEGIN GENERATED unmet (make datasheet, arbeon/datasheet.py; edits here are lost)
.. END GENERATED unmet

Curves
------

.. BEGIN GENERATED plots (make datasheet, arbeon/datasheet.py; edits here are lost)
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
.. END GENERATED lacks
