Crossings run
=============

The specification asks for each block's shortest bench to be run once, outside CI, at the
crossings that its ranges allow, before the corners count as closed. We ran it once, on
the blocks' schematics with the core extracted from ``build/gds/core.gds`` (capacitance
only, through the core's layout key; ``make gds`` first). No run complained about the
layout, so no ``--schematic`` was needed. We changed no circuit, bench or limit.

Configuration and command
-------------------------

``tests/cases/crossings.toml`` is a configuration of kind models that lives outside
``signoff/``, so CI does not run it. It has the same ``[library]``, core layout key and
``[spice]`` options as ``signoff/arbeon.toml``, the block benches (ptat, vd_gen,
comparator, levels, qd_switch) and the start-up bench, and copies of the rows that judge
them: startup from the locked file, and startup_off, ptat_copy, sink_headroom, vd_node,
comparator_hysteresis, level_down, level_up and qs_mirror_gain from
``signoff/arbeon.toml``. It does not include ``signoff/arbeon.limits.toml``, whose three
corners a configuration may not replace. vd_line is left out: its row holds at tt alone,
and there is no tt corner here; its figure, vd_err_mv, is still listed below. ``signoff
validate`` accepted the file, and the run's lock check read N/A (no ``../shared/lock`` from
the clone).

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossing
     - MOS
     - VDD, VDDC
     - Temperature
     - res, cap, hbt
   * - slow
     - 1, slow and cold (the locked slow corner)
     - ss
     - 2.97, 1.08 V
     - -30 C
     - wcs, wcs, wcs
   * - fast_low
     - 2, fast and hot at low supply
     - ff
     - 2.97, 1.08 V
     - 105 C
     - bcs, bcs, bcs
   * - ff_wcs
     - 3, weak passives and HBTs against fast MOS
     - ff
     - 3.3, 1.2 V
     - 27 C
     - wcs, typ, wcs
   * - ss_bcs
     - 3, strong passives and HBTs against slow MOS
     - ss
     - 3.3, 1.2 V
     - 27 C
     - bcs, typ, bcs

VREF is 1.2 V at every corner. The MIM capacitor card stays typical at the third
crossing, which crosses the resistor and HBT cards alone.

The run, from the clone's root::

    make gds
    signoff run tests/cases/crossings.toml -j 2 --out /tmp/hcross/run

It ended ``SIGNOFF FAIL``: 7 of the 9 rows passed, and sink_headroom and vd_node gave no
value at slow. It took 32.7 minutes of wall time and 46.8 CPU-minutes (user plus system),
29 of them in the failed vd_gen deck at slow. The other decks took 2 to 90 s each. The
three checks of the vd_gen failure below took 7.1 CPU-minutes more.

Crossing 1: slow, 2.97 V, -30 C
-------------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Row
     - Holds
   * - startup
     - Ipt 0.7228 uA (10 us ramp), 0.7227 uA (1 ms); start-up branch 9.1e-6 and 1.4e-8 nA;
       Q2 Vce at most 0.63 V
     - startup (at least 0.5 uA), startup_off (at most 10 nA)
     - yes, yes
   * - ptat
     - Ipt 0.7228 uA, Q1/Q2 4.0004, copy into Vd sink +0.0092%, into Qb +0.0092%, supply
       7.65 uA, pair Vds 0.282 V, mirror Vsd 0.281 V
     - ptat_copy (within 0.05%)
     - yes
   * - vd_gen
     - none: the deck's operating point at 27 C failed (see below)
     - sink_headroom, vd_node
     - no value, a failure
   * - comparator
     - static hysteresis 6.65 mV, offset 0.002 mV; ramp hysteresis 7.13 mV; delays 7.77 and
       6.57 us; tap kick 2.16 mV; 0.91 uA
     - comparator_hysteresis (at least 4 mV)
     - yes
   * - levels
     - both shifters reach 10 and 90%; M delays 1.86 and 1.58 ns, CUT 7.50 and 5.70 ns;
       leakage at most 0.0025 nA
     - level_down, level_up
     - yes, yes
   * - qd_switch
     - mirror gain into Qs 4.0074 (into Qb 8.0147); Vb 0.7020 V, steps 1.46 and 1.37 mV;
       lowest Qd Vcb 0.002 V; settled 6.3 us after the ramp
     - qs_mirror_gain (3.92 to 4.08)
     - yes

