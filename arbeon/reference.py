import sys
from pathlib import Path

import numpy as np

from arbeon.decks import PTAT_START, echo, front_end, save_lines, without_temp
from arbeon.measure import MeasureError, spread_ratio
from arbeon.signoff_env import CARDS, BenchError, from_environment, with_hbt_card
from arbeon.spice import SpiceError, parse_figures, print_figures, run_deck
from arbeon.sweep import (APPROACH, COLD, FOLD_ITERATIONS, HELD_AIDS, HOT, PIVOTS, STEADY, expected_bits,
                          output_holds, read_raw, voltage_columns)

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


# CARDS
# Vb(T) with M held at each level, and with Qd cut out, at the three HBT cards. The
# comparator outputs are held as in the sweep bench's legs, so no dc point follows the
# M loop. With CUT set M does not matter, so one run serves.
CARD_STEP = 5.0
HELD = {8: (0, 0), 9: (1, 0), 10: (1, 1)}
CARD_FILE = "cards.csv"


def card_deck(bench, root, card, cut, bits, name):
    control = "\n".join([HELD_AIDS, "set filetype=binary", f"dc temp {COLD:.4f} {HOT:.4f} {CARD_STEP:.4f}",
                         f"write {name}.raw"])
    extra = "\n".join([PIVOTS, FOLD_ITERATIONS, PTAT_START, output_holds(bits), save_lines(["vb"])])
    header = with_hbt_card(without_temp(bench.header), card)
    return front_end(header, bench.netlist, root, dict(STEADY, cut=cut), control, extra)


def card_curve(bench, root, card, cut, level):
    """Temperatures and Vb of one held run from COLD to HOT."""
    name = f"{card}_cut{cut}_m{level}"
    run_deck(card_deck(bench, root, card, cut, HELD[level], name), bench.folder, name)
    names, kinds, values = read_raw(bench.folder / f"{name}.raw")
    expected = int(round((HOT - COLD) / CARD_STEP)) + 1
    if values.shape[0] != expected:
        raise SpiceError(f"{name}: {values.shape[0]} of {expected} points")
    vb = values[:, voltage_columns(names, kinds)["vb"]]
    if not np.all((vb > VB_RANGE[0] / 1000) & (vb < VB_RANGE[1] / 1000)):
        raise SpiceError(f"{name}: Vb left {VB_RANGE[0]:g} to {VB_RANGE[1]:g} mV, the front end did not run")
    return values[:, 0], vb


def card_ratios(curves, temps=(27.0, 105.0)):
    """Spread ratio at each temperature, with M as rising temperature sets it."""
    ratios = {}
    for temp in temps:
        level = 8 + sum(expected_bits(temp))
        vb = {(card, cut): float(np.interp(temp, *curves[(card, cut, level if cut == 0 else 8)]))
              for card in ("hbt_bcs", "hbt_wcs") for cut in (0, 1)}
        ratios[temp] = spread_ratio(vb[("hbt_bcs", 0)], vb[("hbt_wcs", 0)], vb[("hbt_bcs", 1)], vb[("hbt_wcs", 1)])
    return ratios


def cards(bench, root):
    curves = {}
    for card in CARDS:
        for level in HELD:
            curves[(card, 0, level)] = card_curve(bench, root, card, 0, level)
        curves[(card, 1, 8)] = card_curve(bench, root, card, 1, 8)
    lines = ["card,cut,m,temp_c,vb_mv"]
    for (card, cut, level), (temp, vb) in curves.items():
        lines += [f"{card},{cut},{level},{t:g},{1000 * v:.4f}" for t, v in zip(temp, vb)]
    (bench.folder / CARD_FILE).write_text("\n".join(lines) + "\n")
    return {f"ratio_{temp:g}": ratio for temp, ratio in card_ratios(curves).items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        bench = from_environment()
        if argv == ["cards"]:
            result = cards(bench, Path.cwd())
        elif not argv:
            result = figures(parse_figures(run_deck(deck(bench, Path.cwd()), bench.folder, "reference")))
        else:
            raise BenchError(f"unknown arguments {argv}")
    except (BenchError, SpiceError, MeasureError) as error:
        print(f"reference bench failed: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
