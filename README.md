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
| VREF | analog in | 1.200 V bench reference, from a source of at most 1 kohm |
| VB | analog out | about 0.45 to 0.8 V, 2 pF load |
| M[1:0] | out, VDDC | thermometer, M = 8 + M[0] + M[1] |
| CUT | in, VDDC | 0 in use, 1 cuts Qd out |

## Status and results

Every block is in cells/ as transistors, and the core (HBT array, Rpt and Rx) is drawn by
layout/core.py. The whole front end runs with the extracted core in ngspice at the typical,
slow and fast corners, with k_p = 32 and k = 8. `signoff run signoff/core.toml` judges the
drawn core alone (DRC, LVS, extraction and core.ipt_ua). The Verilog-A model of Vb(T),
model/arbeon_vb.va, is fitted to block benches at typical and held against the whole front
end by the model bench. The controller is in rtl/ with its testbench and its flow (see
Controller). The datasheet, doc/datasheet.rst, gives pins, operating conditions,
characteristics and every row at each corner, and `make datasheet` rewrites its tables and
plots. Open items are listed in signoff/pending, which CI prints.

![core layout](doc/core_layout.png)

The figures below name the run that made them and its view. "CI run of dd4178f" is the
full `.ci/run` on a clean clone of that commit described under Use (SIGNOFF PASS on both
configurations, extracted core); "sim" is a `signoff sim` of one bench at one corner,
with the view given in the last column.

