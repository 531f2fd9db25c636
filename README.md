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
drawn core alone (DRC, LVS, extraction and core.ipt_ua). The Verilog-A model of Vb(T),
model/arbeon_vb.va, is fitted to block benches at typical and held against the whole front
end by the model bench. The controller with its flow and the datasheet are not built yet;
open items are listed in signoff/pending, which CI prints.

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
| Vd line error from the need, -30 to 105 C | 2.15 mV (tt, at most 3) | vd_gen bench, sim | schematic |
| Vd node resistance, sink Vds - Vdsat | 182 kohm and 0.111 V (tt), 203 kohm and 0.113 V (slow) | vd_gen bench, sim | schematic |
| comparator hysteresis at the 35 C tap | 7.90 mV (tt), 6.65 mV (slow), 9.15 mV (fast), at least 4, with the tap capacitors on the taps; as committed (capacitors on dead nodes) no figure at slow | comparator bench, sim | schematic |
| Qd mirror gain into Qs at M = 8 | 4.009 (tt), 4.007 (slow), 4.013 (fast), within 3.92 to 4.08 | qd_switch bench, sim | schematic |
| Vbe sigma of one npn13G2 instance, 30 seeds | 2.66 mV | make tables | schematic |
| largest Vb difference of the model from the transistors, -30 to 105 C, M = 8, 9 and 10 | 0.35, 0.37, 0.38 mV (at most 1.5); Vs 0.38 mV | model bench, make model, tt | model against the whole front end with the extracted core |
| the same with the Qb and Qs ports of the top swapped (planted fault) | 23.2 mV | model bench, sim on the patched tree, tt | as above |
| model fits: HBT units, Ipt, Vd line, largest error, -30 to 105 C | 0.093 mV, 0.0012%, 0.073 mV | model bench, make model, tt | block benches, extracted core |
| rising switching temperatures from the model's Vs and the comparators' trip levels | 35.0 and 75.1 C; falling 70.6 and 30.8 C | model bench, make model, tt | model |
| Vb sigma under mismatch, 200 draws, at 27 C (M = 8) and 105 C (M = 10) | 1.41 mV (set to the vb bench's figure), 1.90 mV | make mc, seed 1 | model |
| sigma of the four switching temperatures under mismatch, before comparator and string offsets | 1.04, 1.20, 1.22, 1.05 C (35 C and 75 C rising, 75 C and 35 C falling) | make mc, seed 1 | model |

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
extracted core), against 25 to 45 before its held start. The model bench adds about 3 CPU-minutes at typical
(181 CPU-seconds in `make model`), and its planted fault as much again (186 CPU-seconds
on the patched tree); neither has been through a full run yet.

`make model` compiles the model with OpenVAF and runs the model bench at typical. It took
3.3 minutes of wall time, of which the bench itself took 181 CPU-seconds, most of them in
the three temperature sweeps of the whole front end that it compares against. `make mc`
then sweeps the model from -30 to 105 C in 1 C steps with 200 fixed-seed mismatch draws and
writes the spread of Vb and of each switching temperature to build/mc, with build/mc/mc.png
for the datasheet. In the same run it times one transistor sweep over the same points
(whole front end, M held at 8). The 200 model draws took 1.1 CPU-seconds and the one
transistor sweep 168 CPU-seconds, with `make mc` at 2.8 minutes of wall time.

The mismatch draws take each HBT group's emission area from the instance sigma of the
sizing tables (10.0%) over the square root of its instance count in the core, with Qs
drawn apart from Qb, so each switching temperature follows Vs against its tap. The rest of
the vb bench's sigma at 27 C (Ipt copies, mirror ratios, Rx/Rpt and the VREF string) is
drawn as one 0.086% error of Rxt, which brings the model to the bench's 1.41 mV. Comparator
offsets and tap errors are not drawn. With seed 1 the Qb and Qs draws happen to be
correlated by -0.21, so Vs against Vb reads 1.33 mV where 1.15 mV is expected.

Other targets: `make tables` (ngspice sizing tables into build/tables), `make spread TEMP=105`
(Vb at the HBT cards with Qd in use and cut out), `make core` (writes cells/core.spice from
scripts/gen_core.py), `make gds` (build/gds/core.gds) and `make layout` (the GDS and
doc/core_layout.png). `make datasheet` is not built yet and stops with a message.

## Tools

The project needs ngspice 45, OpenVAF for the Verilog-A model, the ihp-sg13g2 kit under $PDK_ROOT, Python 3 with numpy,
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
| arbeon/ | measurement code and command benches (spread, chatter, sweep figures, tables, model fit and mismatch sweep) |
| model/ | arbeon_vb.va, the Verilog-A model of Vb(T) and Vs(T) for each M |
| tests/ | unit tests of the measurement code; faults/ holds planted test bugs; cases/ the crossings configuration |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review, design failures, crossings run, sizing tables, layout picture |
