import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arbeon.decks import PTAT_START, front_end, save_lines, walk, without_temp
from arbeon.measure import MeasureError, code_changes
from arbeon.signoff_env import BenchError, from_environment
from arbeon.spice import SpiceError, print_figures, read_raw, run_first, voltage_columns

TARGETS = {0: 35.0, 1: 75.0}
PARAMS = {"ramp": "10u", "start": 0, "cut": 0}
STEADY = dict(PARAMS, start=1)
COLD = -30.0
HOT = 105.0

# LEGS
# A dc temp run cannot follow the M loop through a comparator flip, and every point that
# it failed on cost minutes of gmin stepping at k_p = 32. Each switching point is
# therefore found with M held open: the comparator outputs are tied to the levels before
# the switch through 1 kohm, the comparators themselves stay free, and each leg steps in
# STEP from a start whose operating point is found in seconds, until the comparator's own
# decision (the inverse of its output stage's input) changes. A second operating point
# nearer the switch would be cheaper, but inside a comparator's hysteresis band it took
# from 40 s to over 5 minutes. Vb has no jump in a leg, since M is held. A switching
# temperature is the middle of the step that holds the change, good to half a STEP
# (0.5 C). Trip levels and the Vb step come from Vb with M held at each level,
# interpolated at the switching temperatures, so the hysteresis reads within about
# 1.6 mV and the step within 0.05 mV. The closed loop (one clean edge, no chatter, the
# kick) is the chatter bench's.
STEP = 1.0
LEGS = {
    "m0_up": (0, (0, 0), COLD, 50.0),
    "m1_up": (1, (1, 0), 40.0, HOT),
    "m1_down": (1, (1, 1), HOT, 60.0),
    "m0_down": (0, (1, 0), 60.0, COLD),
}
DECISIONS = {0: "xfe.xcmp35.outb", 1: "xfe.xcmp75.outb"}
VB_RANGE = (0.3, 0.95)
SETTLED = 20e-6  # Vb movement over the saved end of a transient, V

# OPERATING POINTS
# Above NEWTON_LIMIT an operating point goes to dynamic gmin stepping when Newton fails,
# which the self-heating model's NaN at near-zero power makes common there. No optran
# command: in ngspice it switches the transient operating point on, and a failed point
# then ran for many minutes.
NEWTON_LIMIT = 20.0


def op_aids(temp):
    if temp > NEWTON_LIMIT:
        return "set dyngmin"
    return ""


# TRANSIENTS
# A comparator flip with the default trtol stalled with "timestep too small" in the core
# HBTs; trtol = 1 passed.
GEAR = ".option method=gear"
TIGHT = ".option trtol=1"
PAST = 0.5  # C beyond the estimated switching point at which a transient runs
LOGIC = (0.3, 0.7)  # dead band of an M bit, fractions of VDDC
HOLD_TOLERANCE = 1e-3  # V between a held node at t = 0 and its .ic value

# A dc run from nodesets at 76 and 80 C, typical, stopped on a singular matrix in an HBT's
# substrate node with the default pivot threshold; 0.1 passed.
PIVOTS = ".option pivrel=0.1"

HELD = ("xfe.xcmp35.", "xfe.c35", "xfe.xdown0.", "m0", "xfe.xcmp75.", "xfe.c75", "xfe.xdown1.", "m1")


# SIMULATION STEPS
@dataclass
class Sweep:
    temp: np.ndarray
    nodes: list
    values: np.ndarray
    runs: list  # (temperature, M edges) of each transient past a switching point

    def node(self, name):
        return self.values[:, self.nodes.index(name)]

    def state(self, index):
        return dict(zip(self.nodes, (float(v) for v in self.values[index])))


def deck(bench, root, control, extra, params=PARAMS):
    return front_end(without_temp(bench.header), bench.netlist, root, params, control, extra)


def started(vb, name):
    if not VB_RANGE[0] < vb[-1] < VB_RANGE[1]:
        raise SpiceError(f"{name}: Vb = {vb[-1]:.4f} V, the front end did not start")


def quiet(time, vb, window=20e-6):
    """Whether Vb moves less than SETTLED over the last window."""
    return np.ptp(vb[time >= time[-1] - window]) <= SETTLED


# HELD START
# A power-up at -30 C, typical, stalled with gear and left Vb still moving after 80 us
# with backward Euler once the PTAT's gate lines had grown fourfold. With the comparator
# outputs held at the level that rising temperature gives, Newton finds the point in
# seconds at 27 C and below. The held state is carried up to a warmer start in dc steps,
# because operating points from zero at 105 C ran into gmin stepping with no end (two of
# 30 mismatch draws in one CI run), and so did some from 10 C. Where the outputs are to be
# free, they are released at the last point, so the comparators keep or leave the held
# state by themselves. No raised itl2 here: gmin stepping runs each of its steps to that
# limit, and 500 made two draws' first points run for minutes.
APPROACH = 0.01
WALK_ORIGIN = 27.0  # C
WALK_STEP = 13.0  # C, largest dc step of the walk
HELD_AIDS = "set dyngmin"  # Newton alone met NaN at -30 C
COMPARATOR_OUTPUTS = ("xfe.c35", "xfe.c75")


