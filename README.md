# arbeon

arbeon is a BJT temperature-sensing front end for the crystal-compensation loop of a sub-GHz
radio, on IHP SG13G2. It delivers a base-emitter voltage Vb whose process (Is) spread is cut
at least in half without per-die trim, from -30 to 105 C on a 2.97 to 3.63 V supply. It does
so by piecewise Is-replica compensation: a replica npn13G2, Qd, has its base held at a
straight CTAT line Vd that does not depend on Is, so its collector current tracks Is, and a
PMOS mirror of gain 8 adds that current to the bias of the output HBT Qb. Qd steps through 8,
9 and 10 units as two comparators see the sense replica Vs cross the 35 C and 75 C
thresholds, and the step is reported on M[1:0]. Vs is the base-emitter voltage of Qs, a
unit on half of Qb's currents, so a converter's sampling kick on VB never reaches the
comparators.

## Block diagram

    VREF -+-> thresholds --vth35,vth75--> comparator x2 --c35,c75--> level_down --> M[1:0] (VDDC)
          |                                  ^ Vs through 1 Mohm, 1 pF each
          +-> vd_gen --Vd--> core:Qd(8/9/10) |                 +--> qd_switch selects
                   ^ 3*Ipt        | cd8,cd9,cd10               |
    ptat --Ipt--> ---------> qd_switch: steer to mirror or dump; PMOS mirror x8 --> core:Qb --> VB
     ^ core:Q1,Q2,Rpt --Ipt/2-->                     PMOS mirror x4 --> core:Qs --> Vs
                                                     CUT (VDDC) --> level_up --> qd_switch

| pin | type | range |
|---|---|---|
| VDD | supply | 2.97 to 3.63 V |
| VDDC | supply | 1.08 to 1.32 V, logic interface |
| VSS | ground | |
| VREF | analog in | 1.200 V bench reference |
| VB | analog out | about 0.45 to 0.8 V, 2 pF load |
| M[1:0] | out, VDDC | thermometer, M = 8 + M[0] + M[1] |
| CUT | in, VDDC | 0 in use, 1 cuts Qd out |

## Status and results

Every block is in cells/ as transistors, and the whole front end powers up and runs in
ngspice at the typical, slow and fast corners. The first cut keeps k_p = k = 8, so the
mismatch row is still missed. Open items are listed in signoff/pending, which CI prints.

All figures below come from the schematic (no block is drawn yet), from `signoff sim` runs of
the named bench on this machine.

