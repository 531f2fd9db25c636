"""Operating points of the whole front end: one bounded first start a run, then Newton from it."""

import math
import resource
import sys
from pathlib import Path

from arbeon.decks import front_end, save_lines, without_temp
from arbeon.spice import SpiceError, read_raw, run_deck, voltage_columns

STEADY = {"ramp": "10u", "start": 1, "cut": 0}
COMPARATOR_OUTPUTS = ("xfe.c35", "xfe.c75")
VB_RANGE = (0.3, 0.95)

# FIRST START
# An operating point from ngspice's own junction guesses starts on NaN in the HBT
# self-heating, and a plain power-up spends most of its time while the PTAT loop crawls
# through near-zero currents (about 50 CPU-s for 60 us at k_p = 32). The first start
# therefore ramps the supplies in RAMP with uic while the bias lines, Vb and Vs are driven
# along to about their working levels through 10 ohm switches, which open at RELEASE, and
# holds the comparator outputs through 1 kohm. The loop lands within a few mV of its
# solution by STOP. Newton from that state makes the solution, so the transient needs
# little accuracy of its own: reltol 1e-3 with backward Euler, about 10 CPU-s at k_p = 32.
# Second-order gear and the trapezoidal rule cost half that, but stopped with "timestep too
# small" on Qb at slow, 27 C and at 105 C. A comparator still flipping at STOP (its input
# recovering from the start-up's dip) made Newton fail, so such a start fails plainly.
RAMP = 0.5e-6
RELEASE = 2e-6
RELEASE_EDGE = 0.1e-6
STOP = 30e-6
SETTLE_WINDOW = 2e-6
SETTLED = 0.2  # V, largest move of any node over SETTLE_WINDOW: a comparator caught mid-flip
START_OPTIONS = ".option reltol=1e-3 method=gear maxord=1"
START_PREFIX = "start_"
VB_27 = 0.617  # V, Vb and Vs at 27 C, typical
VB_SLOPE = -1.6e-3  # V/C
BIAS_LEVELS = {
    "xfe.pbias": "vdd-1.05",
    "xfe.nbias": "0.645",
    "xfe.nsteer": "1.46",
    "xfe.vd": "0.513",
    "xfe.xptat.ngate": "1.46",
    "xfe.xptat.pcas": "vdd-1.27",
    "xfe.xqd.sum": "vdd-0.92",
}

# NEWTON FROM A KNOWN SOLUTION
# Every other point of a run starts from a solution found earlier in the same run: each
# npn13G2 starts with its junctions at zero (off) and every node but the devices' own is
# set near its value (.nodeset), so plain Newton converges in 14 to 50 iterations. The
# limits are counts: itl1 for the first point, itl2 for each further dc point, and no
# gmin or source stepping or transient operating point after a failure, so a point that
# does not converge fails within seconds with ngspice's own message.
NEWTON_OPTIONS = ".option reltol=1e-4 itl1=200 itl2=100"
NEWTON_CONTROL = "optran 1 0 0 0 10u 0"
HBT_MODEL = "npn13g2"
HBT_DEVICE = "qnpn13g2"
TOP_INSTANCE = "xfe"
TOP_CELL = "arbeon_fe"


# HBT INSTANCES
def subcircuits(text):
    """{subcircuit: [(instance, its subcircuit or model)]} of a SPICE netlist, in lower case."""
    cells = {}
    current = None
    for line in text.lower().splitlines():
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt" and len(fields) > 1:
            current = cells.setdefault(fields[1], [])
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0].startswith("x"):
            names = [f for f in fields[1:] if "=" not in f]
            if names:
                current.append((fields[0], names[-1]))
    return cells


def hbt_paths(text, top=TOP_CELL, prefix=TOP_INSTANCE):
    """Hierarchical paths of every npn13G2 instance below the top cell."""
    cells = subcircuits(text)
    if top not in cells:
        raise SpiceError(f"no subcircuit {top} in the netlist")
    paths = []

    def walk(cell, path, depth):
        if depth > 20:
            raise SpiceError(f"subcircuit {cell} nests too deep")
        for instance, target in cells[cell]:
            if target == HBT_MODEL:
                paths.append(f"{path}.{instance}")
            elif target in cells:
                walk(target, f"{path}.{instance}", depth + 1)

    walk(top, prefix, 0)
    return paths


def off_lines(paths):
    """One alter line a path that starts its npn13G2 with the junctions at zero."""
    if not paths:
        raise SpiceError("no npn13G2 instance to start off")
    return "\n".join(f"alter @q.{path}.{HBT_DEVICE}[off] = 1" for path in paths)


def netlist_text(bench, root):
    """The cells as simulated (signoff's netlist) and the top cell, as one text."""
    return Path(bench.netlist).read_text() + "\n" + (Path(root) / "cells" / "arbeon_fe.spice").read_text()


