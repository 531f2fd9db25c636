import sys
from pathlib import Path

from arbeon.measure import MeasureError, code_changes, logic_levels
from arbeon.signoff_env import BenchError, from_environment
from arbeon.spice import SpiceError
from arbeon.sweep import PAST, both_ways, past_switch

RUN_TIME = "200u"


def pre_switch(temp, bit_voltage, threshold):
    """Index of the last point before the first change of one M bit, and the switching temperature.

    As in the sweep figures, the change lies within one grid step after that point.
    """
    changes = code_changes(logic_levels(bit_voltage, threshold))
    if not changes:
        raise MeasureError("the M bit never changes along the sweep")
    index = changes[0]
    spacing = temp[index] - temp[index - 1] if index > 0 else temp[index + 1] - temp[index]
    return index, float(temp[index] + 0.5 * spacing)


def match_run(runs, temp):
    """The run of the sweep at temp, if there is one, as an index into runs."""
    for index, (run_temp, _) in enumerate(runs):
        if abs(run_temp - temp) < 1e-6:
            return index
    return None


def extra_edges(cases, others):
    """abs(edges - 1) over the switching points, plus every edge of a run at no switching point."""
    if len(cases) != 4:
        raise MeasureError(f"expected four switching points, found {len(cases)}")
    return sum(abs(edges - 1) for edges in cases.values()) + sum(others)


def switch_cases(bench, root, up, down):
    """M edges at each switching point, {name: (temperature, edges)}, and those of other runs.

    A sweep's own transient past a switching point serves where there is one; a switch
    that a dc run crossed by itself gets its own transient from the point before it.
    """
    threshold = 0.5 * bench.vddc
    cases = {}
    others = []
    for direction, result, sign in (("up", up, 1), ("down", down, -1)):
        used = set()
        for bit in (0, 1):
            name = f"m{bit}_{direction}"
            index, switch = pre_switch(result.temp, result.node(f"m{bit}"), threshold)
            temp = switch + sign * PAST
            found = match_run(result.runs, temp)
            if found is None:
                _, edges, _ = past_switch(bench, root, result.state(index), temp, name, RUN_TIME)
            else:
                used.add(found)
                edges = result.runs[found][1]
            cases[name] = (temp, edges)
        others += [edges for index, (_, edges) in enumerate(result.runs) if index not in used]
    return cases, others


def main():
    try:
        bench = from_environment()
        root = Path.cwd()
        up, down = both_ways(bench, root, run_time=RUN_TIME)
        cases, others = switch_cases(bench, root, up, down)
        extra = extra_edges({name: edges for name, (_, edges) in cases.items()}, others)
    except (BenchError, SpiceError, MeasureError) as error:
        print(f"chatter bench failed: {error}", file=sys.stderr)
        return 1
    for name, (temp, edges) in cases.items():
        print(f"temp_{name} = {temp:.2f}")
        print(f"edges_{name} = {edges}")
    print(f"extra_edges = {extra}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
