import math
import sys
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from arbeon.measure import MeasureError, code_changes
from arbeon.signoff_env import BenchError, from_environment
from arbeon.spice import SpiceError, print_figures, read_raw, voltage_columns
from arbeon.start import START_PREFIX, VB_RANGE, WALK_STEP, child_cpu, first_start, held_sweep, moved_state, walk

TARGETS = {0: 35.0, 1: 75.0}
PARAMS = {"ramp": "10u", "start": 0, "cut": 0}
COLD = -30.0
HOT = 105.0

# LEGS
# A dc temp run cannot follow the M loop through a comparator flip, so each switching
# point is found with M held open: the comparator outputs are tied to the levels before
# the switch through 1 kohm, the comparators themselves stay free, and each leg steps in
# STEP until the comparator's own decision (the inverse of its output stage's input)
# changes. Vb has no jump in a leg, since M is held. A switching temperature is the
# middle of the step that holds the change, good to half a STEP (0.5 C). Trip levels and
# the Vb step come from Vb with M held at each level, interpolated at the switching
# temperatures, so the hysteresis reads within about 1.6 mV and the step within 0.05 mV.
# The closed loop (one clean edge, no chatter, the kick) is the chatter bench's.
STEP = 1.0
LEGS = {
    "m0_up": (0, (0, 0), COLD, 50.0),
    "m1_up": (1, (1, 0), 40.0, HOT),
    "m1_down": (1, (1, 1), HOT, 60.0),
    "m0_down": (0, (1, 0), 60.0, COLD),
}
DECISIONS = {0: "xfe.xcmp35.outb", 1: "xfe.xcmp75.outb"}

# CHAIN
# The run has one first start, at ORIGIN with M = 8 held. ORIGIN lies below every
# comparator's hysteresis band, so the start leaves no latch undecided. At fast, 27 C is
# inside the 35 C comparator's band (Vs 3.1 mV above its tap), and a first start there
# left it decided hot. Every leg starts from a point solved earlier in the run at which
# both comparators decide as the leg's held bits, so the leg begins on the near side of
# its own switch. Where that point was held at other bits, its state is moved to the
# leg's bits by a short transient first, because Newton cannot take a logic level from
# one rail to the other. A leg that starts further than REACH from every such point is
# walked to in held dc steps.
ORIGIN = 20.0  # C
REACH = WALK_STEP  # C, largest distance from a state to a leg's first point

# FOLDS
# At a comparator's trip its latch jumps inside the dc run. Newton from the point before
# failed there in 50 iterations at 74 C, typical, and crossed with 500. At slow the
# falling 35 C trip failed in 500 iterations with the default pivot threshold, and the
# falling 75 C trip with 0.1, which had cleared a singular matrix in an HBT's substrate
# node at 76 and 80 C, typical. A pivot threshold of 0.5 passed both slow trips, while 1
# made each factorization so dense that one point ran for over 15 minutes.
FOLD_ITERATIONS = ".option itl2=500"
PIVOTS = ".option pivrel=0.5"


def expected_bits(temp, targets=TARGETS):
    """Comparator outputs (35 C, 75 C) that rising temperature leaves at temp, as 0 or 1."""
    return tuple(int(temp > targets[bit]) for bit in sorted(targets))


# OPEN-LOOP LEGS
@dataclass
class Leg:
    temp: np.ndarray  # in the leg's direction
    nodes: list
    values: np.ndarray
    trip: float  # nan when the comparator never decides otherwise
    changes: dict  # decision changes of each comparator over the leg
    last: int  # the last point before the change

    def node(self, name):
        return self.values[:, self.nodes.index(name)]

    def state(self, index):
        return dict(zip(self.nodes, (float(v) for v in self.values[index])))


def decisions(values, nodes, bit, vdd):
    """1 where a comparator decides that Vs is below its tap (its output would be high)."""
    return (values[:, nodes.index(DECISIONS[bit])] < 0.5 * vdd).astype(int)


def decided(state, vdd):
    """Both comparators' decisions (35 C, 75 C) at one state."""
    missing = [node for node in DECISIONS.values() if node not in state]
    if missing:
        raise SpiceError(f"the state has no {missing[0]}")
    return tuple(int(state[DECISIONS[bit]] < 0.5 * vdd) for bit in sorted(DECISIONS))


def first_change(levels):
    """Index of the first point whose level differs from the first point's, or None."""
    moved = np.flatnonzero(levels != levels[0])
    return int(moved[0]) if moved.size else None


