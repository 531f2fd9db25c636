import json
import math
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from arbeon.decks import OPTIONS, without_temp
from arbeon.fit import (
    FitError,
    diode_points,
    diode_voltage,
    emission,
    fit_emission,
    fit_ipt,
    fit_line,
    fit_resistance,
    fit_saturation,
    ipt_law,
    largest_difference,
    resistance,
    saturation_shape,
    switching_temperature,
    thermal_voltage,
    trip_level,
)
from arbeon.measure import MeasureError
from arbeon.reference import latch_holds
from arbeon.signoff_env import BenchError, from_environment
from arbeon.spice import SpiceError, print_figures, read_raw, read_wrdata, run_deck, voltage_columns
from arbeon.start import (NEWTON_CONTROL, NEWTON_OPTIONS, RAMP, SETTLE_WINDOW, START_OPTIONS, STOP, VB_RANGE,
                          WALK_STEP, first_start, hbt_paths, held_op, held_sweep, moved_state, netlist_text, nodesets,
                          off_lines, start_levels, start_network)

COLD = -30.0
HOT = 105.0
STEP = 5.0
TEMPS = np.arange(COLD, HOT + 0.5 * STEP, STEP)
START = 25.0  # C, where the PTAT deck finds its operating point
SELECTS = {8: (0, 0), 9: (1, 0), 10: (1, 1)}
MODEL = Path("model") / "arbeon_vb.va"
OPENVAF = "openvaf"

# BIAS POINTS OF THE UNITS
# Each unit is measured at two points that bracket its working point at every
# temperature, so the fitted diode is exact at both and nearly so between them.
QB_CURRENT = 2.6e-6  # A at 27 C, about Ipt + 8*Icd
QB_LEVELS = (0.85, 1.25)
QS_SHARE = 0.5  # Qs carries half of Qb's currents
VD_27 = 0.511  # V, about the Vd line at 27 C
VD_SLOPE = -1.85e-3  # V/C
VD_OFFSETS = (-0.015, 0.015)
QD_UNITS = {"cd8": 8, "cd9": 1, "cd10": 1}

# MIRROR STIMULUS
# The steering pairs and the mirror diode see their working levels: Icd of 0.19*Ipt
# shared 8:1:1, nsteer and Vb on straight lines through their front-end values.
ICD_27 = 0.19e-6
NSTEER_27 = 1.460
NSTEER_SLOPE = -1.1e-3
VB_27 = 0.617
VB_SLOPE = -1.46e-3

# COMPARATORS
# Each trip point is taken at its target temperature, from DC sweeps of the filtered
# input each way, as a slow temperature sweep moves Vs.
TARGETS = {"35": 35.0, "75": 75.0}
TRIP_SPAN = 0.015
TRIP_STEP = 0.05e-3


# BLOCK DECKS
# Every block deck finds its first point by Newton alone, within the iteration counts of
# NEWTON_OPTIONS, and optran turns off the gmin, source and transient-op fallbacks, so a
# point that does not converge stops the deck with ngspice's own message. The core's
# npn13G2 instances start off, because their junction guesses put NaN on every node.
CORE_INSTANCE = "xcore"
CORE_CELL = "core"


def kelvin_ratio(temp="temper"):
    return f"(({temp}) + 273.15) / 300.15"


def core_hbts(bench):
    """Paths of the npn13G2 instances of a core placed as xcore at the top of a block deck."""
    return hbt_paths(Path(bench.netlist).read_text(), top=CORE_CELL, prefix=CORE_INSTANCE)


def block_deck(title, bench, body, control, temp=None, hbts=()):
    header = without_temp(bench.header).rstrip()
    lines = [title, header, f".include {bench.netlist}"]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [f".param vdd={bench.vdd:g} vddc={bench.vddc:g} vref={bench.vref:g}", OPTIONS, NEWTON_OPTIONS,
              body.strip(), ".control", NEWTON_CONTROL]
    if hbts:
        lines.append(off_lines(hbts))
    lines += [control.strip(), ".endc", ".end", ""]
    return "\n".join(lines)


def dc_temp(start, stop, step):
    return f"dc temp {start:g} {stop:g} {step:g}"


def expected_points(start, stop, step):
    return int(round(abs(stop - start) / abs(step))) + 1


