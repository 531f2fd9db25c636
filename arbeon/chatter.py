"""Chatter bench: M edges in a transient started from the pre-switch state.

Run by signoff as a command bench (`python3 -m arbeon.chatter`). A temperature sweep finds
the four switching points. For each, the comparator and M path are held by .ic at the state
they had 1 C before the switch, the die is set 0.5 C past it, and every M edge over 200 us
is counted. extra_edges is the sum of abs(edges - 1) over the four cases.
"""

import re
import sys
from pathlib import Path

from arbeon.decks import front_end
from arbeon.measure import MeasureError, digital_edges
from arbeon.signoff_env import BenchError, from_environment
from arbeon.spice import SpiceError, read_wrdata, run_deck
from arbeon.sweep import analyse, load

PAST = 0.5
BEFORE = 1.0
STOP = "200u"
NODE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")
HELD = {0: ("xfe.xcmp35.", "xfe.c35", "xfe.xdown0.", "m0"), 1: ("xfe.xcmp75.", "xfe.c75", "xfe.xdown1.", "m1")}
PARAMS = {"ramp": "10u", "start": 0, "cut": 0}


def sweep_control():
    return "\n".join(
        [
            "dc temp -30 105 0.1",
            "wrdata sweep_up.txt v(vb) v(m0) v(m1)",
            "dc temp 105 -30 -0.1",
            "wrdata sweep_down.txt v(vb) v(m0) v(m1)",
        ]
    )


def held_nodes(log, bit):
    """Node voltages of the comparator and M path of one bit, from a print all listing."""
    prefixes = HELD[bit]
    nodes = {}
    for line in log.splitlines():
        match = NODE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if any(name == p or (p.endswith(".") and name.startswith(p)) for p in prefixes):
            if "#" not in name:
                nodes[name] = float(match.group(2))
    if len(nodes) < 3:
        raise SpiceError(f"found only {len(nodes)} nodes to hold for M bit {bit}")
    return nodes


def case(bench, root, bit, rising, switch_temp):
    name = f"m{bit}_{'up' if rising else 'down'}"
    before = switch_temp - BEFORE if rising else switch_temp + BEFORE
    after = switch_temp + PAST if rising else switch_temp - PAST
    header = re.sub(r"(?m)^\.temp .*$", "", bench.header)

    state_deck = front_end(header, bench.netlist, root, PARAMS, "op\nprint all", f".temp {before:.3f}")
    nodes = held_nodes(run_deck(state_deck, bench.folder, f"{name}_state"), bit)

    held = "\n".join(f".ic v({node})={value:.6g}" for node, value in sorted(nodes.items()))
    control = f"tran 0.1u {STOP} 0 0.2u\nwrdata {name}.txt v(m0) v(m1)"
    log = run_deck(front_end(header, bench.netlist, root, PARAMS, control, f".temp {after:.3f}\n{held}"),
                   bench.folder, name)
    if "source stepping" in log.lower() or "gmin stepping" in log.lower():
        raise SpiceError(f"{name}: the operating point needed stepping, so the held state is void")
    table = read_wrdata(bench.folder / f"{name}.txt", ("m0", "m1"))
    low, high = 0.3 * bench.vddc, 0.7 * bench.vddc
    edges = sum(digital_edges(table["x"], table[key], low, high) for key in ("m0", "m1"))
    return name, edges


def main():
    try:
        bench = from_environment()
        root = Path.cwd()
        header = re.sub(r"(?m)^\.temp .*$", "", bench.header)
        run_deck(front_end(header, bench.netlist, root, PARAMS, sweep_control()), bench.folder, "sweep")
        up, down = load(bench.folder)
        figures = analyse(up, down, 0.5 * bench.vddc)
        points = {
            (0, True): figures["t35_err_c"] + 35.0,
            (1, True): figures["t75_err_c"] + 75.0,
            (0, False): figures.get("t35_fall_c", float("nan")),
            (1, False): figures.get("t75_fall_c", float("nan")),
        }
        extra = 0
        for (bit, rising), temp in points.items():
            if temp != temp:
                raise MeasureError(f"no switching point for M bit {bit}, {'rising' if rising else 'falling'}")
            name, edges = case(bench, root, bit, rising, temp)
            print(f"edges_{name} = {edges}")
            extra += abs(edges - 1)
    except (BenchError, SpiceError, MeasureError) as error:
        print(f"chatter bench failed: {error}", file=sys.stderr)
        return 1
    print(f"extra_edges = {extra}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
