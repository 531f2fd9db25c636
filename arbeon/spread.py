"""Spread bench: Vb at the fast and slow HBT cards with Qd in use and cut out, and the Ipt copy."""

import math
import sys
from pathlib import Path

from arbeon.decks import OPTIONS, PTAT_START, echo, front_end, walk, without_temp
from arbeon.measure import MeasureError, spread_ratio
from arbeon.signoff_env import BenchError, from_environment, with_hbt_card
from arbeon.spice import SpiceError, parse_figures, run_first
from arbeon.sweep import HELD_AIDS, PIVOTS, STEADY, expected_bits, held_walk, output_holds

SPREAD_CARDS = ("hbt_bcs", "hbt_wcs")
VB_RANGE = (0.3, 0.95)
IPT_FLOOR = 0.1e-6

# OPERATING POINTS
# Each deck finds its operating point with the sweep's held walk, the comparator outputs
# released at its last point; power-ups stalled or had not settled at
# 50 us once the PTAT's gate lines grew fourfold. With CUT set, Vs loses its Icd share and
# falls about 24 mV, so M reads as if CUT_SHIFT warmer. Vb does not depend on M then, so
# the outputs stay held: a release at 27 C, hbt_wcs, ran for over 20 minutes. The other
# output levels are tried in turn where the first fails. Each deck runs from two starts side
# by side, as the vb bench's do, and the first to finish is taken. KLU
# made these operating points fail where Sparse 1.3 finds them.
CUT_SHIFT = 15.0
LEVELS = ((0, 0), (1, 0), (1, 1))
PTAT_STEP = 15.0  # C, largest step of the PTAT deck's walk from 27 C

# The PTAT deck's walk at slow, 105 C, ran in gmin stepping at its first point until
# signoff's time-out in a CI run, and found it in 13 s with these nodesets, so it too runs
# from both starts side by side.
PTAT_NODESETS = ".nodeset v(q1)=0.55 v(q2)=0.55 v(e2)=0.1 v(xptat.ngate)=1.45 v(pbias)={vdd-1.1}"


def card_difference_pct(fast, slow):
    """Difference of a current between the fast and slow cards, in percent of their mean."""
    values = (fast, slow)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasureError("the card difference needs two finite numbers")
    mean = 0.5 * (fast + slow)
    if mean <= 0:
        raise MeasureError("the card difference needs positive currents")
    return 100 * abs(fast - slow) / mean


def candidate_bits(temp, cut):
    """Comparator output levels to hold, in the order to try them."""
    first = expected_bits(temp + (CUT_SHIFT if cut else 0.0))
    if not cut:
        return [first]
    return [first] + [bits for bits in LEVELS if bits != first]


# WHOLE FRONT END
def front_end_deck(bench, root, card, cut, bits):
    header = with_hbt_card(without_temp(bench.header), card)
    arguments, _, release = held_walk(bench.temp)
    control = "\n".join(
        [
            HELD_AIDS,
            f"dc temp {arguments}",
            "let last = length(v(vb)) - 1",
            echo("points", "length(v(vb))"),
            echo("vb", "v(vb)[last]"),
        ]
    )
    extra = "\n".join([PIVOTS, output_holds(bits, None if cut else release), ".save v(vb)"])
    return front_end(header, bench.netlist, root, dict(STEADY, cut=cut), control, extra)


def front_end_vb(bench, root, card, cut):
    """Vb of the whole front end on card, and how many held levels failed before it."""
    failures = []
    for tries, bits in enumerate(candidate_bits(bench.temp, cut)):
        name = f"fe_{card}_cut{cut}_{bits[0]}{bits[1]}"
        text = front_end_deck(bench, root, card, cut, bits)
        decks = [(name, text), (name + "_ptat", text.replace(PIVOTS, PIVOTS + "\n" + PTAT_START, 1))]
        try:
            figures = parse_figures(run_first(decks, bench.folder)[1])
        except SpiceError as error:
            failures.append(str(error))
            continue
        if figures.get("points") != held_walk(bench.temp)[1] or "vb" not in figures:
            raise SpiceError(f"{name}: the walk to the released point did not finish")
        vb = figures["vb"]
        if not VB_RANGE[0] < vb < VB_RANGE[1]:
            raise SpiceError(f"Vb = {vb:.4f} V for {card}, cut {cut}: the front end did not start")
        return vb, tries
    raise SpiceError(f"{card}, cut {cut}: no held level could be released ({failures[-1]})")