# CROSSINGS
# Newton could not follow a comparator's latch jump at slow (falling 75 C trip) and at
# fast (rising 35 C and 75 C trips): it did not converge in 500 iterations, nor in 3000,
# although the same 1 C step passed in dc runs started a few points before it. At fast,
# 75 C, the jump failed from 74 C in steps of 1 C and 0.5 C and straight to 75 C, passed
# in steps of 0.25 C in one leg and failed so in another. Where a dc run stops part way,
# its points so far are kept, a dc run in steps SUBSTEPS times finer carries the last of
# them to the point where it stopped (itself crossing in finer steps where it stops), and
# a new dc run goes on from there. Only the points of the leg's own step enter the leg,
# so the figures keep their resolution. Each crossing must show a comparator switching,
# so a stop with no latch jump still fails. A held transient across the jump did not do:
# 28 us after its release Vs still stood 5 mV above its dc value at 75 C, fast, and the
# latch kept its old state.
CROSSINGS = 6  # largest number of crossings in a leg, at every level together
LEVELS = 3  # finest crossing step STEP / SUBSTEPS**LEVELS
SUBSTEPS = 4


def partial_run(path):
    """Temperatures, {node: column} and values of a dc run that stopped part way; None without a point."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        names, kinds, values = read_raw(path)
    except SpiceError:
        return None
    return values[:, 0], voltage_columns(names, kinds), values


def write_raw(path, temps, names, values, title="held dc temperature run"):
    """A binary ngspice raw file of a dc temp run: the sweep first, then each node voltage."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape != (len(temps), len(names)) or not names:
        raise SpiceError(f"{path}: {values.shape} values for {len(temps)} points and {len(names)} nodes")
    lines = [f"Title: {title}", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(temps)}", "Variables:",
             "\t0\ttemp-sweep\tnotype"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names, 1)]
    table = np.column_stack([np.asarray(temps, dtype=float), values])
    Path(path).write_bytes(("\n".join(lines + ["Binary:"]) + "\n").encode() + table.astype("<f8").tobytes())


def held_points(bench, root, name, state, first, last, step, bits, saves):
    """Temperatures, node names and values of a held dc run from first to last, carried across latch jumps.

    With a crossing, the points of the leg's own step are written together to its raw file.
    """
    extra = "\n".join([FOLD_ITERATIONS, PIVOTS])
    crossings = []

    def follow(run, state, first, last, step, level):
        parts = []
        for part in range(CROSSINGS + 1):
            label = run if part == 0 else f"{run}_{part}"
            raw = Path(bench.folder) / f"{label}.raw"
            raw.unlink(missing_ok=True)
            try:
                parts.append(held_sweep(bench, root, state, first, last, step, bits, label, saves, extra))
                return parts
            except SpiceError:
                done = partial_run(raw)
                if done is None or len(crossings) == CROSSINGS or level == LEVELS:
                    raise
            temp, columns, values = done
            parts.append(done)
            before = {node: float(values[-1, column]) for node, column in columns.items()}
            first = float(temp[-1] + step)
            crossings.append(first)
            print(f"{label}: stopped at {first:g} C, crossing from {temp[-1]:g} C in steps of {step / SUBSTEPS:g} C",
                  file=sys.stderr)
            _, columns, values = follow(f"{label}_crossing", before, float(temp[-1]), first, step / SUBSTEPS,
                                        level + 1)[-1]
            state = {node: float(values[-1, column]) for node, column in columns.items()}
            if decided(state, bench.vdd) == decided(before, bench.vdd):
                raise SpiceError(f"{label}: no comparator switches between {temp[-1]:g} and {first:g} C, where the "
                                 "run stopped")
        raise SpiceError(f"{run}: more than {CROSSINGS} crossings")

    parts = follow(name, state, first, last, step, 0)
    names = sorted(set.intersection(*(set(columns) for _, columns, _ in parts)))
    temps = np.concatenate([temp for temp, _, _ in parts])
    values = np.vstack([values[:, [columns[node] for node in names]] for _, columns, values in parts])
    if len(parts) > 1:
        write_raw(Path(bench.folder) / f"{name}.raw", temps, names, values)
    return temps, names, values


