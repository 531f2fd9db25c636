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

Every block is in cells/ as transistors, and the core (HBT array, Rpt and Rx) is drawn by
layout/core.py. The whole front end runs with the extracted core in ngspice at the typical,
slow and fast corners, with k_p = 32 and k = 8. `signoff run signoff/core.toml` judges the
drawn core alone (DRC, LVS, extraction and core.ipt_ua). The model and the controller with
its flow are not built yet; open items are listed in signoff/pending, which CI prints. The
datasheet, doc/datasheet.rst, gives pins, operating conditions, characteristics and every
row at each corner, and `make datasheet` rewrites its tables and plots.

![core layout](doc/core_layout.png)

The figures below name the run that made them and its view. "CI run" is the unfinished
full `.ci/run` on a clean clone of commit 756eca9 (extracted core), and "CI run of a5e4b02"
the failed one described under Use; "sim" is a `signoff sim` of one bench at one corner,
with the view given in the last column.

| figure | value | run | view |
|---|---|---|---|
| Ipt at 27 C (tt), -30 C (slow), 105 C (fast) | 1.021, 0.723, 1.495 uA | ptat bench, sim, three corners | schematic |
| Ipt that the drawn core sets with Q1 forced to 4 times Q2, 27 C | 1.021 uA (0.95 to 1.05) | core bench, signoff run of signoff/core.toml | extracted |
| core DRC errors, LVS | 0, match (851 devices, 14 ports) | signoff run of signoff/core.toml | layout |
| spread ratio, compensated over cut out, 27 and 105 C | 0.411 and 0.363 (tt), 0.448 and 0.394 (fast), 0.337 at 105 C (slow), at most 0.5 | spread bench, CI run | extracted |
| spread ratio at -30 and 60 C, tt | 0.426 and 0.371 | spread bench, sim, tt | schematic |
| Ipt copy into Qb between the fast and slow HBT cards | 0.02% (at most 0.05%) | spread bench, sim, tt | schematic |
| Vb sigma under mismatch, 30 seeds, tt, 27 C | 1.41 mV (at most 2) | vb bench, sim with 30 samples | extracted |
| the same on the schematic core | 1.85 mV | vb bench, sim with 30 samples | schematic |
| first and second rising switching temperature less target | -0.5 and -0.5 C (tt), +1.5 and +1.5 C (slow), -0.5 and -0.5 C (fast), within +-8 | sweep bench, CI run | extracted |
| hysteresis at 35 and 75 C, largest Vb step, their ratio | 7.78, 8.05, 2.10 mV, 3.84 (tt); 9.10, 9.41, 1.98 mV, 4.76 (slow); 9.32, 9.61, 2.16 mV, 4.44 (fast) | sweep bench, CI run | extracted |
| M edges under the converter's kick, and the largest excursion of a comparator's filtered input | 0 edges, 0.102 mV (tt), 0.095 mV (slow), 0.125 mV (fast); 42 edges and 529 mV with the comparators on VB (k_p = 8) | chatter bench, sim, three corners | extracted |
| extra M edges past the four switching points | 0 at tt, slow and fast (at most 0); 38 at tt with the low-hysteresis fault | chatter bench, sim | extracted |
| supply current at 3.3 V, 27 C | 13.45 uA (at most 16, and 15.5 for the front end alone) | settle bench, CI run of a5e4b02 | extracted |
| Vb settling 200 us after a 10 us ramp | 0.0001 mV at tt and slow (at most 1) | settle bench, CI run | extracted |
| largest HBT Vce during and after the ramp | 1.08 V (tt), 1.25 V (slow, above the 1.2 V limit), 0.88 V (fast) | settle bench, CI run of a5e4b02 | extracted |
| Vb change over 2.97 to 3.63 V at 27 C | 0.0042 mV (tt), 0.0030 mV (slow), 0.0073 mV (fast), at most 3 | supply bench, sim | extracted |
| Vd line error from the need, -30 to 105 C | 2.15 mV (tt, at most 3) | vd_gen bench, sim of 9e36b7f | extracted |
| Vd node resistance, sink Vds - Vdsat | 182 kohm and 0.111 V (tt), 203 kohm and 0.113 V (slow), 161 kohm and 0.108 V (fast), at most 300 kohm and at least 0.1 V | vd_gen bench, sim of 9e36b7f, three corners | extracted |
| comparator hysteresis at the 35 C tap | 7.90 mV (tt), 6.65 mV (slow), 9.15 mV (fast), at least 4, with the tap capacitors on the taps; as committed (capacitors on dead nodes) no figure at slow | comparator bench, sim | schematic |
| Qd mirror gain into Qs at M = 8 | 4.009 (tt), 4.007 (slow), 4.013 (fast), within 3.92 to 4.08 | qd_switch bench, sim | schematic |
| Vbe sigma of one npn13G2 instance, 30 seeds | 2.66 mV | make tables | schematic |

