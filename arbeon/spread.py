"""Spread bench: Vb at the fast and slow HBT cards with Qd in use and cut out, and the Ipt copy."""

import math
import sys
from pathlib import Path

from arbeon.decks import OPTIONS, echo, front_end
from arbeon.measure import MeasureError, spread_ratio
from arbeon.signoff_env import BenchError, from_environment, with_hbt_card
from arbeon.spice import SpiceError, parse_figures, run_deck

SPREAD_CARDS = ("hbt_bcs", "hbt_wcs")
VB_RANGE = (0.3, 0.95)
IPT_FLOOR = 0.1e-6

# Every deck powers up from zero over RAMP, because an op of the whole front end fails at
# fast 105 C and with CUT set. Vb is settled to a few uV at STOP at every corner.
RAMP = "10u"
STEP = "0.5u"
EARLY = 40e-6
STOP = 50e-6
VB_DRIFT = 20e-6  # V, between EARLY and STOP
IPT_DRIFT = 1e-5  # relative, between EARLY and STOP

# SOLVER SETTINGS, TRIED IN ORDER
# A power-up with Qd in use stops now and then on "timestep too small" when the Qd groups
# or the M bits switch and Qb and Qd heat within a few ns. At the kit's reltol of 1e-4 half
# of those at 60 and 105 C stopped; at 1e-5 few do, and a deck that stops is run again
# with the next setting. trtol=30 wins back the steps that the tighter reltol costs, since
# only the settled end is read. KLU, because Sparse 1.3 refactored one fast-corner deck
# into a dense fill-in and took ten times as long. Backward Euler is the last resort: no
# run with it has stopped so far, but it costs four times as much.
SOLVERS = (
    ".option method=gear reltol=1e-5 trtol=30 klu",
    ".option method=gear reltol=1e-5 klu",
    ".option method=gear maxord=1 reltol=1e-5 klu",
)


def settled(figures, name, limit, relative=False):
    """The value of name at the end of a deck, after checking that it has stopped moving.

    figures holds name (at STOP), name_early (at EARLY) and t_end. limit is the allowed
    change between the two, in the figure's unit or, with relative set, as a fraction.
    """
    for key in (name, f"{name}_early", "t_end"):
        if key not in figures or not math.isfinite(figures[key]):
            raise MeasureError(f"no {key} printed")
    if figures["t_end"] < STOP * (1 - 1e-6):
        raise MeasureError(f"the transient stopped at {figures['t_end']:.4g} s")
    late = figures[name]
    drift = abs(late - figures[f"{name}_early"])
    if relative:
        if late == 0:
            raise MeasureError(f"{name} is zero")
        drift /= abs(late)
    if drift > limit:
        raise MeasureError(f"{name} still moves by {drift:.3g} between {EARLY:g} and {STOP:g} s")
    return late


def card_difference_pct(fast, slow):
    """Difference of a current between the fast and slow cards, in percent of their mean."""
    values = (fast, slow)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasureError("the card difference needs two finite numbers")
    mean = 0.5 * (fast + slow)
    if mean <= 0:
        raise MeasureError("the card difference needs positive currents")
    return 100 * abs(fast - slow) / mean


def stalled(log):
    """True when ngspice gave up on a transient for want of a time step."""
    return "timestep too small" in log.lower()


def run_with_fallback(build, folder, name):
    """Run the deck that build(solver) gives, with each solver in turn while it stalls.

    Returns the log and the number of runs that stalled. Any other failure is raised at once.
    """
    for index, solver in enumerate(SOLVERS):
        label = name if index == 0 else f"{name}_retry{index}"
        try:
            return run_deck(build(solver), folder, label), index
        except SpiceError:
            log = Path(folder, f"{label}.log")
            text = log.read_text(errors="replace") if log.is_file() else ""
            if index + 1 < len(SOLVERS) and stalled(text):
                continue
            raise
    raise SpiceError(f"no solver setting left for {name}")


