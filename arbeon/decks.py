"""Decks that the command benches build around signoff's header and netlist."""

import re
from pathlib import Path

OPTIONS = ".option reltol=1e-4"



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


def save_lines(nodes, per_line=16):
    """.save lines for the voltages of the given nodes."""
    nodes = sorted(nodes)
    if not nodes:
        raise ValueError("no nodes to save")
    lines = []
    for first in range(0, len(nodes), per_line):
        lines.append(".save " + " ".join(f"v({node})" for node in nodes[first:first + per_line]))
    return "\n".join(lines)
