import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arbeon.decks import front_end, hold_lines, node_lines, save_lines, without_temp
from arbeon.measure import MeasureError, code_changes, digital_edges, logic_levels, step_at
from arbeon.signoff_env import BenchError, from_environment
from arbeon.spice import SpiceError, run_deck

TARGETS = {0: 35.0, 1: 75.0}
PARAMS = {"ramp": "10u", "start": 0, "cut": 0}
STEADY = dict(PARAMS, start=1)
COLD = -30.0
HOT = 105.0

# RESOLUTION
# The dc runs step STEP = 2.5 C, at about 2 s a point at k_p = 32. Where a run stops at a
# comparator flip, a fine run of FINE = 0.5 C steps covers the last coarse step again, so
# a switching temperature is the last fine point before the change plus half a fine
# step, good to 0.25 C. A trip level is Vb at that last point, up to one fine step (about
# 0.8 mV) short of the trip on each side, so the hysteresis reads low by at most 1.6 mV
# and never high. The Vb step is the jump less the local slope, good to about 0.05 mV.
# Edges and levels count the points: a change undone within one step would not show
# here, which is what the chatter bench is for.
STEP = 2.5
FINE = 0.5

SEGMENTS = 12  # dc runs allowed in one sweep
RETRIES = 6  # transients past one switching point, a step apart, before a sweep gives up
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
# The power-up takes the settle bench's settings. With trapezoidal integration it stalled
# on HBT self-heating at 5 us, slow, -30 C, and with a 1 us maximum step at 65 C, typical.
# A comparator flip with the default trtol stalled with "timestep too small" in the core
# HBTs; trtol = 1 passed.
POWER_UP = "tran 0.2u 80u 60u 0.5u"
GEAR = ".option method=gear"

# A ramp can stall on the self-heating HBTs near zero current. A stalled power-up is run
# again with backward Euler, which ran every vb bench draw, then with a tighter reltol.
POWER_UP_SOLVERS = (GEAR, ".option method=gear maxord=1", ".option method=gear maxord=1 reltol=1e-5")
TIGHT = ".option trtol=1"
RUN_STEP = "0.5u"  # maximum step of a transient past a switching point
PAST = 0.5  # C beyond the estimated switching point at which a transient runs
RUN_TIME = "100u"
LOGIC = (0.3, 0.7)  # dead band of an M bit, fractions of VDDC
HOLD_TOLERANCE = 1e-3  # V between a held node at t = 0 and its .ic value

# A dc run from nodesets at 76 and 80 C, typical, stopped on a singular matrix in an HBT's
# substrate node with the default pivot threshold; 0.1 passed.
PIVOTS = ".option pivrel=0.1"

STOPPED = re.compile(r"too many iterations without convergence|operating point could not be simulated", re.I)
NODE = re.compile(r"^v\((.+)\)$", re.I)
HELD = ("xfe.xcmp35.", "xfe.c35", "xfe.xdown0.", "m0", "xfe.xcmp75.", "xfe.c75", "xfe.xdown1.", "m1")