def table(folder, name, vectors, points):
    data = read_wrdata(Path(folder) / name, vectors)
    if data["x"].size != points:
        raise SpiceError(f"{name}: {data['x'].size} of {points} points")
    return data


# UNITS
# Q1 and Q2 take their working currents, so e2 and the dummies' bases sit where they
# do in the front end, and Rx carries a known voltage for its temperature law.
def units_deck(bench, hbts):
    ratio = kelvin_ratio()
    vd = f"{VD_27} + {VD_SLOPE}*(temper - 27)"
    body = f"""
iq1 0 c1 dc 4u
iq2 0 c2 dc 1u
xcore c1 c1 c2 c2 e2 cb cs bd cd8 cd9 cd10 rx_a 0 0 core
vrx rx_a 0 dc 0.5
vlevel level 0 dc {QB_LEVELS[0]}
bqb 0 cb i = v(level) * {QB_CURRENT} * {ratio}
bqs 0 cs i = v(level) * {QS_SHARE * QB_CURRENT} * {ratio}
voffset offset 0 dc {VD_OFFSETS[0]}
bbd bd 0 v = {vd} + v(offset)
vcd8 cd8 0 dc 0.7
vcd9 cd9 0 dc 0.7
vcd10 cd10 0 dc 0.7
.nodeset v(c1)=0.75 v(c2)=0.67 v(e2)=0.09 v(cb)=0.65 v(cs)=0.65
.save v(cb) v(cs) v(bd) v(level) i(vcd8) i(vcd9) i(vcd10) i(vrx)
"""
    sweep = dc_temp(COLD, HOT, STEP)
    control = "\n".join(
        [sweep, "wrdata units_low.txt v(cb) v(cs) v(bd) v(level) i(vcd8) i(vcd9) i(vcd10) i(vrx)",
         f"alter vlevel dc = {QB_LEVELS[1]}", f"alter voffset dc = {VD_OFFSETS[1]}", sweep,
         "wrdata units_high.txt v(cb) v(cs) v(bd) v(level) i(vcd8) i(vcd9) i(vcd10)"]
    )
    return block_deck("arbeon model bench: HBT units and Rx", bench, body, control, hbts=hbts)


def measure_units(bench, hbts):
    run_deck(units_deck(bench, hbts), bench.folder, "model_units")
    points = expected_points(COLD, HOT, STEP)
    low = table(bench.folder, "units_low.txt", ["vb", "vs", "vbd", "level", "icd8", "icd9", "icd10", "irx"], points)
    high = table(bench.folder, "units_high.txt", ["vb", "vs", "vbd", "level", "icd8", "icd9", "icd10"], points)
    return low, high


def unit_points(low, high):
    """{device: (nf, Is, bias points)} and Rx(T) under "rx", from the two runs of the units deck."""
    temp = low["x"]
    scale = (temp + 273.15) / 300.15
    result = {}
    for name, share in (("qb", 1.0), ("qs", QS_SHARE)):
        voltage = {"qb": "vb", "qs": "vs"}[name]
        i1 = low["level"] * share * QB_CURRENT * scale
        i2 = high["level"] * share * QB_CURRENT * scale
        units = 2.0 if name == "qb" else 1.0
        nf, saturation = diode_points(temp, low[voltage], i1 / units, high[voltage], i2 / units)
        result[name] = (nf, saturation, [(low[voltage], i1 / units), (high[voltage], i2 / units)])
    for node, units in QD_UNITS.items():
        current = "i" + node
        i1 = -low[current] / units
        i2 = -high[current] / units
        nf, saturation = diode_points(temp, low["vbd"], i1, high["vbd"], i2)
        result["q" + node[1:]] = (nf, saturation, [(low["vbd"], i1), (high["vbd"], i2)])
    if np.any(low["irx"] >= 0):
        raise FitError("no current through Rx")
    result["rx"] = 0.5 / -low["irx"]
    return result