# STATES
def nodesets(state, paths):
    """.nodeset lines for every node of a state except the HBTs' own and the start network's."""
    inside = tuple(f"{path}." for path in paths)
    lines = [
        f".nodeset v({node})={value:.9g}"
        for node, value in sorted(state.items())
        if not node.startswith(inside) and not node.startswith(START_PREFIX)
    ]
    if not lines:
        raise SpiceError("no nodes to set")
    return "\n".join(lines)


def output_holds(bits, release=None, strong="1k", open_value="1e15"):
    """Resistors that tie each comparator output to VDD or VSS while temper < release, or always."""
    lines = []
    for node, bit in zip(COMPARATOR_OUTPUTS, bits):
        level = "vdd" if bit else "0"
        name = node.split(".")[-1]
        value = strong if release is None else f"{{temper < {release:.4f} ? {strong} : {open_value}}}"
        lines.append(f"rhold_{name} {node} {level} r={value}")
    return "\n".join(lines)


def last_state(path):
    """{node: volts} at the last point of a raw file."""
    names, kinds, values = read_raw(path)
    return {node: float(values[-1, column]) for node, column in voltage_columns(names, kinds).items()}


def started(state, name):
    vb = state.get("vb")
    if vb is None or not VB_RANGE[0] < vb < VB_RANGE[1]:
        raise SpiceError(f"{name}: Vb = {vb} V, the front end did not start")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# FIRST START
def start_levels(temp):
    """The bias lines, Vb and Vs near their working levels at temp."""
    vbe = f"{VB_27 + VB_SLOPE * (temp - 27.0):.4f}"
    return dict(BIAS_LEVELS, vb=vbe, **{"xfe.vs": vbe})


def start_network(levels, ramp=RAMP, release=RELEASE, edge=RELEASE_EDGE):
    """Switches that drive each node along the supply ramp to its level until release."""
    control = f"{START_PREFIX}ctrl"
    lines = [
        f".model {START_PREFIX}sw sw vt=0.5 vh=0.1 ron=10 roff=1e15",
        f"v{START_PREFIX}ctrl {control} 0 pwl(0 1 {release:.9g} 1 {release + edge:.9g} 0)",
    ]
    for index, (node, level) in enumerate(sorted(levels.items())):
        held = f"{START_PREFIX}{index}"
        lines.append(f"s{START_PREFIX}{index} {node} {held} {control} 0 {START_PREFIX}sw")
        lines.append(f"v{START_PREFIX}{index} {held} 0 pwl(0 0 {ramp:.9g} {{{level}}})")
    return "\n".join(lines)


def transient_start(bench, root, temp, bits, name, network, header=None, params=None, options=START_OPTIONS):
    """State of every node at STOP of a uic run from zero with network and the outputs held at bits."""
    header = without_temp(bench.header if header is None else header)
    params = dict(STEADY if params is None else params, start=0, ramp=f"{RAMP:.9g}")
    raw = f"{name}.raw"
    control = "\n".join(["set filetype=binary", f"tran 0.1u {STOP:.9g} {STOP - SETTLE_WINDOW:.9g} 1u uic", f"write {raw}"])
    extra = "\n".join([f".temp {temp:.4f}", options, network, output_holds(bits)])
    before = child_cpu()
    run_deck(front_end(header, bench.netlist, root, params, control, extra), bench.folder, name)
    cpu = child_cpu() - before
    names, kinds, values = read_raw(Path(bench.folder) / raw)
    columns = voltage_columns(names, kinds)
    moving = sorted(columns, key=lambda node: -abs(values[-1, columns[node]] - values[0, columns[node]]))[0]
    move = abs(values[-1, columns[moving]] - values[0, columns[moving]])
    if values.shape[0] < 2 or move > SETTLED:
        raise SpiceError(f"{name}: {moving} still moves by {1000 * move:.0f} mV over the last {1e6 * SETTLE_WINDOW:g} us")
    state = {node: float(values[-1, column]) for node, column in columns.items()}
    started(state, name)
    return state, cpu


def first_start(bench, root, temp, bits, name, header=None, params=None, options=START_OPTIONS):
    """State of every node at temp from the run's one first start, with the outputs held at bits."""
    state, cpu = transient_start(bench, root, temp, bits, name, start_network(start_levels(temp)), header, params, options)
    print(f"{name}: first start at {temp:g} C took {cpu:.1f} CPU-s", file=sys.stderr)
    return state


# MOVING A STATE
# Newton from a solution fails where a logic level must change (CUT set, an M bit held
# at its other level): some twenty nodes move by a whole supply. Such a point starts from
# a short run from the old state instead: every analog node is driven to its old value
# along the supply ramp through 10 ohm switches, while the nodes at a rail and the
# comparator outputs are left to the new conditions from the start, and the switches
# open at RELEASE, so only analog nodes move at the release. Holding the logic nodes too
# stopped a move from M = 10 to 8 at slow, 105 C, with "timestep too small" on Qb at the
# release. Newton then starts from the end state.
RAIL_BAND = 0.05  # V