Crossing 2: fast, 2.97 V, 105 C
-------------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Row
     - Holds
   * - startup
     - Ipt 1.4947 uA (10 us), 1.4946 uA (1 ms); start-up branch 3.1e-4 and 3.0e-4 nA; Q2 Vce
       at most 0.35 V
     - startup, startup_off
     - yes, yes
   * - ptat
     - Ipt 1.4947 uA, Q1/Q2 4.0001, copy into Vd sink +0.0021%, supply 15.8 uA, pair Vds
       0.473 V, mirror Vsd 0.497 V
     - ptat_copy
     - yes
   * - vd_gen
     - sink headroom 0.109 V, node 150 kohm, Vd 0.5115 V (27 C) and 0.3636 V (105 C),
       Icd/Ipt 0.208, vd_err_mv 5.39 (not judged here)
     - sink_headroom (at least 0.1 V), vd_node (at most 300 kohm)
     - yes, yes
   * - comparator
     - static hysteresis 9.15 mV, offset 0.017 mV; ramp hysteresis 9.49 mV; delays 5.07 and
       4.42 us; tap kick 1.32 mV; 1.42 uA
     - comparator_hysteresis
     - yes
   * - levels
     - both shifters reach 10 and 90%; M delays 1.43 and 1.28 ns, CUT 4.09 and 4.51 ns; CUT
       shifter's VDDC leakage 6.85 nA
     - level_down, level_up
     - yes, yes
   * - qd_switch
     - mirror gain into Qs 4.0088 (into Qb 8.0176); Vb 0.5036 V, steps 2.81 and 2.59 mV;
       lowest Qd Vcb 0.366 V; settled 6.0 us after the ramp
     - qs_mirror_gain
     - yes

Crossing 3: passives and HBTs against the MOS corner, 3.3 V, 27 C
-----------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_wcs figures
     - ss_bcs figures
     - Row
     - Holds (ff_wcs, ss_bcs)
   * - startup
     - Ipt 0.9108 uA (10 us and 1 ms); branch 9.1e-6 and 1.4e-6 nA
     - Ipt 1.1617 and 1.1616 uA; branch 3.8e-6 and 1.5e-7 nA
     - startup, startup_off
     - yes, yes
   * - ptat
     - copy into Vd sink +0.0071%; supply 9.63 uA; pair Vds 0.270 V, mirror Vsd 0.344 V
     - copy +0.0029%; supply 12.3 uA; pair Vds 0.431 V, mirror Vsd 0.392 V
     - ptat_copy
     - yes, yes
   * - vd_gen
     - sink headroom 0.115 V, node 192 kohm, Icd/Ipt 0.159, vd_err_mv 5.19
     - sink headroom 0.109 V, node 150 kohm, Icd/Ipt 0.210, vd_err_mv 5.13
     - sink_headroom, vd_node
     - yes, yes
   * - comparator
     - static hysteresis 7.80 mV; delays 7.01 and 5.94 us; kick 2.10 mV
     - static hysteresis 8.05 mV; delays 5.58 and 4.85 us; kick 1.72 mV
     - comparator_hysteresis
     - yes, yes
   * - levels
     - M delays 0.96 and 1.32 ns, CUT 3.57 and 3.31 ns
     - M delays 1.44 and 1.43 ns, CUT 5.76 and 4.57 ns
     - level_down, level_up
     - yes, yes
   * - qd_switch
     - gain into Qs 4.0102; Vb 0.6203 V, steps 1.85 and 1.73 mV; lowest Vcb 0.215 V
     - gain into Qs 4.0084; Vb 0.6188 V, steps 2.12 and 1.97 mV; lowest Vcb 0.107 V
     - qs_mirror_gain
     - yes, yes