def expected_bits(temp, targets=TARGETS):
    """Comparator outputs (35 C, 75 C) that rising temperature leaves at temp, as 0 or 1."""
    return tuple(int(temp > targets[bit]) for bit in sorted(targets))


def output_holds(bits, release=None, strong="1k", open_value="1e15"):
    """Resistors that tie each comparator output to VDD or VSS while temper < release, or always."""
    lines = []
    for node, bit in zip(COMPARATOR_OUTPUTS, bits):
        level = "vdd" if bit else "0"
        name = node.split(".")[-1]
        value = strong if release is None else f"{{temper < {release:.4f} ? {strong} : {open_value}}}"
        lines.append(f"rhold_{name} {node} {level} r={value}")
    return "\n".join(lines)


def held_walk(temp):
    """dc temp arguments of a held start at temp, its point count and the temperature that releases the outputs."""
    if temp <= WALK_ORIGIN:
        arguments, points = f"{temp - APPROACH:.4f} {temp:.4f} {APPROACH:.4f}", 2
    else:
        arguments, points = walk(temp, WALK_ORIGIN, WALK_STEP)
    step = float(arguments.split()[2])
    return arguments, points, temp - 0.5 * step


def held_start(bench, root, temp, name):
    """State of every node at temp, from a held walk whose last point releases the comparator outputs."""
    arguments, points, release = held_walk(temp)
    decks = []
    for suffix, nodeset in (("", ""), ("_ptat", PTAT_START)):
        control = "\n".join([HELD_AIDS, "set filetype=binary", f"dc temp {arguments}", f"write {name}{suffix}.raw"])
        extra = "\n".join([PIVOTS, nodeset, output_holds(expected_bits(temp), release)])
        decks.append((name + suffix, deck(bench, root, control, extra, STEADY)))
    winner, _ = run_first(decks, bench.folder)
    names, kinds, values = read_raw(bench.folder / f"{winner}.raw")
    if values.shape[0] != points:
        raise SpiceError(f"{name}: {values.shape[0]} of {points} points")
    columns = voltage_columns(names, kinds)
    started(values[:, columns["vb"]], name)
    return {node: float(values[-1, column]) for node, column in columns.items()}


def held(state, prefixes=HELD):
    """The part of a state on the comparators and M paths, and the rest."""
    inside = {n: v for n, v in state.items() if any(n == p or (p.endswith(".") and n.startswith(p)) for p in prefixes)}
    return inside, {n: v for n, v in state.items() if n not in inside}


def start_faults(expected, start, threshold):
    """Reasons why a run does not start in the held state; empty when it does."""
    faults = []
    for node, value in sorted(expected.items()):
        if node not in start:
            faults.append(f"{node} not saved")
        elif abs(start[node] - value) > HOLD_TOLERANCE:
            faults.append(f"{node} starts at {start[node]:.4f} V, held at {value:.4f} V")
    for bit in ("m0", "m1"):
        if bit in expected and (start.get(bit, np.nan) > threshold) != (expected[bit] > threshold):
            faults.append(f"{bit} does not start at its old level")
    return faults


# OPEN-LOOP LEGS
@dataclass
class Leg:
    temp: np.ndarray  # in the leg's direction, the fine points in place of the coarse ones
    nodes: list
    values: np.ndarray
    trip: float  # nan when the comparator never decides otherwise
    changes: dict  # decision changes of each comparator over the coarse run
    last: int  # the last point before the change

    def node(self, name):
        return self.values[:, self.nodes.index(name)]

    def state(self, index):
        return dict(zip(self.nodes, (float(v) for v in self.values[index])))


# FOLDS
# At a comparator's trip its latch jumps. Newton from the point before failed there in 50
# iterations, and the gmin stepping that followed ran for over ten minutes at 74 C,
# typical; with 500 iterations the same leg crossed the jump with no stepping.
FOLD_ITERATIONS = ".option itl2=500"