Notes on the method:

- Operating points of the whole front end are found with the comparator outputs held at
  the level that the temperature gives (1 kohm to a rail) and, where M matters, released
  one dc point later, because an operating point from zero failed at 105 C.
- The sweep bench finds each switching point with M held open and the comparators free
  (1 C steps, so each switching temperature is good to 0.5 C). The chatter bench takes its
  states from shorter legs in the same steps and judges the closed loop in 200 us
  transients, two of them with the converter's kick, and two kick runs 1.5 C below each
  rising switch. Each transient starts from zero with every saved node driven to its state
  for 2 us and then let go, because an operating point from .ic lines cost minutes.

## Use

Two commands do all the set-up on a fresh machine:

    make sim       # the whole front end at one corner (CORNER=tt|slow|fast, TEMP=-30..105)
    make test      # what CI runs: unit tests, then signoff run on each configuration

CI time is not yet shown for a passing run of this design. The full `.ci/run` on a clean
clone of commit a5e4b02, with an empty HOME on 8 cores, took 46.5 minutes of wall time and
131 CPU-minutes (user plus system) and failed. Three dc operating points ran in gmin
stepping until signoff's 30-minute time-out: the first point of the sweep bench's falling
35 C leg at tt (60 C), of the chatter bench's falling 75 C leg at slow (90 C), and one
spread deck at tt, 105 C (hbt_bcs, Qd in use). A second run on commit 1e42071 stalled at
the same three points and was stopped after 28 minutes. The sweep deck at tt had passed
in the run before (756eca9), and the chatter deck at slow in a signoff sim earlier this
session; both stalled only after the tap capacitors were moved onto vth35 and vth75, so
the final commit puts them back where the whole front end last ran through. That commit
has not been through a full run. Two
vb draws at 105 C also ran in gmin stepping until the time-out (about 60 CPU-minutes). The
chatter bench costs about 7.5 CPU-minutes a corner when its legs start (signoff sim,
extracted core), against 25 to 45 before its held start.

Other targets: `make tables` (ngspice sizing tables into build/tables), `make spread TEMP=105`
(Vb at the HBT cards with Qd in use and cut out), `make core` (writes cells/core.spice from
scripts/gen_core.py), `make gds` (build/gds/core.gds) and `make layout` (the GDS and
doc/core_layout.png) and `make datasheet` (after a sign-off run of both configurations and
`make mc`: runs tests/cases/datasheet.toml for the VREF figures, then rewrites the generated
parts and plots of doc/datasheet.rst). `make model` is not built yet and stops with a
message.

## Tools

The project needs ngspice 45, the ihp-sg13g2 kit under $PDK_ROOT, Python 3 with numpy,
pytest and matplotlib (Debian packages, installed by .ci/run), gdstk 1.0.2 from PyPI (installed
by .ci/run), KLayout's Python in $PYTHON_EXE for the kit's resistor PCells, and `signoff`, the project's
sign-off command. `signoff run signoff/arbeon.toml` judges every row of the specification;
its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit per block; arbeon_fe.spice is the top with estimated wire loads; core.spice is written by scripts/gen_core.py |
| layout/ | core.py, the gdstk script that draws the core |
| benches/ | ngspice decks; fixture.spice is the shared supply, reference and load network |
| arbeon/ | measurement code and command benches (spread, chatter, sweep figures, tables) |
| tests/ | unit tests of the measurement code; faults/ holds planted test bugs; cases/ the crossings and datasheet configurations and small inputs from the project's own runs |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | datasheet and its plots, design review, design failures, crossings run, sizing tables, layout picture |
