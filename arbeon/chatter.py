import sys
from pathlib import Path

import numpy as np

from arbeon.decks import front_end, save_lines, without_temp
from arbeon.measure import MeasureError, edge_times, waveform
from arbeon.signoff_env import BenchError, from_environment
from arbeon.spice import SpiceError, read_raw, run_deck, voltage_columns
from arbeon.start import VB_RANGE, child_cpu
from arbeon.sweep import LEGS, PARAMS, chain

RUN_TIME = 200e-6

# RESOLUTION
# The switching points come from open-loop legs as in the sweep bench (M held, the
# comparators free, one first start a run), in 1 C steps from LEG_STARTS to LEG_STOPS,
# good to 0.5 C. Each chatter transient starts from the leg's last state before the
# comparator decides otherwise and runs PAST beyond the switching point, so 0 to 1 C past
# the true switch.
# The kick runs sit KICK_BELOW under the switching point and start from the leg's last
# state at or below that temperature. Edges and excursions are read at the transient's
# own time points, at most RUN_STEP apart and crowded at every kick edge.
KICK_BELOW = 1.5
LEG_STEP = 1.0
LEG_STARTS = {"m0_up": 20.0, "m1_up": 40.0, "m1_down": 90.0, "m0_down": 50.0}  # target +-15 C or more
LEG_STOPS = {"m0_up": 45.0, "m1_up": 85.0, "m1_down": 65.0, "m0_down": 25.0}  # target +-10 C

# TRANSIENT STEP
# A largest step of 0.5 us cost about 3 CPU-minutes a 200 us run at k_p = 32; the time
# step control still crowds the points at every flip and kick edge.
RUN_STEP = "2u"

# HELD START
# The operating point of a transient from .ic lines on every saved node cost one to
# three minutes of gmin stepping at k_p = 32, since Newton failed even from the solution,
# while the 200 us after it took seconds. A run therefore skips the operating point
# (uic) and starts from zero, a consistent state: the supplies ramp up over HOLD_RAMP
# while every saved node is driven to its state along the same ramp through HOLD_ON, so
# the devices' internal nodes follow, and the nodes are let go at HOLD over HOLD_EDGE.
# Starting at the state with uic instead left the internal nodes at zero, and a kick run
# stopped at its first step on NaN in an HBT's self-heating. Time in a run is counted
# from the start of the release, where the start state is judged, since a comparator
# node 1 C past its switch moved 1.1 mV within the edge.
HOLD_RAMP = 0.5e-6
HOLD = 2e-6
HOLD_EDGE = 0.1e-6
HOLD_ON = "10"
HOLD_CONTROL = "hold_ctrl"

# CONVERTER KICK
# The converter's discharged 2 pF joins VB once a period: a discharge phase to VSS, then
# a sampling phase onto VB, on non-overlapping gate drives at VDD level through 1 kohm.
# Each kick window is one whole period, discharge phase first.
KICK_PERIOD = 10e-6  # 100 kHz
KICK_EDGE = 10e-9
DISCHARGE = (0.5e-6, 3e-6)  # start in the period, width
SAMPLE = (5e-6, 2e-6)  # start in the period, width
FALLING_KICKS = 5  # at the end of a falling run, after the expected edge
KICK_SETTLE = 20e-6  # kick run's quiet start, while it leaves its state up to 1 C colder
LOAD_LINE = "cvb"
KICK_NETWORK = """\
* CONVERTER KICK IN PLACE OF THE STATIC LOAD
xkickcap kick 0 cap_cmim w=36.5u l=36.5u ; about 2 pF
xkickshare vb kick_share kick 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; near the shortest hv gate, a few kohm on, so 2 pF meets VB within a few ns
xkickreset kick kick_reset 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xkickshare, empties the 2 pF in the 2.5 us discharge phase
vkickshare kick_share_drive 0 pulse(0 {{vdd}} {share_delay:.9g} {edge:.9g} {edge:.9g} {share_width:.9g} {period:.9g})
rkickshare kick_share_drive kick_share 1k
vkickreset kick_reset_drive 0 pulse(0 {{vdd}} {reset_delay:.9g} {edge:.9g} {edge:.9g} {reset_width:.9g} {period:.9g})
rkickreset kick_reset_drive kick_reset 1k
"""

