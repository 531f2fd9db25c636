import sys
from pathlib import Path

from arbeon.signoff_env import BenchError, from_environment
from arbeon.spice import SpiceError, print_figures
from arbeon.start import first_start, held_op
from arbeon.sweep import DECISIONS, expected_bits


# OPERATING POINT
# The run's first start and Newton from it, both at the draw's temperature with the
# comparator outputs held at the levels that rising temperature gives there. Vb is taken
# at that M, which the held outputs fix whatever branch each comparator's latch finds.
# m_code is the comparators' own decision, for reading beside it.
def figures(point, vdd):
    """vb_mv, vs_mv and the comparators' own code from the operating point's node voltages."""
    for node in ("vb", "xfe.vs", DECISIONS[0], DECISIONS[1]):
        if node not in point:
            raise SpiceError(f"the vb operating point has no {node}")
    decided = tuple(int(point[DECISIONS[bit]] < 0.5 * vdd) for bit in (0, 1))
    return {"vb_mv": 1000 * point["vb"], "vs_mv": 1000 * point["xfe.vs"], "m_code": sum(decided)}


def main():
    try:
        bench = from_environment()
        root = Path.cwd()
        bits = expected_bits(bench.temp)
        state = first_start(bench, root, bench.temp, bits, "start")
        result = figures(held_op(bench, root, state, bench.temp, bits, "vb"), bench.vdd)
    except (BenchError, SpiceError) as error:
        print(f"vb bench failed: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
