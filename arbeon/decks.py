"""Decks that the command benches build around signoff's header and netlist."""

from pathlib import Path

OPTIONS = ".option gear reltol=1e-4"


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