# SOLVER
# A comparator flip with the default trtol stalled with "timestep too small" in the core
# HBTs; trtol = 1 passed. The transients keep the pivot threshold of 0.1 that cleared a
# singular matrix in an HBT's substrate node (the legs use their own).
TIGHT = ".option trtol=1"
PIVOTS = ".option pivrel=0.1"
PAST = 0.5  # C beyond the estimated switching point at which a transient runs
LOGIC = (0.3, 0.7)  # dead band of an M bit, fractions of VDDC
HOLD_TOLERANCE = 1e-3  # V between a held node at t = 0 and its .ic value
SETTLED = 20e-6  # Vb movement over the saved end of a transient, V
HELD = ("xfe.xcmp35.", "xfe.c35", "xfe.xdown0.", "m0", "xfe.xcmp75.", "xfe.c75", "xfe.xdown1.", "m1")


# KICK NETWORK
def kick_starts(first, stop, period=KICK_PERIOD):
    """Start times of the whole kick periods from first that end by stop."""
    if period <= 0 or first < 0:
        raise MeasureError("a kick needs a positive period and a start at or after zero")
    count = int(np.floor((stop - first) / period + 1e-6))
    if count < 1:
        raise MeasureError(f"no whole kick period between {first:g} and {stop:g} s")
    return [first + k * period for k in range(count)]


def kicked_fixture(fixture_text, first):
    """The fixture with its static VB load replaced by the kick network from first on."""
    lines = fixture_text.splitlines()
    hits = [i for i, line in enumerate(lines) if line.split()[:1] == [LOAD_LINE]]
    if len(hits) != 1:
        raise BenchError(f"expected one {LOAD_LINE} line in the fixture, found {len(hits)}")
    network = KICK_NETWORK.format(
        share_delay=first + SAMPLE[0],
        share_width=SAMPLE[1],
        reset_delay=first + DISCHARGE[0],
        reset_width=DISCHARGE[1],
        edge=KICK_EDGE,
        period=KICK_PERIOD,
    )
    lines[hits[0]] = network.rstrip()
    return "\n".join(lines) + "\n"


def comparator_inputs(top_text):
    """{comparator: node} of the node that each comparator watches, as the bench names it.

    The comparator's pins are vdd vss vth vb pbias out, and the watched node is on its vb
    pin. A port of the top cell is read on the fixture's net of the same name, any other
    node inside xfe.
    """
    ports = None
    found = {}
    for line in top_text.splitlines():
        fields = line.split(";")[0].split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 2:
            ports = [f.lower() for f in fields[2:]]
        elif fields[0].lower().startswith("xcmp") and len(fields) == 8 and fields[-1].lower() == "comparator":
            found[fields[0].lower()[4:]] = fields[4].lower()
    if ports is None:
        raise MeasureError("no .subckt line in the top cell")
    if sorted(found) != ["35", "75"]:
        raise MeasureError(f"expected the comparators xcmp35 and xcmp75, found {sorted(found)}")
    return {name: node if node in ports else f"xfe.{node}" for name, node in found.items()}


def hold_network(state, ramp=HOLD_RAMP, hold=HOLD, edge=HOLD_EDGE):
    """A switch and a source for every node of a state: ramped from zero, closed until hold, open after hold + edge."""
    if not state:
        raise ValueError("no nodes to hold")
    if not 0 < ramp < hold or edge <= 0:
        raise ValueError("a hold needs 0 < ramp < hold and a positive edge")
    lines = [
        f".model holdsw sw vt=0.5 vh=0.1 ron={HOLD_ON} roff=1e15",
        f"vholdctrl {HOLD_CONTROL} 0 pwl(0 1 {hold:.9g} 1 {hold + edge:.9g} 0)",
    ]
    for index, (node, value) in enumerate(sorted(state.items())):
        lines.append(f"shold{index} {node} held{index} {HOLD_CONTROL} 0 holdsw")
        lines.append(f"vheld{index} held{index} 0 pwl(0 0 {ramp:.9g} {value:.9g})")
    return "\n".join(lines)


def released(time, values, release):
    """The points from release on, with time counted from it."""
    time = np.asarray(time, dtype=float)
    first = int(np.searchsorted(time, release * (1 - 1e-9)))
    if first >= len(time) or abs(time[first] - release) > 1e-3 * release:
        raise MeasureError(f"no time point at the release, {release:g} s")
    return time[first:] - time[first], values[first:]


# MEASUREMENTS
def m_level(m0, m1, threshold):
    """M at one instant from its two bits."""
    for value in (m0, m1):
        if not np.isfinite(value):
            raise MeasureError("an M bit is not finite")
    return 8 + int(m0 > threshold) + int(m1 > threshold)


