import sys
from pathlib import Path

import numpy as np

from arbeon.measure import MeasureError, spread_ratio
from arbeon.signoff_env import CARDS, BenchError, from_environment, with_hbt_card
from arbeon.spice import SpiceError, print_figures
from arbeon.start import STEADY, first_start, hbt_paths, held_sweep, moved_state, netlist_text
from arbeon.sweep import COLD, HOT, expected_bits

VB_RANGE = (300.0, 950.0)  # mV
IREF_RANGE = (0.5, 50.0)  # uA
REFERENCE_RESISTOR = 1e3  # ohm, rref in benches/fixture.spice
APPROACH = 0.01  # C


# OPERATING POINT
# The run's first start at the corner's temperature, Newton from it at a point APPROACH
# below, and the comparator outputs released at the corner's temperature, so they decide
# M themselves. VREF's current is read across its 1 kohm.
def operating_point(bench, root):
    """Points of the held run and Vb and the VREF current at its last point, as figures reads them."""
    temp = bench.temp
    bits = expected_bits(temp)
    state = first_start(bench, root, temp, bits, "start")
    temps, columns, values = held_sweep(bench, root, state, temp - APPROACH, temp, APPROACH, bits, "reference",
                                        nodes=["vb", "vref", "vref_pin"], release=temp - 0.5 * APPROACH)
    return readings(len(temps), {node: float(values[-1, column]) for node, column in columns.items()})


def readings(points, point):
    """points, vb_mv and iref_ua from the node voltages of the last point."""
    for node in ("vb", "vref", "vref_pin"):
        if node not in point:
            raise SpiceError(f"the reference point has no {node}")
    return {"points": points, "vb_mv": 1000 * point["vb"],
            "iref_ua": 1e6 * (point["vref_pin"] - point["vref"]) / REFERENCE_RESISTOR}


def figures(printed):
    """vb_mv and iref_ua from the readings, each within its working range."""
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
# comparator outputs are held throughout, so no dc point follows the M loop. With CUT
# set M does not matter, so one run serves.
# The run has one first start, at CARD_SPLIT on the typical card with M = 8. Each other M
# and CUT = 1 start from a state moved from it there, and each other card by Newton from
# the typical card's solution there. Every curve is two held runs from CARD_SPLIT, one up
# to HOT and one down to COLD, so no point runs twice.
# Each comparator's latch is held too, through 1 kohm at its level in the curve's start
# state. Newton from the point before a trip failed where the latch jumps (hbt_wcs, M = 8,
# 75 to 80 C, also with itl2 = 500), and the latch has no DC path to Vs or Vb: held or free,
# Vb along the typical M = 8 curve agreed within 0.3 uV.
CARD_STEP = 5.0
CARD_SPLIT = 25.0  # C, a point of the grid next to 27 C
HELD = {8: (0, 0), 9: (1, 0), 10: (1, 1)}
START_CARD = "hbt_typ"
CARD_FILE = "cards.csv"
LATCHES = ("xfe.xcmp35.sa", "xfe.xcmp35.sb", "xfe.xcmp75.sa", "xfe.xcmp75.sb")
LATCH_PREFIX = "latch_"


def latch_holds(state):
    """A source and 1 kohm holding each comparator's latch node at its level in state."""
    lines = []
    for index, node in enumerate(LATCHES):
        if node not in state:
            raise SpiceError(f"the state has no {node} to hold")
        lines.append(f"v{LATCH_PREFIX}{index} {LATCH_PREFIX}{index} 0 dc {state[node]:.9g}")
        lines.append(f"r{LATCH_PREFIX}{index} {node} {LATCH_PREFIX}{index} 1k")
    return "\n".join(lines)


def curve_keys():
    """(cut, M level) of every held curve: each M with Qd in use, and M = 8 with Qd cut out."""
    return [(0, level) for level in HELD] + [(1, 8)]


def checked(name, temps, vb):
    expected = int(round((HOT - COLD) / CARD_STEP)) + 1
    if len(temps) != expected or not np.allclose(temps, COLD + CARD_STEP * np.arange(expected)):
        raise SpiceError(f"{name}: the curve does not cover {COLD:g} to {HOT:g} C in steps of {CARD_STEP:g} C")
    if not np.all((vb > VB_RANGE[0] / 1000) & (vb < VB_RANGE[1] / 1000)):
        raise SpiceError(f"{name}: Vb left {VB_RANGE[0]:g} to {VB_RANGE[1]:g} mV, the front end did not run")
    return temps, vb