vd_gen bench finds no operating point at slow
----------------------------------------------

Every dc temperature sweep of the vd_gen deck at slow failed its first point, 27 C: dynamic
and true gmin stepping, source stepping and the transient op all failed, with "The
temperature limiting function received NaN" and "trouble with xcore.x57", a Q2 instance of
the core. The deck then had no vectors and printed no figure, so sink_headroom and vd_node
have no value at slow, which counts as a failure. The deck ran 29 CPU-minutes to its end.

To place the fault we ran three short checks: the same bench and corner on the schematic
core (``signoff sim tests/cases/crossings.toml vd_gen --corner slow --schematic``), at
3.3 V (``--at vdd=3.3``), and from ``signoff/arbeon.toml`` itself (``signoff sim
signoff/arbeon.toml vd_gen --corner slow``). In each, gmin and source stepping failed at
the first point, and we stopped the run once it had fallen back to the transient op, the
step that failed in the full run. The last had the same deck as our run and the same log
up to that point. So the extraction and the supply are not the cause, and CI's own run of
``signoff/arbeon.toml`` should meet the same failure at its slow corner; we did not run
that whole configuration.

Our reading: this is the bench's start, not the block. At the same corner the ptat bench
brings the same PTAT cell and core up from a ramp to Ipt = 0.723 uA, and the vd_gen deck
converges at the other three crossings. It fails only where slow MOS meets the wcs cards;
with ss MOS and the bcs cards it converges. The deck asks for a plain operating point of
the self-biased PTAT loop from zero at 27 C, the case that the tool notes put on the HBT
self-heating NaN near zero current and on a loop with more than one solution. A remedy (a
power-up transient handed on by .ic, as the other benches do) is for the bench's owner.

Other readings
--------------

These hold their rows but are close, or have no row:

- sink_headroom is 0.109 V at fast_low and ss_bcs and 0.115 V at ff_wcs, against 0.1 V.
- vd_err_mv reads 5.1 to 5.4 mV at the three crossings where vd_gen ran. vd_line judges it
  at tt alone, against 3 mV.
- At slow, the lowest Qd collector-base voltage in the qd_switch bench is 0.002 V, against
  0.107 V or more elsewhere: Qd is at the edge of saturation there.
- At fast_low, the Vb step of an M change in the qd_switch bench (ideal PTAT) is 2.81 mV,
  and the CUT shifter draws 6.85 nA from VDDC. Neither has a row on these benches.

The vd_gen case after the run
-----------------------------

We then changed the vd_gen bench: the PTAT loop's nodes start from nodesets near their
working levels, and the node resistance comes from a 10 nA probe at every other point of
the two sweeps instead of a second pair of sweeps, whose operating points failed at slow
with the probe set. The bench was run again at slow alone (``signoff sim`` on
``signoff/arbeon.toml``, schematic core), not at the other crossings:

.. list-table::
   :header-rows: 1

   * - Figure, slow
     - Value
     - Row
   * - sink_headroom_v
     - 0.113 V
     - holds (at least 0.1 V)
   * - rnode_kohm
     - 203 kohm
     - holds (at most 300)
   * - vd_err_mv
     - 4.37 mV
     - not judged at slow (vd_line is a typical row)

The case is kept as the locked slow corner's vd_gen rows in ``signoff/arbeon.toml``, which
CI runs. The other crossings' vd_gen figures above come from the earlier form of the
bench. The bench has changed again since: the need is now read from a copy of Qd8 forced
with 0.19 Ipt, with no servo loop, and it runs at tt, slow and fast on the extracted core
(design failures, "vd_gen bench finds no operating point at slow on the extracted core").
The crossings were not rerun with that form.

Not run
-------

We did not run the whole-front-end benches (sweep, chatter, spread, vb, settle, supply), or
any mismatch sample, at the crossings. The rows that judge them (switching points, step,
hysteresis ratio, chatter, settle, Vce, spread, supply) are not covered by this run.