def kick_excursion(time, value, starts, period=KICK_PERIOD):
    """Largest deviation of a node from its value just before each kick, within that kick's period.

    The value just before a kick is the last sample at or before its start, so a slow
    drift between kicks does not count.
    """
    time, value = waveform(time, value)
    if not starts:
        raise MeasureError("no kicks to measure")
    largest = 0.0
    for start in starts:
        if not time[0] <= start < time[-1]:
            raise MeasureError(f"a kick at {start:g} s lies outside the waveform")
        before = int(np.searchsorted(time, start, side="right")) - 1
        window = (time >= start) & (time < start + period)
        if not window.any():
            raise MeasureError(f"no samples in the kick at {start:g} s")
        largest = max(largest, float(np.max(np.abs(value[window] - value[before]))))
    return largest


def extra_edges(cases):
    """abs(edges - 1) summed over the four switching points."""
    if len(cases) != 4:
        raise MeasureError(f"expected four switching points, found {len(cases)}")
    return sum(abs(edges - 1) for edges in cases.values())


def kick_figures(runs):
    """Edges summed over the kick runs, and the largest excursion of each comparator input and of both.

    runs maps a run name to (edges, {comparator: excursion in V}).
    """
    if len(runs) != 2:
        raise MeasureError(f"expected two kick runs, found {len(runs)}")
    edges = 0
    largest = {}
    for name, (count, excursions) in runs.items():
        if sorted(excursions) != ["35", "75"]:
            raise MeasureError(f"{name}: expected both comparator inputs, found {sorted(excursions)}")
        if not all(np.isfinite(v) and v >= 0 for v in excursions.values()):
            raise MeasureError(f"{name}: an excursion is not a finite size")
        edges += count
        for comparator, excursion in excursions.items():
            largest[comparator] = max(largest.get(comparator, 0.0), excursion)
    return edges, largest, max(largest.values())


# START STATE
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


def quiet(time, vb, window=20e-6):
    """Whether Vb moves less than SETTLED over the last window."""
    return np.ptp(vb[time >= time[-1] - window]) <= SETTLED


# SIMULATION STEPS
def transient(bench, root, state, temp, name, first=None, saves=None, run_time=RUN_TIME):
    """A transient at temp from a held state, with the kick from first on when first is given.

    Returns time from the release, {node: column} and values. A run that does not start
    in the held state is void.
    """
    saves = set(state) if saves is None else set(saves)
    release = HOLD
    control = "\n".join(["set filetype=binary", f"tran 0.1u {release + run_time:.9g} 0 {RUN_STEP} uic", f"write {name}.raw"])
    cards = "\n".join([f".temp {temp:.4f}", TIGHT, PIVOTS, hold_network(state), save_lines(saves)])
    params = dict(PARAMS, ramp=f"{HOLD_RAMP:.9g}")
    text = front_end(without_temp(bench.header), bench.netlist, root, params, control, cards)
    if first is not None:
        fixture = root / "benches" / "fixture.spice"
        kicked = bench.folder / f"{name}_fixture.spice"
        kicked.write_text(kicked_fixture(fixture.read_text(), release + first))
        include = f".include {fixture}"
        if text.count(include) != 1:
            raise BenchError("the deck does not include the fixture once")
        text = text.replace(include, f".include {kicked}")
    before = child_cpu()
    run_deck(text, bench.folder, name)
    print(f"{name}: transient at {temp:g} C took {child_cpu() - before:.1f} CPU-s", file=sys.stderr)

    names, kinds, values = read_raw(bench.folder / f"{name}.raw")
    columns = voltage_columns(names, kinds)
    time, values = released(values[:, 0], values, release)
    start = {node: float(values[0, column]) for node, column in columns.items()}
    faults = start_faults(held(state)[0], start, 0.5 * bench.vddc)
    if faults:
        raise SpiceError(f"{name} is void: {faults[0]}")
    vb = values[-1, columns["vb"]]
    if not VB_RANGE[0] < vb < VB_RANGE[1]:
        raise SpiceError(f"{name}: Vb = {vb:.4f} V at the end, the front end is not up")
    return time, columns, values


def m_edges(time, columns, values, vddc):
    """Times of every M edge in a run, both bits together, in order."""
    low, high = LOGIC[0] * vddc, LOGIC[1] * vddc
    return sorted(t for m in ("m0", "m1") for t in edge_times(time, values[:, columns[m]], low, high))


