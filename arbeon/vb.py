import sys
from pathlib import Path

from arbeon.decks import echo, front_end, without_temp
from arbeon.signoff_env import BenchError, from_environment
from arbeon.spice import SpiceError, parse_figures, print_figures, run_deck
from arbeon.sweep import APPROACH, HELD_AIDS, PIVOTS, STEADY, expected_bits, output_holds


# DECK
# The held start of the sweep bench: a power-up cost about 90 s a draw at k_p = 32.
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
            echo("vs_mv", "1000 * v(xfe.vs)[last]"),
            echo("m0_v", "v(m0)[last]"),
            echo("m1_v", "v(m1)[last]"),
        ]
    )
    extra = "\n".join([PIVOTS, output_holds(expected_bits(temp), release), ".save v(vb) v(xfe.vs) v(m0) v(m1)"])
    return front_end(without_temp(bench.header), bench.netlist, root, STEADY, control, extra)


def figures(printed, vddc):
    """vb_mv, vs_mv and m_code from what the deck printed."""
    for name in ("points", "vb_mv", "vs_mv", "m0_v", "m1_v"):
        if name not in printed:
            raise SpiceError(f"the vb deck printed no {name}")
    if printed["points"] != 2:
        raise SpiceError(f"the vb deck reached {printed['points']:g} of 2 points")
    code = int(printed["m0_v"] > 0.5 * vddc) + int(printed["m1_v"] > 0.5 * vddc)
    return {"vb_mv": printed["vb_mv"], "vs_mv": printed["vs_mv"], "m_code": code}


def main():
    try:
        bench = from_environment()
        log = run_deck(deck(bench, Path.cwd()), bench.folder, "vb")
        result = figures(parse_figures(log), bench.vddc)
    except (BenchError, SpiceError) as error:
        print(f"vb bench failed: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