# The first point of a leg is an operating point from zero, and dynamic gmin stepping
# found it in seconds from one start and ran for many minutes from another (see the vb
# bench), so the leg runs from both side by side and the first to finish is taken.
def held_run(bench, root, bits, start, stop, step, name, nodes):
    """A dc temp run with the comparator outputs held at bits, as (temperatures, nodes' values)."""
    decks = []
    for suffix, nodeset in (("", PTAT_START), ("_plain", "")):
        control = "\n".join(
            [HELD_AIDS, "set filetype=binary", f"dc temp {start:.4f} {stop:.4f} {step:.4f}", f"write {name}{suffix}.raw"]
        )
        extra = "\n".join([PIVOTS, FOLD_ITERATIONS, nodeset, output_holds(bits), save_lines(nodes)])
        decks.append((name + suffix, deck(bench, root, control, extra, STEADY)))
    winner, _ = run_first(decks, bench.folder)
    names, kinds, values = read_raw(bench.folder / f"{winner}.raw")
    columns = voltage_columns(names, kinds)
    missing = sorted(set(nodes) - set(columns))
    if missing:
        raise SpiceError(f"{name}: {missing[0]} not saved")
    expected = int(round(abs(stop - start) / abs(step))) + 1
    if values.shape[0] != expected:
        raise SpiceError(f"{name}: {values.shape[0]} of {expected} points")
    started(values[:, columns["vb"]], name)
    return values[:, 0], values[:, [columns[n] for n in nodes]]


def decisions(values, nodes, bit, vdd):
    """1 where a comparator decides that Vs is below its tap (its output would be high)."""
    return (values[:, nodes.index(DECISIONS[bit])] < 0.5 * vdd).astype(int)


def first_change(levels):
    """Index of the first point whose level differs from the first point's, or None."""
    moved = np.flatnonzero(levels != levels[0])
    return int(moved[0]) if moved.size else None


def run_leg(bench, root, name, nodes, step=STEP, stop=None, start=None):
    """One leg of LEGS, from start and up to stop if given: its points and the switching temperature."""
    bit, bits, leg_start, leg_stop = LEGS[name]
    start = leg_start if start is None else start
    stop = leg_stop if stop is None else stop
    sign = 1.0 if stop > start else -1.0
    nodes = sorted(set(nodes) | set(DECISIONS.values()) | {"vb"})
    temp, values = held_run(bench, root, bits, start, stop, sign * abs(step), name, nodes)
    changes = {b: len(code_changes(decisions(values, nodes, b, bench.vdd))) for b in DECISIONS}
    index = first_change(decisions(values, nodes, bit, bench.vdd))
    if index is None:
        return Leg(temp, nodes, values, float("nan"), changes, len(temp) - 1)
    trip = float(0.5 * (temp[index - 1] + temp[index]))
    return Leg(temp, nodes, values, trip, changes, index - 1)


# FIGURES
def vb_at(leg, temp):
    """Vb of a leg, with M held, at temp; nan outside the leg."""
    order = np.argsort(leg.temp)
    x, y = leg.temp[order], leg.node("vb")[order]
    if not x[0] - 1e-9 <= temp <= x[-1] + 1e-9:
        return float("nan")
    return float(np.interp(temp, x, y))


def figures(legs):
    """Sweep figures from the four legs, each a Leg (see LEGS)."""
    for name in LEGS:
        if name not in legs:
            raise MeasureError(f"no {name} leg")
    up0, up1, down1, down0 = (legs[n] for n in ("m0_up", "m1_up", "m1_down", "m0_down"))
    found = {name: math.isfinite(leg.trip) for name, leg in legs.items()}
    result = {
        "t35_err_c": up0.trip - TARGETS[0],
        "t75_err_c": up1.trip - TARGETS[1],
        "t35_fall_c": down0.trip,
        "t75_fall_c": down1.trip,
        "edges_up": up0.changes[0] + up0.changes[1] + up1.changes[0] + up1.changes[1],
        "edges_down": down1.changes[0] + down1.changes[1] + down0.changes[0] + down0.changes[1],
    }
    hyst35 = vb_at(down0, down0.trip) - vb_at(up0, up0.trip)
    hyst75 = vb_at(down1, down1.trip) - vb_at(up1, up1.trip)
    step35 = max(abs(vb_at(down0, t) - vb_at(up0, t)) for t in (up0.trip, down0.trip))
    step75 = max(abs(vb_at(down1, t) - vb_at(up1, t)) for t in (up1.trip, down1.trip))
    result["hyst35_mv"] = 1000 * hyst35
    result["hyst75_mv"] = 1000 * hyst75
    result["step_mv"] = 1000 * max(step35, step75)
    result["hyst_ratio"] = min(hyst35 / step35, hyst75 / step75)
    levels = 1 + int(found["m0_up"]) + int(found["m0_up"] and found["m1_up"] and up1.trip > up0.trip)
    result["m_levels"] = levels
    result["m_final_down"] = 2 - int(found["m1_down"]) - int(found["m1_down"] and found["m0_down"])
    return result


def main():
    try:
        bench = from_environment()
        root = Path.cwd()
        nodes = ["vb", "m0", "m1"]
        legs = {name: run_leg(bench, root, name, nodes) for name in LEGS}
        result = figures(legs)
    except (BenchError, SpiceError, MeasureError) as error:
        print(f"sweep bench failed: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
