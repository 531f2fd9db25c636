import sys
from pathlib import Path

from arbeon.decks import echo, front_end, without_temp
from arbeon.signoff_env import BenchError, from_environment
from arbeon.spice import SpiceError, parse_figures, print_figures, run_deck
from arbeon.sweep import APPROACH, HELD_AIDS, PIVOTS, STEADY, expected_bits, output_holds

VB_RANGE = (300.0, 950.0)  # mV
IREF_RANGE = (0.5, 50.0)  # uA


# DECK
# The vb bench's held start, with the current that VREF delivers through its 1 kohm.
def deck(bench, root):
    temp = bench.temp
    release = temp - 0.5 * APPROACH
    control = "\n".join(
        [
            HELD_AIDS,
            f"dc temp {temp - APPROACH:.4f} {temp:.4f} {APPROACH:.4f}",
            "let last = length(v(vb)) - 1",
            echo("points", "length(v(vb))"),
            echo("vb_mv", "1000 * v(vb)[last]"),
            echo("iref_ua", "-1e6 * i(vref_src)[last]"),
        ]
    )
    extra = "\n".join([PIVOTS, output_holds(expected_bits(temp), release), ".save v(vb) i(vref_src)"])
    return front_end(without_temp(bench.header), bench.netlist, root, STEADY, control, extra)


def figures(printed):
    """vb_mv and iref_ua from what the deck printed, each within its working range."""
    for name in ("points", "vb_mv", "iref_ua"):
        if name not in printed:
            raise SpiceError(f"the reference deck printed no {name}")
    if printed["points"] != 2:
        raise SpiceError(f"the reference deck reached {printed['points']:g} of 2 points")
    for name, (low, high) in (("vb_mv", VB_RANGE), ("iref_ua", IREF_RANGE)):
        if not low < printed[name] < high:
            raise SpiceError(f"{name} = {printed[name]:g} is outside {low:g} to {high:g}: the front end did not start")
    return {"vb_mv": printed["vb_mv"], "iref_ua": printed["iref_ua"]}


def main():
    try:
        bench = from_environment()
        log = run_deck(deck(bench, Path.cwd()), bench.folder, "reference")
        result = figures(parse_figures(log))
    except (BenchError, SpiceError) as error:
        print(f"reference bench failed: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