def switch_run(bench, root, state, temp, name, first=None):
    """M edges of a chatter transient, its end state and whether it settled.

    With kicks, the expected edge must come before them, and the end is the last point
    before the first kick, where Vb is judged for settling.
    """
    time, columns, values = transient(bench, root, state, temp, f"{name}_switch", first)
    edges = m_edges(time, columns, values, bench.vddc)
    last = len(time) - 1
    if first is not None:
        if not (edges and edges[0] < first):
            raise MeasureError(f"{name}: no M edge before the kicks start at {first * 1e6:g} us")
        last = int(np.searchsorted(time, first, side="right")) - 1
    end = {node: float(values[last, column]) for node, column in columns.items()}
    return end, len(edges), quiet(time[: last + 1], values[: last + 1, columns["vb"]])


def found_legs(bench, root):
    """The four legs over LEG_STARTS to LEG_STOPS, each of which must find its switching point."""
    legs = chain(bench, root, {name: (LEG_STARTS[name], LEG_STOPS[name]) for name in LEGS}, step=LEG_STEP)
    for name, leg in legs.items():
        if not np.isfinite(leg.trip):
            raise MeasureError(f"{name}: the comparator never switches between {LEG_STARTS[name]:g} and "
                               f"{LEG_STOPS[name]:g} C")
    return legs


def kick_run(bench, root, fine, switch, bit, inputs, name):
    """Kicks from the lower M level KICK_BELOW under a rising switch: (M at 0, edges, excursions in V)."""
    target = float(np.round(switch - KICK_BELOW, 6))
    below = [i for i, t in enumerate(fine.temp) if t <= target + 1e-6]
    if not below:
        raise MeasureError(f"{name}: no state at or below {target:g} C in the leg")
    state = fine.state(below[-1])
    threshold = 0.5 * bench.vddc
    lower = 8 + bit
    if m_level(state["m0"], state["m1"], threshold) != lower:
        raise MeasureError(f"{name}: the state at {fine.temp[below[-1]]:g} C is not at M = {lower}")

    saves = set(held(state)[0]) | {"vb"} | set(inputs.values())
    run_time = KICK_SETTLE + RUN_TIME
    time, columns, values = transient(bench, root, state, target, name, KICK_SETTLE, saves, run_time)
    at_start = m_level(values[0, columns["m0"]], values[0, columns["m1"]], threshold)
    print(f"kick_m{bit}_temp = {target:.2f}")
    print(f"kick_m{bit}_m_start = {at_start}")
    if at_start != lower:
        raise MeasureError(f"{name} is void: M = {at_start} at t = 0, not the lower level {lower}")

    edges = len(m_edges(time, columns, values, bench.vddc))
    starts = kick_starts(KICK_SETTLE, time[-1])
    excursions = {c: kick_excursion(time, values[:, columns[node]], starts) for c, node in inputs.items()}
    return at_start, edges, excursions


# BENCH
def main():
    try:
        bench = from_environment()
        root = Path.cwd()
        inputs = comparator_inputs((root / "cells" / "arbeon_fe.spice").read_text())
        legs = found_legs(bench, root)
        cases = {}
        kicks = {}
        falling_first = RUN_TIME - FALLING_KICKS * KICK_PERIOD

        for bit in (0, 1):
            name = f"m{bit}_up"
            leg = legs[name]
            temp = leg.trip + PAST
            _, edges, _ = switch_run(bench, root, leg.state(leg.last), temp, name)
            cases[name] = (leg.trip, temp, edges)
            _, count, excursions = kick_run(bench, root, leg, leg.trip, bit, inputs, f"kick_m{bit}")
            kicks[f"kick_m{bit}"] = (count, excursions)

        for bit in (1, 0):
            name = f"m{bit}_down"
            leg = legs[name]
            temp = leg.trip - PAST
            _, edges, _ = switch_run(bench, root, leg.state(leg.last), temp, name, first=falling_first)
            cases[name] = (leg.trip, temp, edges)

        extra = extra_edges({name: edges for name, (_, _, edges) in cases.items()})
        kick_edges, largest, excursion = kick_figures(kicks)
    except (BenchError, SpiceError, MeasureError) as error:
        print(f"chatter bench failed: {error}", file=sys.stderr)
        return 1

    for name, (switch, temp, edges) in cases.items():
        print(f"switch_{name} = {switch:.2f}")
        print(f"temp_{name} = {temp:.2f}")
        print(f"edges_{name} = {edges}")
    print(f"extra_edges = {extra}")
    for name, (count, excursions) in kicks.items():
        print(f"{name}_edges = {count}")
        for comparator, value in excursions.items():
            print(f"{name}_excursion_{comparator}_mv = {1000 * value:.4f}")
    for comparator, value in largest.items():
        print(f"kick_excursion_{comparator}_mv = {1000 * value:.4f}")
    print(f"kick_edges = {kick_edges}")
    print(f"kick_excursion_mv = {1000 * excursion:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