# PTAT AND VD LINE
# The PTAT cell on the core drives Qb, Qs and the Vd line as in the front end. The Qd
# collectors sit on NMOS cascodes at nsteer, where the steering pairs hold them. The
# loop also holds at zero current, and Newton from a few nodesets found it at 27 C but
# not at 25 C or -30 C, where the HBT self-heating met NaN. So the deck starts as the
# front end does: a short power-up with uic, with the bias lines driven along to their
# working levels until it settles, gives every node at START, and both sweeps then
# start by Newton from that state with every npn13G2 off. The cold sweep begins one
# STEP below START, so no point is solved twice.
PTAT_DRIVEN = {"xfe.pbias": "pbias", "xfe.nbias": "nbias", "xfe.nsteer": "nsteer", "xfe.vd": "vd",
               "xfe.xptat.ngate": "xptat.ngate", "xfe.xptat.pcas": "xptat.pcas", "vb": "cb", "xfe.vs": "cs"}
PTAT_VECTORS = "v(vd) v(nsteer) i(vq2) i(vqb) i(vqs) i(vam8) i(vref_src)"
PTAT_SETTLED = 0.02  # V, largest move of any node over the saved end of the PTAT start


def ptat_circuit():
    """The PTAT deck's circuit; its supplies ramp from zero in a transient and hold their values in dc."""
    return f"""
vdd_src vdd 0 dc {{vdd}} pwl(0 0 {RAMP:g} {{vdd}})
vref_src vref_pin 0 dc {{vref}} pwl(0 0 {RAMP:g} {{vref}})
rref vref_pin vref 1k
xptat vdd 0 q1 q2 ipt_qb ipt_qs nbias pbias nsteer ptat
vq2 q2 q2_core 0
vqb ipt_qb cb 0
vqs ipt_qs cs 0
xcore q1 q1 q2_core q2_core e2 cb cs vd cd8 cd9 cd10 tap vd 0 core
vam8 vdd d8 dc 0
xcas8 d8 nsteer cd8 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcas9 vdd nsteer cd9 0 sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcas10 vdd nsteer cd10 0 sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvd vref 0 nbias tap vd vd_gen
"""


def ptat_levels(temp):
    """The PTAT deck's bias lines, Qb and Qs with the first start's levels at temp."""
    levels = {PTAT_DRIVEN[node]: level for node, level in start_levels(temp).items() if node in PTAT_DRIVEN}
    if len(levels) != len(PTAT_DRIVEN):
        raise SpiceError("the first start no longer drives every PTAT bias line")
    return levels


def settled_state(path, name, largest=PTAT_SETTLED):
    """{node: volts} at the end of a transient that saved only its end, where no node moves by more than largest."""
    names, kinds, values = read_raw(path)
    if values.shape[0] < 2:
        raise SpiceError(f"{name}: fewer than two time points")
    columns = voltage_columns(names, kinds)
    moves = {node: abs(values[-1, column] - values[0, column]) for node, column in columns.items()}
    moving = max(moves, key=moves.get)
    if not moves[moving] <= largest:
        raise SpiceError(f"{name}: {moving} still moves by {1000 * moves[moving]:.0f} mV")
    return {node: float(values[-1, column]) for node, column in columns.items()}


def ptat_start(bench, temp=START):
    """Every node of the PTAT deck at temp, from a short power-up with its bias lines driven."""
    body = "\n".join([ptat_circuit(), START_OPTIONS, start_network(ptat_levels(temp))])
    control = "\n".join(["set filetype=binary", f"tran 0.1u {STOP:.9g} {STOP - SETTLE_WINDOW:.9g} 1u uic",
                          "write ptat_start.raw"])
    deck = block_deck("arbeon model bench: PTAT start", bench, body, control, temp=temp)
    run_deck(deck, bench.folder, "model_ptat_start")
    state = settled_state(Path(bench.folder) / "ptat_start.raw", "model_ptat_start")
    if not VB_RANGE[0] < state.get("cb", 0.0) < VB_RANGE[1]:
        raise SpiceError(f"model_ptat_start: Qb at {state.get('cb')} V, the PTAT did not start")
    return state


def ptat_deck(bench, hbts, state):
    body = "\n".join([ptat_circuit(), nodesets(state, hbts), f".save {PTAT_VECTORS}"])
    control = "\n".join(
        [dc_temp(START, HOT, STEP), f"wrdata ptat_up.txt {PTAT_VECTORS}", dc_temp(START - STEP, COLD, -STEP),
         f"wrdata ptat_down.txt {PTAT_VECTORS}"]
    )
    return block_deck("arbeon model bench: PTAT and Vd line", bench, body, control, hbts=hbts)


