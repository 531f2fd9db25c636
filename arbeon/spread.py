"""Spread bench: Vb at the fast and slow HBT cards with Qd in use and cut out, and the Ipt copy."""

import math
import sys
from pathlib import Path

from arbeon.decks import OPTIONS, echo, without_temp
from arbeon.measure import MeasureError, spread_ratio
from arbeon.signoff_env import BenchError, from_environment, with_hbt_card
from arbeon.spice import SpiceError, parse_figures, run_deck
from arbeon.start import (NEWTON_CONTROL, NEWTON_OPTIONS, STEADY, first_start, hbt_paths, held_op, held_sweep,
                          moved_state, netlist_text, nodesets, off_lines)
from arbeon.sweep import expected_bits

SPREAD_CARDS = ("hbt_bcs", "hbt_wcs")
VB_RANGE = (0.3, 0.95)
IPT_FLOOR = 0.1e-6

# OPERATING POINTS
# The run has one first start, on the first card with Qd in use. With Qd in use the
# comparator outputs are held up to a point APPROACH below the bench temperature and
# released at it, so the comparators decide Vb's M themselves. With CUT set, Vs loses its
# Icd share and falls about 24 mV, so M reads as if CUT_SHIFT warmer. Vb does not depend
# on M then, and the outputs stay held: a release at 27 C, hbt_wcs, once ran for over 20
# minutes.
# CUT = 1 is moved on hbt_bcs alone, and the other card starts by Newton from its
# solution. A move on hbt_wcs at fast, 27 C, ended with the 35 C comparator still flipping
# 3.4 mV past its trip. hbt_bcs reads warmer, so its comparators end further past theirs.
CUT_SHIFT = 15.0
APPROACH = 0.01  # C


def held_levels(temp, cut):
    """Comparator outputs to hold at temp, with Qd in use or cut out."""
    return expected_bits(temp + (CUT_SHIFT if cut else 0.0))


def checked_vb(state, card, cut):
    vb = state.get("vb")
    if vb is None or not VB_RANGE[0] < vb < VB_RANGE[1]:
        raise SpiceError(f"Vb = {vb} V for {card}, cut {cut}: the front end did not start")
    return vb


def released(bench, root, state, header, name, paths):
    """State at the bench temperature with CUT = 0, Newton from state, the outputs released at the last point."""
    temp = bench.temp
    _, columns, values = held_sweep(bench, root, state, temp - APPROACH, temp, APPROACH, held_levels(temp, 0), name,
                                    header=header, paths=paths, release=temp - 0.5 * APPROACH)
    return {node: float(values[-1, column]) for node, column in columns.items()}


def front_end_states(bench, root, paths):
    """{(card, cut): state} of the whole front end at the bench temperature, from one first start."""
    temp = bench.temp
    headers = {card: with_hbt_card(bench.header, card) for card in SPREAD_CARDS}
    state = first_start(bench, root, temp, held_levels(temp, 0), "start", header=headers[SPREAD_CARDS[0]])

    # Qd in use
    states = {}
    for card in SPREAD_CARDS:
        state = released(bench, root, state, headers[card], f"fe_{card}_cut0", paths)
        checked_vb(state, card, 0)
        states[(card, 0)] = state

    # Qd cut out
    cut = dict(STEADY, cut=1)
    bits = held_levels(temp, 1)
    first = SPREAD_CARDS[0]
    state = moved_state(bench, root, states[(first, 0)], temp, bits, f"move_{first}_cut1", headers[first], cut, paths)
    for card in SPREAD_CARDS:
        state = held_op(bench, root, state, temp, bits, f"fe_{card}_cut1", headers[card], cut, paths)
        checked_vb(state, card, 1)
        states[(card, 1)] = state
    return states


# PTAT AND CORE ALONE
# The deck starts by Newton from the front end's solution on the same card, renamed to
# its own nodes. Qb's copy, cb and the Qd collectors are held by sources, so vb and the
# Qd collector lines of the front end have no counterpart here.
PTAT_INSTANCES = (
    ("xptat", "vdd 0 q1 q2 ipt_qb cs nbias pbias nsteer", "ptat"),
    ("xcore", "q1 q1 q2 q2 e2 cb cs vd qd qd qd tap vd 0", "core"),
    ("xvd", "vref 0 nbias tap vd", "vd_gen"),
)
FRONT_END_PREFIX = "xfe."
SHARED_NODES = ("q1", "q2", "e2", "nbias", "pbias", "nsteer", "vd", "tap")
RENAMED = {"xfe.vs": "cs"}
SUPPLY_NODES = ("vdd", "vref")