| figure | value | run | view |
|---|---|---|---|
| Ipt at 27 C (tt), -30 C (slow), 105 C (fast) | 1.020, 0.724, 1.483 uA | ptat bench, three corners | schematic |
| spread ratio, compensated over cut out, tt | 0.418 (-30 C), 0.435 (27 C), 0.407 (60 C), 0.388 (105 C), at most 0.5 | spread bench, tt | schematic |
| spread ratio at 27 and 105 C, slow and fast | 0.402 and 0.359 (slow), 0.473 and 0.423 (fast) | spread bench, slow and fast | schematic |
| Ipt copy into Qb between the fast and slow HBT cards | 0.018% at most (at most 0.05%) | spread bench, three corners | schematic |
| first switching temperature on rising temperature, less 35 C | +0.75 C (tt), +2.25 C (slow), -0.25 C (fast), within +-8 | sweep bench, 0.5 C steps | schematic |
| second switching temperature, less 75 C | +0.50 C (tt), +2.50 C (slow), -0.50 C (fast) | sweep bench | schematic |
| hysteresis at 35 and 75 C | 7.47 and 7.67 mV (tt), 7.32 and 8.65 mV (slow), 7.54 and 7.74 mV (fast) | sweep bench | schematic |
| largest Vb step when M changes | 1.98 mV (tt), 1.85 mV (slow), 2.04 mV (fast), at most 5 | sweep bench | schematic |
| extra M edges past each switching point | 0 at tt, slow and fast; 183 at tt with the low-hysteresis fault | chatter bench | schematic |
| M edges under the converter's kick, 1.5 C below each rising switch, k_p = 32 | 0 at tt, slow and fast; 42 at tt on the design before the sense replica (k_p = 8) | chatter bench | schematic |
| largest excursion of a comparator's filtered input during a kick, k_p = 32 | 0.130 mV (tt), 0.117 mV (slow), 0.159 mV (fast), at most 1; 529 mV on VB before the sense replica | chatter bench | schematic |
| supply current at 3.3 V, 27 C | 11.9 uA (at most 16) | settle bench, tt | schematic |
| largest HBT Vce during and after the ramp | 0.96 V (tt), 1.01 V (slow), 0.84 V (fast) | settle bench | schematic |
| Vb change over 2.97 to 3.63 V at 27 C | 0.009 mV (tt), 0.005 mV (slow), 0.016 mV (fast) | supply bench | schematic |
| Ipt 100 us after a 10 us and a 1 ms ramp | 1.020, 0.724, 1.483 uA (tt, slow, fast) | startup bench | schematic |
| Vb sigma under mismatch, 30 seeds, tt | 2.74 mV at 27 C (at most 2), 3.53 mV at 105 C (stretch 1.5) | signoff run, vb bench, tt | schematic |
| Vd line error from the typical need, -30 to 105 C | 0.83 mV (at most 3), with an ideal Ipt | vd_gen bench, tt | schematic |
| Vd node resistance | 176 kohm at tt, 197 kohm at slow (at most 300) | vd_gen bench, tt and slow | schematic |
| Vd sink Vds - Vdsat, lowest over -30 to 105 C | 0.112 V at fast (at least 0.1) | vd_gen bench, fast | schematic |
| comparator hysteresis at the 35 C tap | 7.95 mV tt, 6.65 mV slow, 9.15 mV fast (at least 4) | comparator bench | schematic |
| Qd mirror gain into Qs at M = 8 | 4.009 (tt), 4.007 (slow), 4.013 (fast), within 3.92 to 4.08 | qd_switch bench | schematic |
| M and CUT level shifters | reach 10 and 90% of their supply at tt, slow and fast; delay 1.9 ns (M) and 7.5 ns (CUT) at most, at slow | levels bench | schematic |
| Vbe sigma of one npn13G2 instance, 30 seeds | 2.66 mV | make tables | schematic |

## Use

Two commands do all the set-up on a fresh machine:

    make sim       # the whole front end at one corner (CORNER=tt|slow|fast, TEMP=-30..105)
    make test      # what CI runs: unit tests, then signoff run on each configuration

One `make test` on a clean clone of this machine (8 cores) took 24 minutes of wall time
and 99.9 CPU-minutes (user plus system), with the 60 mismatch draws of the vb bench and the
sweep and chatter benches at three corners as the largest parts. That run's fault check met
a power-up stall at the slow corner, which the sweep's power-up now retries with backward
Euler, so a full run costs a few CPU-minutes more. On two cores the same work fits in CI's
two hours.

That time predates k_p = 32 and the converter's kick. The chatter bench now takes 14 to 23
CPU-minutes a corner at k_p = 32 (5 to 7 of them in its two kick runs and two kicked
falling runs, 9 to 14 in its dc searches, much of that at the points past comparator
flips), and its low-hysteresis fault runs it again at each corner, so the chatter bench
alone costs about 110 CPU-minutes of a full run.

Other targets: `make tables` (ngspice sizing tables into build/tables), `make spread TEMP=105`
(Vb at the HBT cards with Qd in use and cut out), `make core` (writes cells/core.spice from
scripts/gen_core.py). `make layout`, `make model` and `make datasheet` are not built yet and
stop with a message.

## Tools

The project needs ngspice 45, the ihp-sg13g2 kit under $PDK_ROOT, Python 3 with numpy,
pytest and matplotlib (Debian packages, installed by .ci/run), and `signoff`, the project's
sign-off command. `signoff run signoff/arbeon.toml` judges every row of the specification;
its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit per block; arbeon_fe.spice is the top with estimated wire loads |
| benches/ | ngspice decks; fixture.spice is the shared supply, reference and load network |
| arbeon/ | measurement code and command benches (spread, chatter, sweep figures, tables) |
| tests/ | unit tests of the measurement code; faults/ holds planted test bugs |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review, design failures, sizing tables |