def measure_ptat(bench, hbts):
    run_deck(ptat_deck(bench, hbts, ptat_start(bench)), bench.folder, "model_ptat")
    names = ["vd", "nsteer", "ipt", "ipt_qb", "ipt_qs", "icd8", "iref"]
    up = table(bench.folder, "ptat_up.txt", names, expected_points(START, HOT, STEP))
    down = table(bench.folder, "ptat_down.txt", names, expected_points(START - STEP, COLD, STEP))
    merged = {}
    for key in ["x"] + names:
        merged[key] = np.concatenate([down[key][::-1], up[key]])
    merged["iref"] = -merged["iref"]
    if not np.allclose(merged["x"], TEMPS):
        raise SpiceError("the PTAT sweeps do not cover the model's temperatures")
    return merged


# MIRROR
# Newton from ngspice's own guesses failed at -30 C, where the Qd sinks pull the
# collectors down before the steering pairs conduct, so the collectors and the mirror's
# gate line start near their working levels.
MIRROR_START = ".nodeset v(xdut.sum)={vdd-0.95} v(cd8)=0.75 v(cd9)=0.75 v(cd10)=0.75"


def mirror_deck(bench):
    ratio = kelvin_ratio()
    body = f"""
vdd_src vdd 0 dc {{vdd}}
vsel9 sel9 0 dc 0
vsel10 sel10 0 dc 0
vcut cut 0 dc 0
bnsteer nsteer 0 v = {NSTEER_27} + {NSTEER_SLOPE}*(temper - 27)
vpbias pbias 0 dc {{vdd - 1.1}}
bvb vb_level 0 v = {VB_27} + {VB_SLOPE}*(temper - 27)
vamvb vb_level vb 0
vamvs vb_level vs 0
bcd8 cd8_sink 0 i = {ICD_27 * 8 / 10} * {ratio}
bcd9 cd9_sink 0 i = {ICD_27 / 10} * {ratio}
bcd10 cd10_sink 0 i = {ICD_27 / 10} * {ratio}
vam8 cd8 cd8_sink 0
vam9 cd9 cd9_sink 0
vam10 cd10 cd10_sink 0
xdut vdd 0 cd8 cd9 cd10 sel9 sel10 cut nsteer pbias vb vs qd_switch
{MIRROR_START}
.save i(vamvb) i(vamvs) i(vam8) i(vam9) i(vam10)
"""
    sweep = dc_temp(COLD, HOT, STEP)
    vectors = "i(vamvb) i(vamvs) i(vam8) i(vam9) i(vam10)"
    control = []
    for m, (sel9, sel10) in SELECTS.items():
        control += [f"alter vsel9 dc = {sel9 * bench.vdd:g}", f"alter vsel10 dc = {sel10 * bench.vdd:g}", sweep,
                    f"wrdata mirror_m{m}.txt {vectors}"]
    return block_deck("arbeon model bench: Qd mirror", bench, body, "\n".join(control))


def measure_mirror(bench):
    run_deck(mirror_deck(bench), bench.folder, "model_mirror")
    points = expected_points(COLD, HOT, STEP)
    return {m: table(bench.folder, f"mirror_m{m}.txt", ["ib", "is", "i8", "i9", "i10"], points) for m in SELECTS}


def mirror_gains(tables):
    """Gains into Qb and into Qs at each M, each a temperature array."""
    gains = {}
    for m, data in tables.items():
        sel9, sel10 = SELECTS[m]
        into = data["i8"] + sel9 * data["i9"] + sel10 * data["i10"]
        if np.any(into <= 0):
            raise FitError(f"no Qd current reaches the mirror at M = {m}")
        gains[m] = (-data["ib"] / into, -data["is"] / into)
    return gains


# COMPARATORS
# Each sweep is a deck of its own, and its nodesets put the comparator in the state that
# it must reach past the trip. The sweep starts 15 mV from the tap, outside the
# hysteresis, where the state is unique, so Newton finds it from these nodesets too. At
# the trip the start's branch ends. Newton from the point before failed to jump across
# at 75 C, within 100 and within 1000 iterations, and ngspice's retry of that point from
# its own guesses lands on the new branch only with these nodesets. The other comparator
# is parked above its tap. The input follows the tap by an offset, so no operating point
# is needed to find the tap first.
SWEEPS = {"down": ("rise", 1), "up": ("fall", -1)}  # output edge, side of the tap at the start
PARKED = 0.9  # V, above either tap