| figure | value | run | view |
|---|---|---|---|
| Ipt 100 us after the ramp, 27 C (tt), -30 C (slow), 105 C (fast) | 1.021, 0.723, 1.495 uA | startup bench, CI run of dd4178f, three corners | extracted |
| Ipt that the drawn core sets with Q1 forced to 4 times Q2, 27 C | 1.021 uA (0.95 to 1.05) | core bench, CI run of dd4178f (signoff/core.toml) | extracted |
| core DRC errors, LVS | 0, match | CI run of dd4178f (signoff/core.toml) | layout |
| spread ratio, compensated over cut out, 27 and 105 C | 0.401 and 0.357 (tt), 0.368 and 0.331 (slow), 0.439 and 0.389 (fast), at most 0.5 | spread bench, CI run of dd4178f | extracted |
| spread ratio at -30 and 60 C, tt | 0.412 and 0.363 | spread bench, CI run of dd4178f, tt | extracted |
| Ipt copy into Qb between the fast and slow HBT cards | 0.018% (tt), 0.017% (slow), 0.017% (fast), at most 0.05% | spread bench, CI run of dd4178f | extracted |
| Vb sigma under mismatch, 30 seeds, tt, 27 C | 1.61 mV (at most 2) | vb bench, CI run of dd4178f | extracted |
| Vb sigma under mismatch, 30 seeds, tt, 105 C (stretch row) | 2.03 mV, above the stretch limit of 1.5 mV, unmet | vb bench, CI run of dd4178f | extracted |
| first and second rising switching temperature less target | +0.5 and +0.5 C (tt), +1.5 and +1.5 C (slow), -0.5 and -0.5 C (fast), within +-8 | sweep bench, CI run of dd4178f | extracted |
| hysteresis at 35 and 75 C, largest Vb step, their ratio | 7.83, 9.58, 2.13 mV, 3.95 (tt); 7.68, 7.96, 2.00 mV, 3.97 (slow); 7.89, 8.15, 2.18 mV, 3.73 (fast) | sweep bench, CI run of dd4178f | extracted |
| M edges under the converter's kick, and the largest excursion of a comparator's filtered input | 0 edges, 0.100 mV (tt), 0.093 mV (slow), 0.123 mV (fast); 42 edges and 529 mV with the comparators on VB (k_p = 8) | chatter bench, CI run of dd4178f, three corners (42 edges: sim, k_p = 8) | extracted |
| extra M edges past the four switching points | 0 at tt, slow and fast (at most 0), CI run of dd4178f; 38 at tt with the low-hysteresis fault, sim of the tree of commit 4551b32 with the fault's patch | chatter bench | extracted |
| supply current at 3.3 V, 27 C | 13.45 uA for the front end (at most 15.5), 0.28 uA on VDDC for the controller (at most 0.5), 13.73 uA in all (at most 16) | settle and flow benches, CI run of dd4178f | extracted core, routed controller |
| Vb settling 200 us after a 10 us ramp | 0.0 mV at tt and slow, 0.0001 mV at fast (at most 1) | settle bench, CI run of dd4178f | extracted |
| largest HBT Vce during and after the ramp | 0.725 V (tt), 0.826 V (slow), 0.657 V (fast), at most 1.2 | settle bench, CI run of dd4178f | extracted |
| Vb change over 2.97 to 3.63 V at 27 C | 0.0044 mV (tt), 0.0019 mV (slow), 0.0080 mV (fast), at most 3 | supply bench, CI run of dd4178f | extracted |
| Vd line error from the need, -30 to 105 C | 1.68 mV (tt, at most 3) | vd_gen bench, CI run of dd4178f | extracted |
| Vd node resistance, sink Vds - Vdsat | 182 kohm and 0.112 V (tt), 203 kohm and 0.114 V (slow), 161 kohm and 0.109 V (fast), at most 300 kohm and at least 0.1 V | vd_gen bench, CI run of dd4178f, three corners | extracted |
| comparator hysteresis at the 35 C tap | 7.90 mV (tt), 6.65 mV (slow), 9.15 mV (fast), at least 4; 1.15 mV at slow with the low-hysteresis fault (sim of ff02a29) | comparator bench, CI run of dd4178f, three corners | schematic |
| Qd mirror gain into Qs at M = 8 | 4.009 (tt), 4.007 (slow), 4.012 (fast), within 3.92 to 4.08 | qd_switch bench, CI run of dd4178f | schematic |
| Vbe sigma of one npn13G2 instance, 30 seeds | 2.66 mV | make tables on 193c38c | schematic |
| largest Vb difference of the model from the transistors, -30 to 105 C, M = 8, 9 and 10 | 0.36, 0.38, 0.39 mV (at most 1.5); Vs 0.39 mV | model bench, CI run of dd4178f, tt | model against the whole front end with the extracted core |
| the same with the Qb and Qs ports of the top swapped (planted fault) | 23.1 mV | model bench, sim on the patched tree of the model branch merged in dd4178f, tt | as above |
| model fits: HBT units, Ipt, Vd line, largest error, -30 to 105 C | 0.092 mV, 0.0011%, 0.068 mV | model bench, CI run of dd4178f, tt | block benches, extracted core |
| rising switching temperatures from the model's Vs and the comparators' trip levels | 35.4 and 75.5 C; falling 71.0 and 31.2 C | model bench, make model on dd4178f, tt | model |
| Vb sigma under mismatch, 200 draws, at 27 C (M = 8) and 105 C (M = 10) | 1.61 mV (set to the vb bench's figure), 2.17 mV | make mc, seed 1, commit 73913de | model |
| sigma of the four switching temperatures under mismatch, before comparator and string offsets | 1.18, 1.36, 1.39, 1.20 C (35 C and 75 C rising, 75 C and 35 C falling) | make mc, seed 1, commit 73913de | model |

Notes on the method:

- Every run of a whole-front-end bench has one first start, bounded: a 30 us power-up with
  uic in which the bias lines, Vb and Vs are driven near their working levels until 2 us
  and the comparator outputs are held through 1 kohm. Every other point of the run starts
  from a solution found earlier in the same run, by Newton with every npn13G2 off and
  nodesets from that solution, or, where a logic level changes (CUT set, a held M bit
  moved), from a short held transient first. Every Newton run is bounded by iteration
  count with no gmin, source or transient-op stepping, so a point that does not converge
  fails within seconds. No deck carries a shunt on its nodes. The sweep and chatter
  benches take their first start at 20 C, outside every comparator's hysteresis band.
- The sweep bench finds each switching point with M held open and the comparators free,
  in 1 C steps, so each switching temperature is good to 0.5 C. Where Newton stops at a
  comparator's latch jump, the leg crosses from the point before in finer steps; only the
  1 C points enter the figures. The chatter bench takes its states from shorter legs of
  the same kind and judges the closed loop in 200 us transients, two of them with the
  converter's kick, and two kick runs 1.5 C below each rising switch. Each transient
  starts from zero with every saved node driven to its state for 2 us and then let go.

## Controller

rtl/arbeon_ctrl.sv runs on VDDC at 250 kHz, the radio's crystal clock divided. It
synchronises M in two stages, filters it, reports the filtered level as m_code with a
one-cycle m_event on each change, and drives the front end's CUT pin from a register.

| port | direction | width | use |
|---|---|---|---|
| clk | in | 1 | 250 kHz |
| rst_n | in | 1 | asynchronous reset, active low, held for at least 4 cycles with the clock running |
| m | in | 2 | the front end's M[1:0], asynchronous |
| cut_set | in | 1 | requested CUT level, synchronous to clk |
| cut | out | 1 | to the front end's CUT pin, cut_set one cycle later, 0 in reset |
| m_code | out | 2 | popcount of the filtered M, so M = 8 + m_code |
| m_event | out | 1 | high for one cycle with each change of m_code |

| register | bits | reset |
|---|---|---|
| reset_meta, reset_n | 2 | asynchronous, released two cycles after rst_n |
| m_meta, m_sync, m_last | 6 | none, so that the filtered code can load M while reset is held |
| cut | 1 | 0 |
| stable_count | 4 | 0 |
| m_filtered | 2 | loads m_last while reset is held |
| m_event | 1 | 0 |

- The filtered code takes a new M once m_last has held it for 16 consecutive samples
  (64 us), so m_code and m_event follow a step of M by about 19 cycles and a glitch of up
  to 15 cycles is dropped.
- In reset the filtered code loads the synchronised M. An event needs a full window, so a
  release of reset at a steady M = 9 or 10 gives none. A glitch that reset happens to load
  is corrected by the first window, with an m_event.
- stable_count is held at zero while cut is set, so m_code and m_event hold while CUT is
  set and for a whole window after it clears. The window also counts the samples still in
  the synchroniser, so M must be back within about 13 cycles (50 us) of CUT clearing. The
  testbench's front end lets it read high for 45 us, and with 52 us the CUT cases fail.
  The recovery of Vs after CUT on transistors has not been simulated.

The testbench (benches/arbeon_ctrl_tb.sv) drives the controller from a behavioural front
end (benches/arbeon_fe_logic.sv) with thresholds at 35 and 75 C, 4.7 C of hysteresis and
Vs reading 15 C warmer while CUT is set. It checks releases of reset at M = 8, 9 and 10 and
inside a glitch, each step up and down with its latency, glitches of 1 and 15 cycles
against a pulse of 16, and CUT set and cleared at M = 8 and at M = 9, once with a step while
it is set. A monitor requires m_event with every change of m_code and never longer than a
cycle. The reset test (benches/arbeon_ctrl_reset_tb.sv) starts three copies from unknown
registers at M = 8, 9 and 10 and counts the output bits that are unknown in the 64 cycles
after a 4-cycle reset. arbeon/logic.py runs both in Icarus on the RTL and again on a Yosys
netlist of the kit's typical cells.

arbeon/flow.py runs the stock ORFS flow (flow/config.mk, platform ihp-sg13g2) to a routed
layout in build/flow, with the slow and fast libraries for repair and the typical one for
power. The SDC derates cells and nets by 5% early and late, and gives M and rst_n a 20 ns
bound into their synchronisers. The kit's minimal DRC deck runs twice, once whole as the
flow's `make drc` does and once without the global density rules, which the die's fill
must meet. The violation count adds the router's DRC, antenna nets, slew, capacitance
and fanout violations and the DRC items without density. flow/report.tcl times the routed
netlist with its extracted parasitics at slow and at fast. The VDDC current is the typical
corner's total from the flow's power report over 1.2 V, with OpenSTA's default input
activity, which is far above the rate at which M changes.

The figures below come from `signoff sim signoff/arbeon.toml logic` and `... flow` on
commit 127dd33.

| figure | value | limit |
|---|---|---|
| failed checks of the testbench, RTL and gate netlist | 0 and 0 | 0 |
| unknown outputs after reset, RTL and gate netlist | 0 and 0 | 0 |
| failed checks with the unfiltered-event fault, RTL and gate netlist | 44 and 44 | must fail |
| worst setup slack, slow and fast | 19.72 ns, on the 20 ns bound of M and rst_n (clocked paths have more than 3000 ns) | at least 0 |
| worst hold slack, slow and fast | 0.159 ns at fast | at least 0 |
| router DRC, antenna, slew, capacitance and fanout violations, DRC items without density | 0 | 0 |
| global density items of the bare block | 15 | left to the die's fill |
| VDDC current at typical, 1.2 V, 250 kHz | 0.28 uA | 0.5 uA |
| cells, of which flip-flops | 87 (16 flip-flops, 23 hold buffers), 1602 um2 in a 100 x 100 um die | |
| CPU time, user plus system | flow 62 to 80 s, logic bench about 1 s | |

The fault (tests/faults/logic_event_unfiltered.patch) raises m_event from the synchronised M
instead of the filtered code. It was applied to a copy of commit 127dd33 and the logic bench
run there with signoff sim.

## Use

Two commands do all the set-up on a fresh machine:

    make sim       # the whole front end at one corner (CORNER=tt|slow|fast, TEMP=-30..105)
    make test      # what CI runs: unit tests, then signoff run on each configuration

CI runs `make test` through .ci/run: the unit tests, the core's layout, then `signoff run`
on signoff/arbeon.toml and signoff/core.toml. While it runs, scripts/bench_cpu.py samples
the CPU time of every process that works in a bench's run folder every 0.2 s, and .ci/run
prints the sums by bench at the end.

The full `.ci/run` on a clean clone of commit dd4178f, with an empty HOME on 8 cores, ended
SIGNOFF PASS on both configurations (36 of 36 spec items and 3 of 3 faults; DRC, LVS,
extraction, spec and the layout fault of the core) in 17.8 minutes of wall time and 92.8
CPU-minutes, user plus system under /usr/bin/time, against 20 minutes and 100 CPU-minutes.
On a machine of 2 cores the same work takes at least 46 minutes. The CPU time by bench in
that run, summed over corners and samples, is below. A second full `.ci/run` on a clean
clone of f5077cb (which changes the documents, the pending list, the datasheet generator
and make mc after dd4178f) also ended SIGNOFF PASS on both configurations, with every row's
figure the same, in 17.5 minutes and 94.5 CPU-minutes (chatter 1641 CPU-s, sweep 1063, vb
881). A third, on a clean clone of 59633d3 (after f5077cb only the documents and the import
lines of sweep.py and the datasheet generator change), also ended SIGNOFF PASS on both
configurations with the 269 unit tests passed, but took 19.7 minutes and 102.9 CPU-minutes,
over the 100 it is held to. Most benches took 11 to 33% more CPU than in the run of dd4178f
(chatter 1780 CPU-s, sweep 1199, vb 952, settle 342), the model bench the same (187) and
qd_switch less (116). The third run's figures were not compared row by row with the run of
dd4178f. CI's CPU time is therefore listed in signoff/pending.

| bench | runs | CPU-s |
|---|---|---|
| chatter | 3 corners | 1577 |
| sweep | 3 corners | 1066 |
| vb | 60 mismatch draws (27 and 105 C) | 859 |
| spread | 8 (corner and temperature) | 353 |
| planted faults (comparator at 3 corners, model, logic) | 5 | 319 |
| settle | 3 | 257 |
| model | 1 | 188 |
| qd_switch | 3 | 142 |
| supply | 3 | 134 |
| vd_gen | 3 | 132 |
| startup | 6 (two ramps a corner) | 127 |
| comparator | 3 | 112 |
| flow | 1 | 39 |
| ptat | 3 | 27 |
| core DRC, extraction, LVS, bench and layout fault | 1 | 23 |
| levels | 3 | 10 |
| logic, netlists | 1 | 2 |
| all sampled | | 5365 |

The remaining 3.6 CPU-minutes are the package installs, the unit tests and the layout
build. Each whole-front-end run has one first start: 76 in this run, 7.6 to 18.1 CPU-s
each (median 10.8, 14.1 CPU-minutes in all), each logged in its run's command.log. No
operating point in the run's logs used gmin, source or transient-op stepping. Four open-loop
legs (sweep at tt and fast, chatter at fast twice) stopped at a comparator's latch jump,
where Newton met NaN, and crossed it in finer steps from the point before, which solves
that point a second time. A dc point above 0 C costs about a second, most of it ngspice
redoing the temperature setup of the kit's HBT models (see the design failures), so the
sweep and chatter legs are the largest items.

`make model` compiles the model with OpenVAF and runs the model bench at typical. `make mc`
then sweeps the model from -30 to 105 C in 1 C steps with 200 fixed-seed mismatch draws and
writes the spread of Vb and of each switching temperature to build/mc, with build/mc/mc.png
for the datasheet. In the same run it times one transistor sweep over the same points
(whole front end, M held at 8, from one first start). On commit 73913de the 200 model draws
took 1.3 CPU-seconds and the transistor sweep 128 CPU-seconds.

The mismatch draws take each HBT group's emission area from the instance sigma of the
sizing tables (10.0%) over the square root of its instance count in the core, with Qs
drawn apart from Qb, so each switching temperature follows Vs against its tap. The rest of
the vb bench's sigma at 27 C (Ipt copies, mirror ratios, Rx/Rpt and the VREF string) is
drawn as one 0.25% error of Rxt, which brings the model to the bench's 1.61 mV. Comparator
offsets and tap errors are not drawn. With seed 1 the Qb and Qs draws happen to be
correlated by -0.21, so Vs against Vb reads 1.33 mV where 1.15 mV is expected.

Other targets: `make tables` (ngspice sizing tables into build/tables), `make spread TEMP=105`
(Vb at the HBT cards with Qd in use and cut out), `make core` (writes cells/core.spice from
scripts/gen_core.py), `make gds` (build/gds/core.gds) and `make layout` (the GDS and
doc/core_layout.png), `make logic` (the controller's testbench and reset test into
build/logic), `make flow` (the stock flow into build/flow), `make model` and `make mc`
(see above), and `make datasheet` (after a sign-off run of both configurations and
`make mc`: runs tests/cases/datasheet.toml for the VREF figures, then rewrites the generated
parts and plots of doc/datasheet.rst). Every target that simulates builds the core's layout
first.

Each command of this section was run once more after the CI run of dd4178f, with an empty
HOME: `make test` is that CI run, the first six below on a fresh clone of 193c38c (which
changes only documents after dd4178f), and `make model`, `make mc` and `make datasheet` in the
CI run's clone, since the datasheet reads that run.

| command | result | wall time | CPU time |
|---|---|---|---|
| `make sim CORNER=slow TEMP=-30` | settle and vb benches ran; Vb 701.23 mV from both (700.51 and 701.23 mV with the old shunt) | 123 s | 124 s |
| `make spread TEMP=105` | ratio 0.357 at tt | 57 s | 58 s |
| `make tables` | sizing tables in build/tables, Vbe sigma 2.66 mV for one instance | 5 s | 5 s |
| `make layout` and `make core` | GDS and PNG written; cells/core.spice and the PNG unchanged | 3 s | 3 s |
| `make logic` | 0 failures, 0 unknown outputs | 0.5 s | 0.5 s |
| `make flow` | 0 violations, 0.28 uA on VDDC | 81 s | 86 s |
| `make model` | model bench, 0.391 mV | 211 s | 212 s |
| `make mc` | 200 draws and one transistor sweep (on 73913de) | 130 s | 130 s |
| `make datasheet` | the datasheet run passed; its generator first stopped on the logic bench's empty cells file (mended in 86eb427), then rewrote doc/datasheet.rst and its plots | 8.2 min | 645 s |

## Tools

The project needs ngspice 45, OpenVAF for the Verilog-A model, the ihp-sg13g2 kit under $PDK_ROOT, Python 3 with numpy,
pytest and matplotlib (Debian packages, installed by .ci/run), gdstk 1.0.2 from PyPI (installed
by .ci/run), KLayout's Python in $PYTHON_EXE for the kit's resistor PCells, and `signoff`, the project's
sign-off command. The controller needs Icarus Verilog 13, Yosys 0.69 with its built-in
read_slang, OpenROAD and the OpenROAD flow scripts under $FLOW_HOME, and KLayout. `signoff run signoff/arbeon.toml` judges every row of the specification;
its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit per block; arbeon_fe.spice is the top with estimated wire loads; core.spice is written by scripts/gen_core.py |
| layout/ | core.py, the gdstk script that draws the core |
| scripts/ | gen_core.py, which writes the core's netlist, and bench_cpu.py, CI's CPU time by bench |
| rtl/ | the controller in SystemVerilog |
| flow/ | the controller's flow configuration, SDC and timing report |
| benches/ | ngspice decks, with fixture.spice the shared supply, reference and load network; the controller's testbench, reset test and behavioural front end |
| arbeon/ | measurement code and command benches (spread, chatter, sweep figures, tables, logic, flow, model fit and mismatch sweep, datasheet) |
| model/ | arbeon_vb.va, the Verilog-A model of Vb(T) and Vs(T) for each M |
| tests/ | unit tests of the measurement code; faults/ holds planted test bugs; cases/ the crossings and datasheet configurations and small inputs from the project's own runs |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | datasheet and its plots, design review, design failures, crossings run, sizing tables, layout picture |
