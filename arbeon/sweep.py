import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arbeon.decks import front_end, node_lines, save_lines, without_temp
from arbeon.measure import MeasureError, code_changes, logic_levels, step_at
from arbeon.signoff_env import BenchError, from_environment
from arbeon.spice import SpiceError, run_deck

TARGETS = {0: 35.0, 1: 75.0}
PARAMS = {"ramp": "10u", "start": 0, "cut": 0}
STEADY = dict(PARAMS, start=1)
COLD = -30.0
HOT = 105.0

# RESOLUTION
# At STEP = 0.5 C a switching temperature is the midpoint of the two points around the
# change, so it is good to 0.25 C. A trip level is read at the last point before the
# change, which lies up to one step, about 0.8 mV of Vb, short of the trip on each side,
# so the hysteresis reads low by at most 1.6 mV and never high. The Vb step is the jump
# less the local slope, good to about 0.05 mV. Edges and levels are exact counts of the
# points; a change and its undoing within one step would not be seen.
STEP = 0.5

SEGMENTS = 8  # dc runs allowed in one sweep
VB_RANGE = (0.3, 0.95)
SETTLED = 20e-6  # Vb movement over the saved end of a transient, V

# OPERATING POINTS
# Newton alone fails above about 21 C on the core's dummy HBTs, whose every terminal sits
# at VSS: the kit's self-heating model meets NaN at zero power. Above NEWTON_LIMIT an
# operating point therefore goes straight to dynamic gmin stepping, which takes about
# 15 s. Source stepping, true gmin stepping and the transient op stay off: they ran for
# minutes on a failed point and could leave a comparator in either state.
NEWTON_LIMIT = 20.0


def op_aids(temp):
    newton = 0 if temp > NEWTON_LIMIT else 1
    return f"set dyngmin\noptran {newton} 1 0 0 10u 0"


# TRANSIENTS
# A supply ramp with a 1 us maximum step stalled at 65 C, typical, on HBT self-heating.
# A comparator flip with the default trtol stalled with "timestep too small" in the core
# HBTs; trtol = 1 passed.
POWER_UP = "tran 0.5u 80u 60u 0.5u"
BRIDGE = "tran 0.5u 100u 80u 1u"
TIGHT = ".option trtol=1"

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


def end_state(path):
    """{node: volts} at the last point of a raw file."""
    names, kinds, values = read_raw(path)
    return {node: float(values[-1, column]) for node, column in voltage_columns(names, kinds).items()}


# SIMULATION STEPS
@dataclass
class Sweep:
    temp: np.ndarray
    nodes: list
    values: np.ndarray
    bridged: list

    def node(self, name):
        return self.values[:, self.nodes.index(name)]

    def state(self, index):
        return dict(zip(self.nodes, (float(v) for v in self.values[index])))


def deck(bench, root, control, extra, params=PARAMS):
    return front_end(without_temp(bench.header), bench.netlist, root, params, control, extra)


def settled(path, name):
    """End state of a transient whose saved window must show Vb at rest."""
    names, kinds, values = read_raw(path)
    columns = voltage_columns(names, kinds)
    if "vb" not in columns:
        raise SpiceError(f"{name}: no Vb saved")
    vb = values[:, columns["vb"]]
    if not VB_RANGE[0] < vb[-1] < VB_RANGE[1]:
        raise SpiceError(f"{name}: Vb = {vb[-1]:.4f} V, the front end did not start")
    if np.ptp(vb) > SETTLED:
        raise SpiceError(f"{name}: Vb still moved {1e6 * np.ptp(vb):.1f} uV at the end")
    return {node: float(values[-1, column]) for node, column in columns.items()}


def power_up(bench, root, temp, name):
    """State of every node after a supply ramp from zero at one temperature."""
    control = "\n".join(["set filetype=binary", POWER_UP, f"write {name}.raw"])
    run_deck(deck(bench, root, control, f".temp {temp:g}"), bench.folder, name)
    return settled(bench.folder / f"{name}.raw", name)