def comparator_state(name, above, vdd, vddc):
    """Node voltages near a comparator's state with its input above or below its tap."""
    high, low = 1.0, 0.08  # V, the latch's two sides
    prefix = f"xcmp{name}"
    down = "xdown0" if name == "35" else "xdown1"
    bit = "m0" if name == "35" else "m1"
    state = {
        f"{prefix}.sa": low if above else high,
        f"{prefix}.sb": high if above else low,
        f"{prefix}.mirror": vdd - 0.75 if above else vdd,
        f"{prefix}.outb": vdd if above else 0.0,
        f"{prefix}.tail": 1.15,
        f"c{name}": 0.0 if above else vdd,
        f"{down}.mid": vdd if above else 0.0,
        bit: 0.0 if above else vddc,
    }
    return state


def comparator_deck(bench, name, temp, ipt, reference_load, sweep):
    tap = f"vth{name}"
    other = "75" if name == "35" else "35"
    edge, side = SWEEPS[sweep]
    state = dict(comparator_state(name, side < 0, bench.vdd, bench.vddc),
                 **comparator_state(other, True, bench.vdd, bench.vddc))
    nodesets = " ".join(f"v({node})={value:.6g}" for node, value in sorted(state.items()))
    body = f"""
vdd_src vdd 0 dc {{vdd}}
vddc_src vddc 0 dc {{vddc}}
vref_src vref_pin 0 dc {{vref}}
rref vref_pin vref 1k
xth vref 0 vth35 vth75 thresholds
iload vref 0 dc {reference_load:.6g}
bipt pbias 0 i = {ipt:.6g}
xunit pbias pbias vdd vdd sg13_hv_pmos w=20u l=40u as=6.8p ad=6.8p ps=40.68u pd=40.68u
voffset offset 0 dc 0
bin vin 0 v = v({tap}) + v(offset)
vpark park 0 dc {PARKED}
xrf{name} vin vsf{name} 0 rhigh w=0.5u l=380u
xcf{name} vsf{name} 0 cap_cmim w=26u l=26u
xrf{other} park vsf{other} 0 rhigh w=0.5u l=380u
xcf{other} vsf{other} 0 cap_cmim w=26u l=26u
xcmp35 vdd 0 vth35 vsf35 pbias c35 comparator
xcmp75 vdd 0 vth75 vsf75 pbias c75 comparator
xdown0 vdd vddc 0 c35 m0 level_down
xdown1 vdd vddc 0 c75 m1 level_down
.nodeset {nodesets}
.save v(c{name}) v({tap})
"""
    control = f"""
dc voffset {side * TRIP_SPAN:g} {-side * TRIP_SPAN:g} {-side * TRIP_STEP:g}
wrdata trip{name}_{sweep}.txt v(c{name}) v({tap})
"""
    return block_deck(f"arbeon model bench: comparator {name}, {sweep}", bench, body, control, temp=temp)


def measure_trips(bench, ptat):
    """{name: (trip on rising temperature, release on falling temperature, tap)} in volts.

    The tails take the PTAT deck's Ipt at the target, and VREF carries the Vd line's
    current as well, which lowers every tap through the reference's 1 kohm.
    """
    trips = {}
    points = expected_points(0, 2 * TRIP_SPAN, TRIP_STEP)
    half = 0.5 * bench.vdd
    for name, temp in TARGETS.items():
        ipt = float(np.interp(temp, ptat["x"], ptat["ipt_qb"]))
        load = float(np.interp(temp, ptat["x"], ptat["iref"]))
        levels, taps = {}, []
        for sweep, (edge, _) in SWEEPS.items():
            deck = comparator_deck(bench, name, temp, ipt, load, sweep)
            run_deck(deck, bench.folder, f"model_comparator{name}_{sweep}")
            data = table(bench.folder, f"trip{name}_{sweep}.txt", ["out", "tap"], points)
            taps.append(data["tap"])
            levels[sweep] = trip_level(data["x"] + data["tap"], data["out"], half, edge)
        tap = float(taps[0][0])
        if largest_difference(np.concatenate(taps), np.full(2 * points, tap)) > 1e-9:
            raise SpiceError(f"the {name} C tap moved during its sweeps")
        trips[name] = (levels["down"], levels["up"], tap)
    return trips


