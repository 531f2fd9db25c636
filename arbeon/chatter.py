import sys
from pathlib import Path

import numpy as np

from arbeon.decks import node_lines, save_lines
from arbeon.measure import MeasureError, code_changes, digital_edges, logic_levels
from arbeon.signoff_env import BenchError, from_environment
from arbeon.spice import SpiceError, run_deck
from arbeon.sweep import STEADY, TIGHT, both_ways, deck, held, op_aids, read_raw, voltage_columns

PAST = 0.5  # C beyond the switching point
RUN = "tran 0.1u 200u 0 0.5u"
PATHS = {
    0: ("xfe.xcmp35.", "xfe.c35", "xfe.xdown0.", "m0"),
    1: ("xfe.xcmp75.", "xfe.c75", "xfe.xdown1.", "m1"),
}
HOLD_TOLERANCE = 1e-3  # V between a held node at t = 0 and its .ic value


def pre_switch(temp, bit_voltage, threshold):
    """Index of the last point before the first change of one M bit, and the switching temperature."""
    changes = code_changes(logic_levels(bit_voltage, threshold))
    if not changes:
        raise MeasureError("the M bit never changes along the sweep")
    index = changes[0]
    return index, 0.5 * (float(temp[index]) + float(temp[index + 1]))


def start_faults(held_state, start, threshold):
    """Reasons why a run does not start in the held pre-switch state; empty when it does."""
    faults = []
    for node, value in sorted(held_state.items()):
        if node not in start:
            faults.append(f"{node} not saved")
        elif abs(start[node] - value) > HOLD_TOLERANCE:
            faults.append(f"{node} starts at {start[node]:.4f} V, held at {value:.4f} V")
    for bit in ("m0", "m1"):
        if bit in held_state and (start.get(bit, np.nan) > threshold) != (held_state[bit] > threshold):
            faults.append(f"{bit} does not start at its old level")
    return faults


def count_edges(time, bits, vddc):
    return sum(digital_edges(time, bit, 0.3 * vddc, 0.7 * vddc) for bit in bits)


def case(bench, root, result, bit, rising, name):
    """M edges over 200 us at PAST beyond one switching point, from the pre-switch state."""
    threshold = 0.5 * bench.vddc
    index, switch = pre_switch(result.temp, result.node(f"m{bit}"), threshold)
    temp = switch + PAST if rising else switch - PAST
    state = result.state(index)
    fixed, rest = held(state, PATHS[bit])

    control = "\n".join([op_aids(temp), "set filetype=binary", RUN, f"write {name}.raw"])
    extra = "\n".join(
        [
            f".temp {temp:.4f}",
            TIGHT,
            node_lines(".ic", fixed),
            node_lines(".nodeset", rest),
            save_lines({"vb", "m0", "m1", *fixed}),
        ]
    )
    run_deck(deck(bench, root, control, extra, STEADY), bench.folder, name)

    names, kinds, values = read_raw(bench.folder / f"{name}.raw")
    columns = voltage_columns(names, kinds)
    start = {node: float(values[0, column]) for node, column in columns.items()}
    faults = start_faults(dict(fixed, m0=state["m0"], m1=state["m1"]), start, threshold)
    if faults:
        raise SpiceError(f"{name} is void: {faults[0]}")
    bits = [values[:, columns[m]] for m in ("m0", "m1")]
    return temp, count_edges(values[:, 0], bits, bench.vddc)


def main():
    try:
        bench = from_environment()
        root = Path.cwd()
        up, down = both_ways(bench, root)
        extra = 0
        for bit in (0, 1):
            for rising, result in ((True, up), (False, down)):
                name = f"m{bit}_{'up' if rising else 'down'}"
                temp, edges = case(bench, root, result, bit, rising, name)
                print(f"temp_{name} = {temp:.2f}")
                print(f"edges_{name} = {edges}")
                extra += abs(edges - 1)
    except (BenchError, SpiceError, MeasureError) as error:
        print(f"chatter bench failed: {error}", file=sys.stderr)
        return 1
    print(f"extra_edges = {extra}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
