"""Spread bench: Vb at the fast, typical and slow HBT cards, with Qd in use and cut out.

Run by signoff as a command bench (`python3 -m arbeon.spread`). Prints the spread ratio and,
from a deck of the PTAT block alone, how far the Ipt copy into Qb moves between the cards.
"""

import sys
from pathlib import Path

from arbeon.decks import OPTIONS, echo, front_end
from arbeon.measure import spread_ratio
from arbeon.signoff_env import CARDS, BenchError, from_environment, with_hbt_card
from arbeon.spice import SpiceError, parse_figures, run_deck

VB_RANGE = (0.3, 0.95)


def vb_control():
    return "op\n" + echo("vb", "v(vb)") + echo("ve2", "v(xfe.e2)")


def front_end_vb(bench, root, card, cut):
    header = with_hbt_card(bench.header, card)
    deck = front_end(header, bench.netlist, root, {"ramp": "10u", "start": 0, "cut": cut}, vb_control())
    log = run_deck(deck, bench.folder, f"fe_{card}_cut{cut}")
    figures = parse_figures(log)
    if "vb" not in figures:
        raise SpiceError(f"no Vb printed for {card}, cut {cut}")
    vb = figures["vb"]
    if not VB_RANGE[0] < vb < VB_RANGE[1]:
        raise SpiceError(f"Vb = {vb:.4f} V for {card}, cut {cut}: the front end did not start")
    return vb


def ptat_deck(header, netlist, vb_level):
    """PTAT and core alone, the Qb copy read by an ammeter held at the working Vb."""
    return "\n".join(
        [
            "arbeon Ipt copy against the HBT card",
            header.rstrip(),
            f".include {netlist}",
            "vdd_src vdd 0 {vdd}",
            "vref_src vref_pin 0 {vref}",
            "rref vref_pin vref 1k",
            "xptat vdd 0 c1 b1 c2 b2 e2 qb_out nbias pbias ncas ptat",
            f"vqb qb_out qb {vb_level:.6f}",
            "xcore c1 b1 c2 b2 e2 qb vd qd qd qd tap vd 0 core",
            "vqd qd 0 0.8",
            "xvd vref 0 nbias tap vd vd_gen",
            OPTIONS,
            ".control",
            "op",
            echo("iqb", "i(vqb)").rstrip(),
            ".endc",
            ".end",
            "",
        ]
    )


def ipt_copy(bench, card, vb_level):
    header = with_hbt_card(bench.header, card)
    log = run_deck(ptat_deck(header, bench.netlist, vb_level), bench.folder, f"ptat_{card}")
    figures = parse_figures(log)
    if "iqb" not in figures:
        raise SpiceError(f"no Ipt copy printed for {card}")
    current = abs(figures["iqb"])
    if current < 0.1e-6:
        raise SpiceError(f"Ipt copy of {current:.3g} A for {card}: the PTAT loop did not start")
    return current


def main():
    try:
        bench = from_environment()
        root = Path.cwd()
        vb = {(card, cut): front_end_vb(bench, root, card, cut) for card in CARDS for cut in (0, 1)}
        copies = {card: ipt_copy(bench, card, vb[("hbt_typ", 0)]) for card in CARDS}
    except (BenchError, SpiceError) as error:
        print(f"spread bench failed: {error}", file=sys.stderr)
        return 1

    ratio = spread_ratio(vb[("hbt_bcs", 0)], vb[("hbt_wcs", 0)], vb[("hbt_bcs", 1)], vb[("hbt_wcs", 1)])
    print(f"ratio = {ratio:.5f}")
    print(f"comp_mv = {1000 * (vb[('hbt_bcs', 0)] - vb[('hbt_wcs', 0)]):.4f}")
    print(f"cut_mv = {1000 * (vb[('hbt_bcs', 1)] - vb[('hbt_wcs', 1)]):.4f}")
    for card in CARDS:
        print(f"vb_{card[4:]}_v = {vb[(card, 0)]:.6f}")
    card_pct = 100 * abs(copies["hbt_bcs"] - copies["hbt_wcs"]) / copies["hbt_typ"]
    print(f"ipt_card_pct = {card_pct:.5f}")
    print(f"ipt_ua = {1e6 * copies['hbt_typ']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