# FIT
def middle(bias):
    """Voltage and current halfway, on a log scale, between a unit's two bias points."""
    (v1, i1), (v2, i2) = bias
    return 0.5 * (v1 + v2), np.sqrt(i1 * i2)


def fit_parameters(units, ptat, gains, vref, n=3, p=4.0):
    """Model parameters and the largest residual of each fit.

    nf(T) is the Qd unit's, whose collector current carries no base current. Each
    device's Is is then taken halfway between its bias points with that nf.
    """
    temp = TEMPS
    nf0, tnf = fit_emission(temp, units["qd8"][0])
    nf = emission(temp, nf0, tnf)
    vt = thermal_voltage(temp)

    saturations = {}
    for device in ("qd8", "qb", "qs"):
        voltage, current = middle(units[device][2])
        saturations[device] = current * np.exp(-voltage / (nf * vt))
    is_d0, xis, ea = fit_saturation(temp, saturations["qd8"], nf0)
    is_b0 = fit_saturation(temp, saturations["qb"], nf0, shape=(xis, ea))[0]
    is_s0 = fit_saturation(temp, saturations["qs"], nf0, shape=(xis, ea))[0]

    unit_error = 0.0
    for device, is0 in (("qd8", is_d0), ("qb", is_b0), ("qs", is_s0)):
        model_is = is0 * saturation_shape(temp, xis, ea, nf0)
        for voltage, current in units[device][2]:
            unit_error = max(unit_error, largest_difference(diode_voltage(current, model_is, nf, temp), voltage))

    # Ipt, as the copy into Qb
    ipt = ptat["ipt_qb"]
    rpt, tc1, tc2, ileak, eal = fit_ipt(temp, ipt, nf, np.log(8 * p))
    ipt_model = ipt_law(temp, nf, np.log(8 * p), rpt, tc1, tc2, ileak, eal)
    ipt_error = 100 * np.max(np.abs(ipt_model / ipt - 1))

    # Vd line, with Rx's own temperature law
    _, tcx1, tcx2 = fit_resistance(temp, units["rx"])
    a, rxt = fit_line(ptat["vd"], vref, n * ipt_model * resistance(temp, 1.0, tcx1, tcx2))
    vd_model = a * vref - n * ipt_model * resistance(temp, rxt, tcx1, tcx2)
    vd_error = largest_difference(vd_model, ptat["vd"])

    gain = float(np.mean([gains[m][0] for m in gains]))
    gain_s = float(np.mean([gains[m][1] for m in gains]))
    copy_s = float(np.mean(ptat["ipt_qs"] / ptat["ipt_qb"]))
    parameters = {
        "nf": nf0, "tnf": tnf, "xis": xis, "ea": ea, "is_b": is_b0, "is_s": is_s0, "is_d": is_d0,
        "p": p, "rpt": rpt, "tc1": tc1, "tc2": tc2, "ileak": ileak, "eal": eal,
        "a": a, "vref": vref, "n": float(n), "rxt": rxt, "tcx1": tcx1, "tcx2": tcx2,
        "gain": gain, "gain_s": gain_s, "copy_s": copy_s,
    }
    residuals = {"unit_fit_mv": 1000 * unit_error, "ipt_fit_pct": float(ipt_error), "vd_fit_mv": 1000 * vd_error}
    return parameters, residuals