def held(state, prefixes=HELD):
    """The part of a state on the comparators and M paths, and the rest."""
    inside = {n: v for n, v in state.items() if any(n == p or (p.endswith(".") and n.startswith(p)) for p in prefixes)}
    return inside, {n: v for n, v in state.items() if n not in inside}


def bridge(bench, root, state, temp, name):
    """Let the circuit leave a state at a new temperature.

    A transient starts with the comparators and M paths held by .ic where they were, and
    the rest set by .nodeset, so its operating point is the old decision at the new
    temperature; from t = 0 the circuit settles on its own.
    """
    control = "\n".join([op_aids(temp), "set filetype=binary", BRIDGE, f"write {name}.raw"])
    fixed, rest = held(state)
    extra = "\n".join([f".temp {temp:.4f}", TIGHT, node_lines(".ic", fixed), node_lines(".nodeset", rest), save_lines(state)])
    run_deck(deck(bench, root, control, extra, STEADY), bench.folder, name)
    return settled(bench.folder / f"{name}.raw", name)


def dc_segment(bench, root, state, start, stop, step, name):
    """A dc temp sweep from a nodeset state; it ends early at a point that does not converge."""
    control = "\n".join(
        [op_aids(start), "set filetype=binary", f"dc temp {start:.4f} {stop:.4f} {step:.4f}", f"write {name}.raw"]
    )
    extra = "\n".join([node_lines(".nodeset", state), save_lines(state)])
    try:
        run_deck(deck(bench, root, control, extra), bench.folder, name)
    except SpiceError:
        log = (bench.folder / f"{name}.log").read_text(errors="replace")
        if not STOPPED.search(log):
            raise
    names, kinds, values = read_raw(bench.folder / f"{name}.raw")
    columns = voltage_columns(names, kinds)
    nodes = sorted(columns)
    return values[:, 0], nodes, values[:, [columns[n] for n in nodes]]


def sweep(bench, root, state, start, stop, step, name):
    """dc temp sweep from state, each point from the one before.

    Where Newton cannot reach the next point from the last one (a comparator flip), a
    transient at that temperature from the last point's state settles the circuit, and
    the sweep goes on from there.
    """
    if (stop - start) * step <= 0:
        raise SpiceError(f"{name}: a step of {step} does not lead from {start} to {stop}")
    temps, rows, bridged = [], [], []
    nodes = None
    here = start
    for segment in range(SEGMENTS):
        part = f"{name}_{segment}"
        temp, part_nodes, values = dc_segment(bench, root, state, here, stop, step, part)
        if abs(temp[0] - here) > 1e-6:
            raise SpiceError(f"{part}: the first point did not converge at {here:g} C")
        if nodes is None:
            nodes = part_nodes
        elif part_nodes != nodes:
            raise SpiceError(f"{part}: saved nodes differ from the first segment")
        temps.append(temp)
        rows.append(values)
        if abs(temp[-1] - stop) < 0.5 * abs(step):
            return Sweep(np.concatenate(temps), nodes, np.vstack(rows), bridged)
        here = float(np.round(temp[-1] + step, 6))
        state = bridge(bench, root, dict(zip(nodes, values[-1])), here, f"{part}_bridge")
        bridged.append(here)
    raise SpiceError(f"{name}: more than {SEGMENTS - 1} points needed a transient")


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
    """(temperature, Vb before, step) for each change of one M bit along a sweep."""
    found = []
    for index in code_changes(bit_levels):
        temperature = 0.5 * (temp[index] + temp[index + 1])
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


def both_ways(bench, root, step=STEP):
    """Rising and falling sweeps over the whole range.

    The falling sweep starts from the rising sweep's state at 105 C: a power-up at
    105 C stalls on HBT self-heating at typical.
    """
    cold = power_up(bench, root, COLD, "power_up")
    up = sweep(bench, root, cold, COLD, HOT, step, "up")
    down = sweep(bench, root, up.state(-1), HOT, COLD, -step, "down")
    return up, down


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
    print(f"bridged = {len(up.bridged) + len(down.bridged)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
