"""Decks that the command benches build around signoff's header and netlist."""

import math
import re
from pathlib import Path

OPTIONS = ".option reltol=1e-4"

# The PTAT loop also holds at zero current in dc. The first point of an open-loop leg ran
# for over 20 minutes of gmin stepping at 60 C, typical, and found its point in seconds
# with the loop's nodes started near their working levels. A spread deck at fast, 105 C,
# ran longer with these nodesets than without, so only the legs take them.
PTAT_START = ".nodeset v(xfe.q1)=0.55 v(xfe.q2)=0.55 v(xfe.e2)=0.1 v(xfe.xptat.ngate)=1.45 v(xfe.pbias)={vdd-1.1}"


def front_end(header, netlist, root, params, control, extra=""):
    """The whole front end in the standard fixture, with a control block."""
    root = Path(root)
    settings = " ".join(f"{name}={value}" for name, value in params.items())
    return "\n".join(
        [
            "arbeon front end, command bench",
            header.rstrip(),
            f".include {netlist}",
            f".param {settings}",
            f".include {root / 'benches' / 'fixture.spice'}",
            f".include {root / 'cells' / 'arbeon_fe.spice'}",
            OPTIONS,
            extra.rstrip(),
            ".control",
            control.rstrip(),
            ".endc",
            ".end",
            "",
        ]
    )


def echo(name, expression):
    """Control lines that print one figure; unlet first, so a failed let cannot reuse a value."""
    variable = f"fig_{name}"
    return f"unlet {variable}\nlet {variable} = {expression}\necho \"{name} = ${variable}\"\n".replace(
        f"${variable}", f"$&{variable}"
    )


def without_temp(header):
    """The header less its .temp line, for decks that set or sweep the temperature themselves."""
    return re.sub(r"(?m)^\.temp\b.*\n?", "", header)


def node_lines(card, voltages):
    """One .nodeset or .ic line for each node of a {node: volts} state."""
    if card not in (".nodeset", ".ic"):
        raise ValueError(f"unknown card {card!r}")
    if not voltages:
        raise ValueError(f"no nodes for {card}")
    return "\n".join(f"{card} v({node})={value:.9g}" for node, value in sorted(voltages.items()))


def save_lines(nodes, per_line=16):
    """.save lines for the voltages of the given nodes."""
    nodes = sorted(nodes)
    if not nodes:
        raise ValueError("no nodes to save")
    lines = []
    for first in range(0, len(nodes), per_line):
        lines.append(".save " + " ".join(f"v({node})" for node in nodes[first:first + per_line]))
    return "\n".join(lines)


def hold_lines(voltages, condition, strong="1k", open_value="1e15"):
    """A source and a resistor holding each node at its value while condition is true.

    condition is an expression of temper, so a dc temp sweep re-evaluates it at each point
    and the hold falls to an open circuit (1e15 ohm) once it is false.
    """
    if not voltages:
        raise ValueError("no nodes to hold")
    lines = []
    for index, (node, value) in enumerate(sorted(voltages.items())):
        lines.append(f"vhold{index} hold{index} 0 {value:.9g}")
        lines.append(f"rhold{index} {node} hold{index} r={{{condition} ? {strong} : {open_value}}}")
    return "\n".join(lines)


def walk(temp, origin, largest):
    """dc temp arguments from near origin to temp in equal steps no larger than largest, and the point count.

    The step is rounded to 1e-4 C and the start moved to suit, so the sweep lands on temp
    exactly and ngspice's end test cannot drop the last point.
    """
    span = temp - origin
    if abs(span) < 1e-6:
        return f"{temp - 1.0:.4f} {temp:.4f} 1.0000", 2  # one point would give scalars
    count = math.ceil(abs(span) / largest - 1e-9)
    step = round(span / count, 4)
    return f"{temp - count * step:.4f} {temp:.4f} {step:.4f}", count + 1