def analog_levels(state, rails, paths):
    """The nodes of a state that sit off every rail, outside the HBTs and the held outputs."""
    inside = tuple(f"{path}." for path in paths)
    return {
        node: f"{value:.9g}"
        for node, value in state.items()
        if not node.startswith((START_PREFIX,) + inside)
        and node not in COMPARATOR_OUTPUTS
        and min(abs(value - rail) for rail in rails) >= RAIL_BAND
    }


def moved_state(bench, root, state, temp, bits, name, header=None, params=None, paths=None):
    """State at temp after the conditions change from those of state (see above)."""
    paths = hbt_paths(netlist_text(bench, root)) if paths is None else paths
    levels = analog_levels(state, (0.0, bench.vdd, bench.vddc), paths)
    moved, cpu = transient_start(bench, root, temp, bits, name, start_network(levels), header, params)
    print(f"{name}: moved state at {temp:g} C took {cpu:.1f} CPU-s", file=sys.stderr)
    return moved


# NEWTON
def newton_deck(bench, root, state, analysis, extra="", header=None, params=None, paths=None):
    """A deck whose first point is Newton from state; analysis is its .control lines."""
    header = without_temp(bench.header if header is None else header)
    paths = hbt_paths(netlist_text(bench, root)) if paths is None else paths
    control = "\n".join([NEWTON_CONTROL, off_lines(paths), analysis])
    cards = "\n".join([NEWTON_OPTIONS, nodesets(state, paths), extra])
    return front_end(header, bench.netlist, root, STEADY if params is None else params, control, cards)


def held_op(bench, root, state, temp, bits, name, header=None, params=None, paths=None):
    """The operating point at temp with the outputs held at bits, Newton from state; its state."""
    raw = f"{name}.raw"
    analysis = "\n".join(["set filetype=binary", "op", f"write {raw}"])
    extra = "\n".join([f".temp {temp:.4f}", output_holds(bits)])
    run_deck(newton_deck(bench, root, state, analysis, extra, header, params, paths), bench.folder, name)
    result = last_state(Path(bench.folder) / raw)
    started(result, name)
    return result



def held_sweep(bench, root, state, first, last, step, bits, name, nodes=None, extra="", header=None, params=None,
               paths=None, release=None):
    """A dc temp run from first to last with the outputs held at bits, Newton from state at its first point.

    Returns the temperatures, {node: column} and the values; every node is saved unless nodes are given. With
    release, the holds open once temper reaches it (see output_holds), so the comparators decide from there on.
    """
    if step == 0 or (last - first) * step < 0:
        raise SpiceError(f"{name}: a step of {step:g} C does not lead from {first:g} to {last:g} C")
    raw = f"{name}.raw"
    analysis = "\n".join(["set filetype=binary", f"dc temp {first:.4f} {last:.4f} {step:.4f}", f"write {raw}"])
    cards = [output_holds(bits, release), extra]
    if nodes:
        cards.append(save_lines(nodes))
    run_deck(newton_deck(bench, root, state, analysis, "\n".join(cards), header, params, paths), bench.folder, name)
    names, kinds, values = read_raw(Path(bench.folder) / raw)
    expected = int(round((last - first) / step)) + 1
    if values.shape[0] != expected:
        raise SpiceError(f"{name}: {values.shape[0]} of {expected} points")
    columns = voltage_columns(names, kinds)
    missing = sorted(set(nodes or ()) - set(columns))
    if missing:
        raise SpiceError(f"{name}: {missing[0]} not saved")
    return values[:, 0], columns, values


# WALKS
# Newton from a held solution converged for steps of 10 C from -30 to 105 C; single held
# steps above 10 C were hit-and-miss, so a walk takes equal steps of WALK_STEP or less.
WALK_STEP = 10.0


def walk_steps(origin, target, largest=WALK_STEP):
    """First, last and step of a dc temp run from origin to target in equal steps no larger than largest."""
    span = target - origin
    if abs(span) < 1e-6:
        return origin, target, 1.0
    count = math.ceil(abs(span) / largest - 1e-9)
    return origin, target, span / count


def walk(bench, root, state, origin, target, bits, name, header=None, params=None, paths=None):
    """The state at target, walked from state at origin with the outputs held at bits."""
    first, last, step = walk_steps(origin, target)
    if first == last:
        return held_op(bench, root, state, target, bits, name, header, params, paths)
    _, columns, values = held_sweep(bench, root, state, first, last, step, bits, name, None, "", header, params, paths)
    result = {node: float(values[-1, column]) for node, column in columns.items()}
    started(result, name)
    return result