def end_values(name, node):
    """Control lines that print node as name at EARLY and at the last time point, and that time."""
    return (
        f"meas tran early find {node} at={EARLY:g}\n"
        + echo(f"{name}_early", "early")
        + "let last = length(time) - 1\n"
        + echo(name, f"{node}[last]")
        + echo("t_end", "time[last]")
    )


def transient():
    return f"tran 0.2u {STOP:g} 0 {STEP}\n"


# WHOLE FRONT END
def front_end_deck(bench, root, card, cut, solver=SOLVERS[0]):
    header = with_hbt_card(bench.header, card)
    control = transient() + end_values("vb", "v(vb)")
    extra = f"{solver}\n.save v(vb)"
    return front_end(header, bench.netlist, root, {"ramp": RAMP, "start": 0, "cut": cut}, control, extra)


def front_end_vb(bench, root, card, cut):
    """Settled Vb of the whole front end on card, and the number of stalled runs."""
    log, stalls = run_with_fallback(
        lambda solver: front_end_deck(bench, root, card, cut, solver), bench.folder, f"fe_{card}_cut{cut}"
    )
    try:
        vb = settled(parse_figures(log), "vb", VB_DRIFT)
    except MeasureError as error:
        raise SpiceError(f"{card}, cut {cut}: {error}") from error
    if not VB_RANGE[0] < vb < VB_RANGE[1]:
        raise SpiceError(f"Vb = {vb:.4f} V for {card}, cut {cut}: the front end did not start")
    return vb, stalls


# PTAT AND CORE ALONE
def ptat_deck(header, netlist, vb_level, solver=SOLVERS[0]):
    """PTAT and core, the Qb copy read by a source that holds it at the working Vb."""
    control = transient() + end_values("iqb", "i(vqb)")
    return "\n".join(
        [
            "arbeon Ipt copy against the HBT card",
            header.rstrip(),
            f".include {netlist}",
            f".param ramp={RAMP}",
            "vdd_src vdd_pin 0 dc {vdd} pwl(0 0 {ramp} {vdd})",
            "rdd vdd_pin vdd 10",
            "vref_src vref_pin 0 dc {vref} pwl(0 0 {ramp} {vref})",
            "rref vref_pin vref 1k",
            "xptat vdd 0 q1 q2 ipt_qb cs nbias pbias nsteer ptat",
            f"vqb ipt_qb 0 dc {vb_level:.6f} pwl(0 0 {{ramp}} {vb_level:.6f})",
            f"vcb cb 0 dc {vb_level:.6f} pwl(0 0 {{ramp}} {vb_level:.6f})",
            "xcore q1 q1 q2 q2 e2 cb cs vd qd qd qd tap vd 0 core",
            "vqd qd 0 dc 0.8 pwl(0 0 {ramp} 0.8)",
            "xvd vref 0 nbias tap vd vd_gen",
            OPTIONS,
            solver,
            ".save i(vqb)",
            ".control",
            control.rstrip(),
            ".endc",
            ".end",
            "",
        ]
    )


def ipt_copy(bench, card, vb_level):
    """Settled Ipt copy into Qb on card, and the number of stalled runs."""
    header = with_hbt_card(bench.header, card)
    log, stalls = run_with_fallback(
        lambda solver: ptat_deck(header, bench.netlist, vb_level, solver), bench.folder, f"ptat_{card}"
    )
    try:
        current = abs(settled(parse_figures(log), "iqb", IPT_DRIFT, relative=True))
    except MeasureError as error:
        raise SpiceError(f"Ipt copy for {card}: {error}") from error
    if current < IPT_FLOOR:
        raise SpiceError(f"Ipt copy of {current:.3g} A for {card}: the PTAT loop did not start")
    return current, stalls


def main():
    vb = {}
    copies = {}
    stalls = 0
    try:
        bench = from_environment()
        root = Path.cwd()
        for card in SPREAD_CARDS:
            for cut in (0, 1):
                vb[(card, cut)], count = front_end_vb(bench, root, card, cut)
                stalls += count
        for card in SPREAD_CARDS:
            copies[card], count = ipt_copy(bench, card, vb[(card, 0)])
            stalls += count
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
    print(f"stalls = {stalls}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