def run_leg(bench, root, name, state, nodes=None, step=STEP, start=None, stop=None):
    """One leg of LEGS from state, over start to stop if given: its points and the switching temperature.

    Every node is saved unless nodes are given. The leg must begin with both comparators
    deciding as its held bits.
    """
    bit, bits, leg_start, leg_stop = LEGS[name]
    start = leg_start if start is None else start
    stop = leg_stop if stop is None else stop
    sign = 1.0 if stop > start else -1.0
    saves = None if nodes is None else sorted(set(nodes) | set(DECISIONS.values()) | {"vb", "m0", "m1"})
    before = child_cpu()
    temp, names, values = held_points(bench, root, name, state, start, stop, sign * abs(step), bits, saves)
    expected = int(round(abs(stop - start) / abs(step))) + 1
    if len(temp) != expected or not np.allclose(temp, start + sign * abs(step) * np.arange(expected)):
        raise SpiceError(f"{name}: {len(temp)} points, not the {expected} from {start:g} to {stop:g} C")
    print(f"{name}: {len(temp)} points from {start:g} to {stop:g} C took {child_cpu() - before:.1f} CPU-s",
          file=sys.stderr)
    if not VB_RANGE[0] < values[0, names.index("vb")] < VB_RANGE[1]:
        raise SpiceError(f"{name}: Vb = {values[0, names.index('vb')]:.4f} V at {start:g} C, the front end is not up")
    begins = tuple(int(decisions(values[:1], names, b, bench.vdd)[0]) for b in sorted(DECISIONS))
    if begins != bits:
        raise SpiceError(f"{name}: the comparators decide {begins} at {start:g} C, not the held {bits}")

    changes = {b: len(code_changes(decisions(values, names, b, bench.vdd))) for b in DECISIONS}
    index = first_change(decisions(values, names, bit, bench.vdd))
    if index is None:
        return Leg(temp, names, values, float("nan"), changes, len(temp) - 1)
    trip = float(0.5 * (temp[index - 1] + temp[index]))
    return Leg(temp, names, values, trip, changes, index - 1)


# CHAIN OF LEGS
def pick_source(points, temp, bits, reach=REACH):
    """Index of the point to start a leg at temp with bits held, from (temperature, held bits, decisions).

    Only points whose comparators decide as bits qualify. Points within reach come first,
    then those held at bits already, which need no move, then the nearest.
    """
    candidates = [i for i, (_, _, decision) in enumerate(points) if tuple(decision) == tuple(bits)]
    if not candidates:
        raise SpiceError(f"no solved point decides {tuple(bits)} to start a leg at {temp:g} C from")
    return min(candidates, key=lambda i: (abs(points[i][0] - temp) > reach + 1e-9,
                                          tuple(points[i][1]) != tuple(bits), abs(points[i][0] - temp)))


def leg_state(bench, root, points, states, name, temp, bits):
    """The state that a leg at temp with bits held starts from, moved and walked as needed.

    points holds (temperature, held bits, decisions) of every point solved so far, and
    states a function for each that returns its state.
    """
    index = pick_source(points, temp, bits)
    source, held, _ = points[index]
    state = states[index]()
    if tuple(held) != tuple(bits):
        state = moved_state(bench, root, state, source, bits, f"{name}_move")
    if abs(source - temp) > REACH + 1e-9:
        before = child_cpu()
        state = walk(bench, root, state, source, temp, bits, f"{name}_walk")
        print(f"{name}_walk: from {source:g} to {temp:g} C took {child_cpu() - before:.1f} CPU-s", file=sys.stderr)
    return state


def chain(bench, root, ranges, step=STEP):
    """Legs over ranges {name: (start, stop)}, in that order, from one first start at ORIGIN.

    Each leg starts from the first start or from a point of an earlier leg (see CHAIN), and
    saves every node of the first start.
    """
    bits = LEGS[next(iter(ranges))][1]
    start = {n: v for n, v in first_start(bench, root, ORIGIN, bits, "start").items() if not n.startswith(START_PREFIX)}
    nodes = sorted(start)
    points = [(ORIGIN, bits, decided(start, bench.vdd))]
    states = [lambda: start]
    legs = {}
    for name, (first, last) in ranges.items():
        bits = LEGS[name][1]
        leg = run_leg(bench, root, name, leg_state(bench, root, points, states, name, first, bits), nodes, step,
                      first, last)
        columns = [decisions(leg.values, leg.nodes, b, bench.vdd) for b in sorted(DECISIONS)]
        for index, temp in enumerate(leg.temp):
            points.append((float(temp), bits, tuple(int(c[index]) for c in columns)))
            states.append(partial(leg.state, index))
        legs[name] = leg
    return legs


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
        legs = chain(bench, Path.cwd(), {name: LEGS[name][2:] for name in LEGS})
        result = figures(legs)
    except (BenchError, SpiceError, MeasureError) as error:
        print(f"sweep bench failed: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