# MODEL IN NGSPICE
def compile_model(root, folder):
    """OSDI file of the Verilog-A model, compiled in folder."""
    source = Path(root) / MODEL
    if not source.is_file():
        raise BenchError(f"missing {source}")
    if shutil.which(OPENVAF) is None:
        raise BenchError(f"{OPENVAF} is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "arbeon_vb.osdi"
    done = subprocess.run([OPENVAF, str(source.resolve()), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"{OPENVAF} failed on {source}: {(done.stderr or done.stdout).strip()[-300:]}")
    return target


def model_deck(sets, start=COLD, stop=HOT, step=STEP, select_high=3.3):
    """One model instance for each parameter set and each M, swept over temperature."""
    lines = ["arbeon Vb model", "vlow low 0 dc 0", f"vhigh high 0 dc {select_high:g}"]
    nodes = []
    for index, parameters in enumerate(sets):
        settings = " ".join(f"{name}={value:.10g}" for name, value in sorted(parameters.items()))
        lines.append(f".model vbm{index} arbeon_vb {settings}")
        for m, (sel9, sel10) in SELECTS.items():
            vb, vs = f"vb{index}_{m}", f"vs{index}_{m}"
            pins = " ".join("high" if bit else "low" for bit in (sel9, sel10))
            lines.append(f"n{index}_{m} {vb} {vs} {pins} vbm{index}")
            nodes += [vb, vs]
    lines += [".control", "set filetype=binary", dc_temp(start, stop, step), "write model.raw", ".endc", ".end", ""]
    return "\n".join(lines), nodes


def run_model(sets, osdi, folder, name="model", start=COLD, stop=HOT, step=STEP):
    """{(set, M): (Vb, Vs)} arrays over temperature, and the temperatures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {Path(osdi).resolve()}\n")
    text, nodes = model_deck(sets, start, stop, step)
    raw = folder / "model.raw"
    if raw.exists():
        raw.unlink()
    run_deck(text, folder, name)
    names, kinds, values = read_raw(raw)
    found = voltage_columns(names, kinds)
    missing = [node for node in nodes if node not in found]
    if missing:
        raise SpiceError(f"the model run saved no {missing[0]}")
    points = expected_points(start, stop, step)
    if values.shape[0] != points:
        raise SpiceError(f"the model run reached {values.shape[0]} of {points} points")
    result = {}
    for index in range(len(sets)):
        for m in SELECTS:
            result[(index, m)] = (values[:, found[f"vb{index}_{m}"]], values[:, found[f"vs{index}_{m}"]])
    return values[:, 0], result


# TRANSISTOR REFERENCE
# The whole front end with its comparator outputs held at each M's levels, so qd_switch's
# selects are forced and every block between them is the circuit's own. The run has one
# first start, at REFERENCE_TEMP with M = 8. Each other M is moved there from the M before
# it, and each M is swept by Newton from its state at REFERENCE_TEMP, once towards COLD and
# once towards HOT, so no point of the front end is solved twice.
# Each comparator's latch is held at its level in the starting state as well, as in the
# cards bench, so no dc step crosses a latch's jump. Newton failed at such a jump with
# NaN in the HBT self-heating (M = 8, from 30 C and from 34 C to 35 C, with the options
# of cbb5993). With the latches held or free, Vb agreed within 0.3 uV, the spread that
# the sweeps' convergence leaves anyway.
REFERENCE_TEMP = 27.0
REFERENCE_NODES = ("vb", "xfe.vs")


def reference_legs(origin=REFERENCE_TEMP, cold=COLD, hot=HOT, step=STEP):
    """(first, last, step) of the held sweeps from the grid points either side of origin out to cold and hot."""
    if not cold < origin < hot:
        raise SpiceError(f"the reference starts at {origin:g} C, outside {cold:g} to {hot:g} C")
    if not 0 < step <= WALK_STEP:
        raise SpiceError(f"a reference step of {step:g} C is not within 0 to {WALK_STEP:g} C")
    below = cold + math.floor((origin - cold) / step + 1e-9) * step
    legs = [(below, cold, -step)]
    if below + step <= hot + 1e-9:
        legs.append((below + step, hot, step))
    return legs


def merge_legs(legs):
    """Temperatures and {node: values} of several sweeps, in rising temperature."""
    if not legs:
        raise SpiceError("no sweeps to merge")
    temp = np.concatenate([np.asarray(leg_temp, dtype=float) for leg_temp, _ in legs])
    order = np.argsort(temp)
    temp = temp[order]
    if np.any(np.diff(temp) < 1e-6):
        raise SpiceError("the sweeps overlap")
    nodes = set(legs[0][1])
    if any(set(curves) != nodes for _, curves in legs):
        raise SpiceError("the sweeps saved different nodes")
    return temp, {node: np.concatenate([np.asarray(curves[node], dtype=float) for _, curves in legs])[order]
                  for node in nodes}


def held_curves(bench, root, state, bits, name, step=STEP, nodes=REFERENCE_NODES, paths=None):
    """Temperatures and {node: values} from COLD to HOT with the outputs held at bits, Newton from state."""
    latches = latch_holds(state)
    legs = []
    for first, last, leg_step in reference_legs(step=step):
        side = "cold" if leg_step < 0 else "hot"
        temp, columns, values = held_sweep(bench, root, state, first, last, leg_step, bits, f"{name}_{side}",
                                           nodes=list(nodes), extra=latches, paths=paths)
        legs.append((temp, {node: values[:, columns[node]] for node in nodes}))
    return merge_legs(legs)


def reference(bench, root):
    paths = hbt_paths(netlist_text(bench, root))
    bits = SELECTS[8]
    state = first_start(bench, root, REFERENCE_TEMP, bits, "model_start")
    result = {}
    for m, held in SELECTS.items():
        if held != bits:
            moved = moved_state(bench, root, state, REFERENCE_TEMP, held, f"model_move_m{m}", paths=paths)
            state = held_op(bench, root, moved, REFERENCE_TEMP, held, f"model_op_m{m}", paths=paths)
            bits = held
        temp, curves = held_curves(bench, root, state, held, f"model_front_end_m{m}", paths=paths)
        if not np.allclose(temp, TEMPS):
            raise SpiceError(f"the front-end sweeps at M = {m} missed the model's temperatures")
        result[m] = (curves["vb"], curves["xfe.vs"])
    return result


# FIGURES
def switching(temp, curves, trips):
    """Switching temperatures of a model's Vs curves against the comparators' trip levels."""
    rise35, fall35, _ = trips["35"]
    rise75, fall75, _ = trips["75"]
    return {
        "t35_rise_c": switching_temperature(temp, curves[8], rise35),
        "t75_rise_c": switching_temperature(temp, curves[9], rise75),
        "t75_fall_c": switching_temperature(temp, curves[10], fall75),
        "t35_fall_c": switching_temperature(temp, curves[9], fall35),
    }


def compare(model, front_end):
    """Largest Vb and Vs differences, model against transistors, over every M."""
    figures = {}
    for m in SELECTS:
        figures[f"vb_error_m{m}_mv"] = 1000 * largest_difference(model[m][0], front_end[m][0])
    figures["vb_error_mv"] = max(figures[f"vb_error_m{m}_mv"] for m in SELECTS)
    figures["vs_error_mv"] = 1000 * max(largest_difference(model[m][1], front_end[m][1]) for m in SELECTS)
    return figures


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    root = Path.cwd()
    try:
        bench = from_environment()
        hbts = core_hbts(bench)
        low, high = measure_units(bench, hbts)
        units = unit_points(low, high)
        ptat = measure_ptat(bench, hbts)
        gains = mirror_gains(measure_mirror(bench))
        trips = measure_trips(bench, ptat)
        parameters, residuals = fit_parameters(units, ptat, gains, bench.vref)
        osdi = compile_model(root, bench.folder / "model")
        temp, runs = run_model([parameters], osdi, bench.folder / "model")
        if not np.allclose(temp, TEMPS):
            raise SpiceError("the model run missed the bench's temperatures")
        model = {m: runs[(0, m)] for m in SELECTS}
        front_end = reference(bench, root)
        figures = compare(model, front_end)
        figures.update(residuals)
        figures.update(switching(temp, {m: model[m][1] for m in SELECTS}, trips))
    except (BenchError, SpiceError, FitError, MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    record = {"corner": bench.corner, "parameters": parameters,
              "trips": {name: dict(zip(("rise_v", "fall_v", "tap_v"), values)) for name, values in trips.items()},
              "temperatures": TEMPS.tolist(),
              "model": {str(m): {"vb": model[m][0].tolist(), "vs": model[m][1].tolist()} for m in SELECTS},
              "front_end": {str(m): {"vb": front_end[m][0].tolist(), "vs": front_end[m][1].tolist()} for m in SELECTS}}
    (bench.folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    print_figures(figures)
    print(f"model bench: {cpu_seconds():.0f} CPU-seconds", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