def ptat_state(state):
    """The front end's node voltages under the PTAT deck's node names."""
    inner = tuple(f"{instance}." for instance, _, _ in PTAT_INSTANCES)
    mapped = {}
    for node, value in state.items():
        if node in SUPPLY_NODES:
            mapped[node] = value
        elif node in RENAMED:
            mapped[RENAMED[node]] = value
        elif node.startswith(FRONT_END_PREFIX):
            local = node[len(FRONT_END_PREFIX):]
            if local in SHARED_NODES or local.startswith(inner):
                mapped[local] = value
    missing = [node for node in SUPPLY_NODES + SHARED_NODES + tuple(RENAMED.values()) if node not in mapped]
    if missing:
        raise SpiceError(f"the front end's state has no {missing[0]} for the PTAT deck")
    return mapped


def ptat_paths(text):
    """Paths of every npn13G2 in the PTAT deck's own instances."""
    paths = []
    for instance, _, cell in PTAT_INSTANCES:
        paths += hbt_paths(text, top=cell, prefix=instance)
    return paths


def ptat_deck(header, netlist, vb_level, temp, state, paths):
    """PTAT and core, the Qb copy read by a source that holds it at the working Vb; Newton from state."""
    control = "\n".join([NEWTON_CONTROL, off_lines(paths), "op", echo("iqb", "i(vqb)")])
    instances = [f"{instance} {ports} {cell}" for instance, ports, cell in PTAT_INSTANCES]
    return "\n".join(
        [
            "arbeon Ipt copy against the HBT card",
            without_temp(header).rstrip(),
            f".include {netlist}",
            "vdd_src vdd_pin 0 dc {vdd}",
            "rdd vdd_pin vdd 10",
            "vref_src vref_pin 0 dc {vref}",
            "rref vref_pin vref 1k",
            *instances,
            f"vqb ipt_qb 0 dc {vb_level:.6f}",
            f"vcb cb 0 dc {vb_level:.6f}",
            "vqd qd 0 dc 0.8",
            OPTIONS,
            NEWTON_OPTIONS,
            f".temp {temp:.4f}",
            nodesets(ptat_state(state), paths),
            ".save i(vqb)",
            ".control",
            control,
            ".endc",
            ".end",
            "",
        ]
    )


def ipt_copy(bench, card, state, paths):
    """Ipt copy into Qb on card, Newton from the front end's state with Qd in use."""
    header = with_hbt_card(bench.header, card)
    name = f"ptat_{card}"
    text = ptat_deck(header, bench.netlist, checked_vb(state, card, 0), bench.temp, state, paths)
    figures = parse_figures(run_deck(text, bench.folder, name))
    if "iqb" not in figures:
        raise SpiceError(f"{name}: no Ipt copy printed")
    current = abs(figures["iqb"])
    if current < IPT_FLOOR:
        raise SpiceError(f"Ipt copy of {current:.3g} A for {card}: the PTAT loop did not start")
    return current


# FIGURES
def card_difference_pct(fast, slow):
    """Difference of a current between the fast and slow cards, in percent of their mean."""
    values = (fast, slow)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasureError("the card difference needs two finite numbers")
    mean = 0.5 * (fast + slow)
    if mean <= 0:
        raise MeasureError("the card difference needs positive currents")
    return 100 * abs(fast - slow) / mean


def figures(vb, copies):
    """Printed figures from Vb at each (card, cut) and the Ipt copy at each card."""
    ratio = spread_ratio(vb[("hbt_bcs", 0)], vb[("hbt_wcs", 0)], vb[("hbt_bcs", 1)], vb[("hbt_wcs", 1)])
    result = {
        "ratio": f"{ratio:.5f}",
        "comp_mv": f"{1000 * (vb[('hbt_bcs', 0)] - vb[('hbt_wcs', 0)]):.4f}",
        "cut_mv": f"{1000 * (vb[('hbt_bcs', 1)] - vb[('hbt_wcs', 1)]):.4f}",
    }
    for card in SPREAD_CARDS:
        result[f"vb_{card[4:]}_v"] = f"{vb[(card, 0)]:.6f}"
        result[f"vb_{card[4:]}_cut_v"] = f"{vb[(card, 1)]:.6f}"
        result[f"ipt_{card[4:]}_ua"] = f"{1e6 * copies[card]:.5f}"
    result["ipt_card_pct"] = f"{card_difference_pct(copies['hbt_bcs'], copies['hbt_wcs']):.5f}"
    return result


def main():
    try:
        bench = from_environment()
        root = Path.cwd()
        paths = hbt_paths(netlist_text(bench, root))
        states = front_end_states(bench, root, paths)
        vb = {key: state["vb"] for key, state in states.items()}
        core_paths = ptat_paths(Path(bench.netlist).read_text())
        copies = {card: ipt_copy(bench, card, states[(card, 0)], core_paths) for card in SPREAD_CARDS}
        result = figures(vb, copies)
    except (BenchError, SpiceError, MeasureError) as error:
        print(f"spread bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
