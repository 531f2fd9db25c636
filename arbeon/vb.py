import sys
from pathlib import Path

from arbeon.decks import PTAT_START, echo, front_end, without_temp
from arbeon.signoff_env import BenchError, from_environment
from arbeon.spice import SpiceError, parse_figures, print_figures, run_first
from arbeon.sweep import DECISIONS, HELD_AIDS, PIVOTS, STEADY, expected_bits, held_walk, output_holds


# DECK
# The held walk of the sweep bench, with the comparator outputs held to the end: a
# power-up cost about 90 s a draw at k_p = 32, and a release at the last point failed for
# a draw whose Vs lay inside the hysteresis band at 27 C. Vb is taken at the M that rising
# temperature gives, which a held M fixes whatever branch each comparator's latch found.
# m_code is the comparators' own decision, for reading beside it.
#
# Every operating point here starts on a NaN at Newton's first iteration and leans on
# dynamic gmin stepping, which has no bound on its steps, and about one draw in 30 ran in
# it for many minutes with either start below while the other start found the same point
# in seconds. Both decks therefore run side by side and the first to finish is taken.
STARTS = {"vb": "", "vb_ptat": PTAT_START}


def deck(bench, root, start=""):
    arguments, _, _ = held_walk(bench.temp)
    control = "\n".join(
        [
            HELD_AIDS,
            f"dc temp {arguments}",
            "let last = length(v(vb)) - 1",
            echo("points", "length(v(vb))"),
            echo("vb_mv", "1000 * v(vb)[last]"),
            echo("vs_mv", "1000 * v(xfe.vs)[last]"),
            echo("decision35_v", f"v({DECISIONS[0]})[last]"),
            echo("decision75_v", f"v({DECISIONS[1]})[last]"),
        ]
    )
    saves = f".save v(vb) v(xfe.vs) v({DECISIONS[0]}) v({DECISIONS[1]})"
    extra = "\n".join([PIVOTS, start, output_holds(expected_bits(bench.temp)), saves])
    return front_end(without_temp(bench.header), bench.netlist, root, STEADY, control, extra)


def figures(printed, temp, vdd):
    """vb_mv, vs_mv and the comparators' own code from what the deck printed at temp."""
    for name in ("points", "vb_mv", "vs_mv", "decision35_v", "decision75_v"):
        if name not in printed:
            raise SpiceError(f"the vb deck printed no {name}")
    points = held_walk(temp)[1]
    if printed["points"] != points:
        raise SpiceError(f"the vb deck reached {printed['points']:g} of {points} points")
    decided = tuple(int(printed[name] < 0.5 * vdd) for name in ("decision35_v", "decision75_v"))
    return {"vb_mv": printed["vb_mv"], "vs_mv": printed["vs_mv"], "m_code": sum(decided)}


def main():
    try:
        bench = from_environment()
        decks = [(name, deck(bench, Path.cwd(), start)) for name, start in STARTS.items()]
        name, log = run_first(decks, bench.folder)
        result = figures(parse_figures(log), bench.temp, bench.vdd)
    except (BenchError, SpiceError) as error:
        print(f"vb bench failed: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    print(f"start = {list(STARTS).index(name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