def card_curve(bench, root, state, card, cut, level, paths):
    """Temperatures and Vb of one held curve from COLD to HOT, Newton from state at CARD_SPLIT; its state there."""
    name = f"{card}_cut{cut}_m{level}"
    header = with_hbt_card(bench.header, card)
    params = dict(STEADY, cut=cut)
    latches = latch_holds(state)
    up_temps, columns, up = held_sweep(bench, root, state, CARD_SPLIT, HOT, CARD_STEP, HELD[level], f"{name}_up",
                                       extra=latches, header=header, params=params, paths=paths)
    at_split = {node: float(up[0, column]) for node, column in columns.items() if not node.startswith(LATCH_PREFIX)}
    down_temps, down_columns, down = held_sweep(bench, root, at_split, CARD_SPLIT - CARD_STEP, COLD, -CARD_STEP,
                                                HELD[level], f"{name}_down", nodes=["vb"], extra=latches,
                                                header=header, params=params, paths=paths)
    temps = np.concatenate([down_temps[::-1], up_temps])
    vb = np.concatenate([down[::-1, down_columns["vb"]], up[:, columns["vb"]]])
    return checked(name, temps, vb), at_split


def card_curves(bench, root):
    """{(card, cut, M): (temperatures, Vb)} of every held curve, from one first start."""
    paths = hbt_paths(netlist_text(bench, root))
    typical = with_hbt_card(bench.header, START_CARD)
    state = first_start(bench, root, CARD_SPLIT, HELD[8], "start", header=typical)
    curves = {}
    starts = {}
    curves[(START_CARD, 0, 8)], starts[(0, 8)] = card_curve(bench, root, state, START_CARD, 0, 8, paths)

    # other levels and CUT, moved at the split point
    for cut, level in curve_keys()[1:]:
        moved = moved_state(bench, root, starts[(0, 8)], CARD_SPLIT, HELD[level], f"move_cut{cut}_m{level}", typical,
                            dict(STEADY, cut=cut), paths)
        curves[(START_CARD, cut, level)], starts[(cut, level)] = card_curve(bench, root, moved, START_CARD, cut, level,
                                                                           paths)

    # other cards
    for card in CARDS:
        if card == START_CARD:
            continue
        for cut, level in curve_keys():
            curves[(card, cut, level)], _ = card_curve(bench, root, starts[(cut, level)], card, cut, level, paths)
    return curves


def card_ratios(curves, temps=(27.0, 105.0)):
    """Spread ratio at each temperature, with M as rising temperature sets it."""
    ratios = {}
    for temp in temps:
        level = 8 + sum(expected_bits(temp))
        vb = {(card, cut): float(np.interp(temp, *curves[(card, cut, level if cut == 0 else 8)]))
              for card in ("hbt_bcs", "hbt_wcs") for cut in (0, 1)}
        ratios[temp] = spread_ratio(vb[("hbt_bcs", 0)], vb[("hbt_wcs", 0)], vb[("hbt_bcs", 1)], vb[("hbt_wcs", 1)])
    return ratios


def card_lines(curves):
    """The cards file: one line a card, CUT, M and temperature, Vb in mV."""
    lines = ["card,cut,m,temp_c,vb_mv"]
    for card in CARDS:
        for cut, level in curve_keys():
            temps, vb = curves[(card, cut, level)]
            lines += [f"{card},{cut},{level},{t:g},{1000 * v:.4f}" for t, v in zip(temps, vb)]
    return "\n".join(lines) + "\n"


def cards(bench, root):
    curves = card_curves(bench, root)
    (bench.folder / CARD_FILE).write_text(card_lines(curves))
    return {f"ratio_{temp:g}": ratio for temp, ratio in card_ratios(curves).items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        bench = from_environment()
        if argv == ["cards"]:
            result = cards(bench, Path.cwd())
        elif not argv:
            result = figures(operating_point(bench, Path.cwd()))
        else:
            raise BenchError(f"unknown arguments {argv}")
    except (BenchError, SpiceError, MeasureError) as error:
        print(f"reference bench failed: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