# PTAT AND CORE ALONE
def ptat_deck(header, netlist, vb_level, temp):
    """PTAT and core, the Qb copy read by a source that holds it at the working Vb.

    The sweep starts at 27 C, where an operating point from zero is found, and carries
    each point to the next: from zero it failed at -30 C.
    """
    arguments, _ = walk(temp, 27.0, PTAT_STEP)
    control = "\n".join(
        [
            "set dyngmin",
            f"dc temp {arguments}",
            "let last = length(i(vqb)) - 1",
            echo("points", "length(i(vqb))"),
            echo("iqb", "i(vqb)[last]"),
        ]
    )
    return "\n".join(
        [
            "arbeon Ipt copy against the HBT card",
            without_temp(header).rstrip(),
            f".include {netlist}",
            "vdd_src vdd_pin 0 dc {vdd}",
            "rdd vdd_pin vdd 10",
            "vref_src vref_pin 0 dc {vref}",
            "rref vref_pin vref 1k",
            "xptat vdd 0 q1 q2 ipt_qb cs nbias pbias nsteer ptat",
            f"vqb ipt_qb 0 dc {vb_level:.6f}",
            f"vcb cb 0 dc {vb_level:.6f}",
            "xcore q1 q1 q2 q2 e2 cb cs vd qd qd qd tap vd 0 core",
            "vqd qd 0 dc 0.8",
            "xvd vref 0 nbias tap vd vd_gen",
            OPTIONS,
            ".save i(vqb)",
            ".control",
            control,
            ".endc",
            ".end",
            "",
        ]
    )


def ipt_copy(bench, card, vb_level):
    """Ipt copy into Qb on card."""
    header = with_hbt_card(bench.header, card)
    name = f"ptat_{card}"
    text = ptat_deck(header, bench.netlist, vb_level, bench.temp)
    decks = [(name, text), (name + "_nodesets", text.replace(".save i(vqb)", PTAT_NODESETS + "\n.save i(vqb)", 1))]
    figures = parse_figures(run_first(decks, bench.folder)[1])
    _, points = walk(bench.temp, 27.0, PTAT_STEP)
    if figures.get("points") != points or "iqb" not in figures:
        raise SpiceError(f"{name}: the walk to {bench.temp:g} C did not finish")
    current = abs(figures["iqb"])
    if current < IPT_FLOOR:
        raise SpiceError(f"Ipt copy of {current:.3g} A for {card}: the PTAT loop did not start")
    return current


def main():
    vb = {}
    copies = {}
    retries = 0
    try:
        bench = from_environment()
        root = Path.cwd()
        for card in SPREAD_CARDS:
            for cut in (0, 1):
                vb[(card, cut)], count = front_end_vb(bench, root, card, cut)
                retries += count
        for card in SPREAD_CARDS:
            copies[card] = ipt_copy(bench, card, vb[(card, 0)])
        ratio = spread_ratio(vb[("hbt_bcs", 0)], vb[("hbt_wcs", 0)], vb[("hbt_bcs", 1)], vb[("hbt_wcs", 1)])
        card_pct = card_difference_pct(copies["hbt_bcs"], copies["hbt_wcs"])
    except (BenchError, SpiceError, MeasureError) as error:
        print(f"spread bench failed: {error}", file=sys.stderr)
        return 1

    print(f"ratio = {ratio:.5f}")
    print(f"comp_mv = {1000 * (vb[('hbt_bcs', 0)] - vb[('hbt_wcs', 0)]):.4f}")
    print(f"cut_mv = {1000 * (vb[('hbt_bcs', 1)] - vb[('hbt_wcs', 1)]):.4f}")
    for card in SPREAD_CARDS:
        print(f"vb_{card[4:]}_v = {vb[(card, 0)]:.6f}")
        print(f"vb_{card[4:]}_cut_v = {vb[(card, 1)]:.6f}")
        print(f"ipt_{card[4:]}_ua = {1e6 * copies[card]:.5f}")
    print(f"ipt_card_pct = {card_pct:.5f}")
    print(f"retries = {retries}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