# RAW FILES
def read_raw(path):
    """Names, kinds and a points x variables array from an ngspice raw file, binary or ASCII."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing {path}")
    blob = path.read_bytes()
    names, kinds = [], []
    count = points = None
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise SpiceError(f"{path}: no data section")
        line = blob[position:end].decode(errors="replace")
        position = end + 1
        key, _, rest = line.partition(":")
        key = key.strip().lower()
        if key == "flags" and "complex" in rest.lower():
            raise SpiceError(f"{path}: complex data")
        if key == "no. variables":
            count = int(rest)
        elif key == "no. points":
            points = int(rest)
        elif key == "variables":
            if count is None:
                raise SpiceError(f"{path}: variables before their count")
            for _ in range(count):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode(errors="replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise SpiceError(f"{path}: bad variable line {fields}")
                names.append(fields[1])
                kinds.append(fields[2])
        elif key in ("binary", "values"):
            break
    if count is None or points is None or len(names) != count:
        raise SpiceError(f"{path}: header incomplete")
    if points < 1:
        raise SpiceError(f"{path}: no points")
    if key == "binary":
        if len(blob) - position < 8 * count * points:
            raise SpiceError(f"{path}: data shorter than {points} points")
        values = np.frombuffer(blob, dtype="<f8", count=count * points, offset=position).reshape(points, count)
    else:
        tokens = blob[position:].split()
        if len(tokens) < (count + 1) * points:
            raise SpiceError(f"{path}: data shorter than {points} points")
        table = np.array(tokens[: (count + 1) * points], dtype=float).reshape(points, count + 1)
        values = table[:, 1:]
    return names, kinds, np.array(values)


def voltage_columns(names, kinds):
    """{node: column} for the node voltages of a raw file, less device-internal nodes."""
    columns = {}
    for column, (name, kind) in enumerate(zip(names, kinds)):
        if kind.lower() != "voltage" or "#" in name:
            continue
        match = NODE.match(name)
        columns[(match.group(1) if match else name).lower()] = column
    if not columns:
        raise SpiceError("no node voltages in the raw file")
    return columns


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


def power_up(bench, root, temp, name, solvers=POWER_UP_SOLVERS):
    """State of every node after a supply ramp from zero at one temperature."""
    for attempt, solver in enumerate(solvers):
        run = f"{name}_{attempt}" if attempt else name
        control = "\n".join(["set filetype=binary", POWER_UP, f"write {run}.raw"])
        try:
            run_deck(deck(bench, root, control, f".temp {temp:g}\n{solver}"), bench.folder, run)
            break
        except SpiceError as error:
            log = bench.folder / f"{run}.log"
            text = str(error) + (log.read_text(errors="replace") if log.is_file() else "")
            if "timestep too small" not in text.lower() or attempt == len(solvers) - 1:
                raise
    names, kinds, values = read_raw(bench.folder / f"{run}.raw")
    columns = voltage_columns(names, kinds)
    started(values[:, columns["vb"]], name)
    if not quiet(values[:, 0], values[:, columns["vb"]]):
        raise SpiceError(f"{name}: Vb still moves at the end of the power-up")
    return {node: float(values[-1, column]) for node, column in columns.items()}


# HELD START
# A power-up at -30 C, typical, stalled with gear and left Vb still moving after 80 us
# with backward Euler once the PTAT's gate lines had grown fourfold. An operating point
# from zero fails at 105 C after minutes of stepping. With the comparator outputs held
# at the level that rising temperature gives, Newton finds the point in seconds; the
# next dc point, APPROACH further on, releases them and starts from the held solution,
# so the comparators keep or leave that state by themselves.
APPROACH = 0.01
HELD_AIDS = "set dyngmin"  # Newton alone met NaN at -30 C
COMPARATOR_OUTPUTS = ("xfe.c35", "xfe.c75")


def expected_bits(temp, targets=TARGETS):
    """Comparator outputs (35 C, 75 C) that rising temperature leaves at temp, as 0 or 1."""
    return tuple(int(temp > targets[bit]) for bit in sorted(targets))


def output_holds(bits, release, strong="1k", open_value="1e15"):
    """Resistors that tie each comparator output to VDD or VSS while temper < release."""
    lines = []
    for node, bit in zip(COMPARATOR_OUTPUTS, bits):
        level = "vdd" if bit else "0"
        name = node.split(".")[-1]
        lines.append(f"rhold_{name} {node} {level} r={{temper < {release:.4f} ? {strong} : {open_value}}}")
    return "\n".join(lines)


def held_start(bench, root, temp, name):
    """State of every node at temp, from an operating point with the comparator outputs held."""
    release = temp - 0.5 * APPROACH
    control = "\n".join(
        [HELD_AIDS, "set filetype=binary", f"dc temp {temp - APPROACH:.4f} {temp:.4f} {APPROACH:.4f}",
         f"write {name}.raw"]
    )
    extra = "\n".join([PIVOTS, output_holds(expected_bits(temp), release)])
    run_deck(deck(bench, root, control, extra, STEADY), bench.folder, name)
    names, kinds, values = read_raw(bench.folder / f"{name}.raw")
    if values.shape[0] != 2:
        raise SpiceError(f"{name}: {values.shape[0]} of 2 points")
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


def count_edges(time, bits, vddc):
    low, high = LOGIC[0] * vddc, LOGIC[1] * vddc
    return sum(digital_edges(time, bit, low, high) for bit in bits)


def past_switch(bench, root, state, temp, name, run_time=RUN_TIME):
    """A transient at temp from a pre-switch state, as (end state, M edges, settled).

    Every node starts held by .ic (no uic) where it was, so the operating point is the
    old state, comparators and M paths included, at the new temperature. From t = 0 the
    circuit is free, and every M edge counts. A run that does not start in the held
    state is void. With only the comparators and M paths held and .nodeset on the rest,
    the operating point at 70.75 C, typical, failed.
    """
    run = f"tran 0.1u {run_time} 0 {RUN_STEP}"
    control = "\n".join([op_aids(temp), "set filetype=binary", run, f"write {name}.raw"])
    extra = "\n".join([f".temp {temp:.4f}", TIGHT, PIVOTS, node_lines(".ic", state), save_lines(state)])
    run_deck(deck(bench, root, control, extra, STEADY), bench.folder, name)

    names, kinds, values = read_raw(bench.folder / f"{name}.raw")
    columns = voltage_columns(names, kinds)
    start = {node: float(values[0, column]) for node, column in columns.items()}
    faults = start_faults(held(state)[0], start, 0.5 * bench.vddc)
    if faults:
        raise SpiceError(f"{name} is void: {faults[0]}")
    time, vb = values[:, 0], values[:, columns["vb"]]
    started(vb, name)
    edges = count_edges(time, [values[:, columns[m]] for m in ("m0", "m1")], bench.vddc)
    end = {node: float(values[-1, column]) for node, column in columns.items()}
    return end, edges, quiet(time, vb)


# A dc run's cost is mostly the point past a comparator flip, where it stops. Newton alone
# first stops there cheaply; a run whose first point Newton cannot reach is run again with
# gmin stepping.
NEWTON = "optran 1 0 0 0 10u 0"


def dc_run(bench, root, state, start, stop, step, name, aids):
    """A dc temp sweep from a state, as (temperatures, {node: column}, values, finished).

    The comparators and M paths are held at the state by resistors for the first point
    only, so that point finds its operating point; an operating point from nodesets alone
    failed at 37, 51, 76 and 80 C, typical. The run ends early at a point that Newton
    cannot reach from the one before.
    """
    fixed, _ = held(state)
    release = f"temper {'<' if step > 0 else '>'} {start + 0.5 * step:.4f}"
    control = "\n".join([aids, "set filetype=binary", f"dc temp {start:.4f} {stop:.4f} {step:.4f}", f"write {name}.raw"])
    extra = "\n".join([PIVOTS, hold_lines(fixed, release), node_lines(".nodeset", state), save_lines(state)])
    finished = True
    try:
        run_deck(deck(bench, root, control, extra), bench.folder, name)
    except SpiceError:
        log = (bench.folder / f"{name}.log").read_text(errors="replace")
        if not STOPPED.search(log):
            raise
        if not (bench.folder / f"{name}.raw").is_file():
            return np.empty(0), {}, np.empty((0, 0)), False
        finished = False
    names, kinds, values = read_raw(bench.folder / f"{name}.raw")
    return values[:, 0], voltage_columns(names, kinds), values, finished


def dc_segment(bench, root, state, start, stop, step, name):
    """A dc run with Newton alone, and again with gmin stepping when it finds no first point."""
    found = dc_run(bench, root, state, start, stop, step, name, NEWTON)
    if found[0].size:
        return found
    return dc_run(bench, root, state, start, stop, step, f"{name}_retry", op_aids(start))


def sweep(bench, root, state, start, stop, step, name, run_time=RUN_TIME, fine=FINE):
    """dc temp sweep from a settled state, each point from the one before.

    Newton cannot follow a comparator flip from one point to the next. Where a run stops,
    a run of fine steps covers the last coarse step again from the last point, and a
    transient PAST beyond the estimated switching point, from the last fine point's
    state, settles the circuit; its end is a point of the sweep, and the next dc run
    starts there. A fine run that ends without a stop was a failed Newton step, and the
    coarse sweep goes on from its end. A dc run that finds no first point is replaced by
    a transient one step on. A transient that does not settle (a comparator that
    chatters) is tried again one step further from the same state; only the first one's
    edges are kept.
    """
    if (stop - start) * step <= 0:
        raise SpiceError(f"{name}: a step of {step} does not lead from {start} to {stop}")
    fine = min(abs(fine), abs(step)) * np.sign(step)
    nodes = sorted(state)
    temps, rows, runs = [], [], []
    here = start
    first = 0

    def keep(part, temp, columns, values):
        if abs(temp[0] - here) > 1e-6:
            raise SpiceError(f"{part}: starts at {temp[0]:g} C, not {here:g} C")
        if sorted(columns) != nodes:
            raise SpiceError(f"{part}: saved nodes differ from the starting state")
        values = values[:, [columns[n] for n in nodes]]
        temps.append(temp[first:])
        rows.append(values[first:])
        return dict(zip(nodes, values[-1]))

    for run in range(SEGMENTS):
        part = f"{name}_{run}"
        temp, columns, values, finished = dc_segment(bench, root, state, here, stop, step, part)
        if temp.size:
            state = keep(part, temp, columns, values)
            if finished:
                return Sweep(np.concatenate(temps), nodes, np.vstack(rows), runs)
            last = float(temp[-1])
            spacing = step
            if fine != step:
                here = float(temp[-1])
                first = 1
                end = float(np.clip(here + step, min(start, stop), max(start, stop)))
                temp, columns, values, finished = dc_segment(bench, root, state, here, end, fine, f"{part}_fine")
                if temp.size:
                    state = keep(f"{part}_fine", temp, columns, values)
                    last = float(temp[-1])
                    spacing = fine
                if finished:
                    here = float(temp[-1])
                    if abs(here - stop) < 1e-6:
                        return Sweep(np.concatenate(temps), nodes, np.vstack(rows), runs)
                    continue
            here = float(np.round(last + np.sign(step) * (0.5 * abs(spacing) + PAST), 6))
        else:
            here = float(np.round(here + step, 6))
            if (stop - here) * step < 0:
                raise SpiceError(f"{part}: no point at the end of the sweep")
        for attempt in range(RETRIES):
            length = run_time if attempt == 0 else RUN_TIME
            end_state, edges, settled = past_switch(bench, root, state, here, f"{part}_past{attempt}", length)
            if attempt == 0:
                runs.append((here, edges))
            if settled:
                break
            here = float(np.round(here + fine, 6))
            if (stop - here) * step < 0:
                raise SpiceError(f"{part}: no settled state before the end of the sweep")
        else:
            raise SpiceError(f"{part}: no settled state in {RETRIES} transients")
        state = end_state
        temps.append(np.array([here]))
        rows.append(np.array([[state[n] for n in nodes]]))
        first = 1
    raise SpiceError(f"{name}: not finished after {SEGMENTS} dc runs")


def table(result):
    return {"temp": result.temp, "vb": result.node("vb"), "m0": result.node("m0"), "m1": result.node("m1")}


# FIGURES
def thermometer(m0, m1, threshold):
    """M - 8 from the two M bits."""
    return logic_levels(m0, threshold) + logic_levels(m1, threshold)


def levels_in_order(codes):
    """How many codes a sweep passes through, when it passes them in order from 0; else 0."""
    sequence = [int(codes[0])]
    for code in codes[1:]:
        if int(code) != sequence[-1]:
            sequence.append(int(code))
    if sequence == list(range(len(sequence))):
        return len(sequence)
    return 0


def switching(temp, vb, bit_levels):
    """(temperature, Vb before, step) for each change of one M bit along a sweep.

    The change lies within one dc step after the last point before it, so the
    temperature is half that step on. The spacing comes from the point before, because
    the point after may be a transient's, off the dc grid.
    """
    found = []
    for index in code_changes(bit_levels):
        spacing = temp[index] - temp[index - 1] if index > 0 else temp[index + 1] - temp[index]
        temperature = temp[index] + 0.5 * spacing
        found.append((float(temperature), float(vb[index]), step_at(temp, vb, index)))
    return found


def analyse(up, down, threshold):
    """Figures from the rising sweep up and the falling sweep down.

    Each is a dict of arrays: temp, vb, m0, m1. threshold is the logic threshold of M.
    """
    for name, data in (("up", up), ("down", down)):
        for key in ("temp", "vb", "m0", "m1"):
            if key not in data:
                raise MeasureError(f"{name} sweep has no {key}")
    if not up["temp"][-1] > up["temp"][0]:
        raise MeasureError("the rising sweep does not rise in temperature")
    if not down["temp"][-1] < down["temp"][0]:
        raise MeasureError("the falling sweep does not fall in temperature")

    figures = {}
    codes_up = thermometer(up["m0"], up["m1"], threshold)
    codes_down = thermometer(down["m0"], down["m1"], threshold)
    figures["m_levels"] = levels_in_order(codes_up)

    steps = []
    ratios = []
    edges_up = 0
    edges_down = 0
    for bit in (0, 1):
        key = f"m{bit}"
        rising = switching(up["temp"], up["vb"], logic_levels(up[key], threshold))
        falling = switching(down["temp"], down["vb"], logic_levels(down[key], threshold))
        edges_up += len(rising)
        edges_down += len(falling)
        steps += [abs(s) for _, _, s in rising + falling]
        target = int(TARGETS[bit])
        figures[f"t{target}_err_c"] = rising[0][0] - target if rising else float("nan")
        if rising and falling:
            figures[f"t{target}_fall_c"] = falling[0][0]
            hysteresis = falling[0][1] - rising[0][1]
            step = max(abs(rising[0][2]), abs(falling[0][2]))
            figures[f"hyst{target}_mv"] = 1000 * hysteresis
            ratios.append(hysteresis / step if step > 0 else float("inf"))
    figures["edges_up"] = edges_up
    figures["edges_down"] = edges_down
    figures["step_mv"] = 1000 * max(steps) if steps else float("nan")
    figures["hyst_ratio"] = min(ratios) if len(ratios) == 2 else float("nan")
    figures["m_final_down"] = int(codes_down[-1])
    return figures


def both_ways(bench, root, step=STEP, run_time=RUN_TIME):
    """Rising and falling sweeps over the whole range.

    The falling sweep starts at the first rising point past the last change of M and
    takes the rising points above it in reverse: past the last switching point there is
    one state only. A dc run from 105 C, typical, found no operating point, and a
    power-up there stalls on HBT self-heating.
    """
    cold = held_start(bench, root, COLD, "start")
    up = sweep(bench, root, cold, COLD, HOT, step, "up", run_time)
    changes = code_changes(thermometer(up.node("m0"), up.node("m1"), 0.5 * bench.vddc))
    if not changes:
        return up, Sweep(up.temp[::-1], up.nodes, up.values[::-1], [])
    start = changes[-1] + 1
    top = slice(len(up.temp) - 1, start, -1)
    down = sweep(bench, root, up.state(start), float(up.temp[start]), COLD, -step, "down", run_time)
    return up, Sweep(
        np.concatenate([up.temp[top], down.temp]), up.nodes, np.vstack([up.values[top], down.values]), down.runs
    )


def main():
    try:
        bench = from_environment()
        up, down = both_ways(bench, Path.cwd())
        figures = analyse(table(up), table(down), 0.5 * bench.vddc)
    except (BenchError, SpiceError, MeasureError) as error:
        print(f"sweep bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"transients = {len(up.runs) + len(down.runs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
