"""What signoff hands a command bench: header, netlist, folder and corner."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

HBT_LINE = re.compile(r"^(\.lib\s+\S*cornerHBT\.lib\s+)(hbt_\w+?)(_mismatch)?\s*$", re.IGNORECASE)
CARDS = ("hbt_bcs", "hbt_typ", "hbt_wcs")


class BenchError(RuntimeError):
    """The bench cannot run as configured."""


@dataclass
class Bench:
    header: str
    netlist: Path
    folder: Path
    corner: str
    temp: float
    vdd: float
    vddc: float
    vref: float
    seed: int


def _required(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def from_environment():
    header_path = Path(_required("SIGNOFF_HEADER"))
    netlist = Path(_required("SIGNOFF_NETLIST"))
    for path in (header_path, netlist):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    return Bench(
        header=header_path.read_text(),
        netlist=netlist,
        folder=Path(_required("SIGNOFF_DIR")),
        corner=_required("SIGNOFF_CORNER"),
        temp=float(_required("SIGNOFF_TEMP")),
        vdd=float(_required("SIGNOFF_VDD")),
        vddc=float(_required("SIGNOFF_VDDC")),
        vref=float(_required("SIGNOFF_VREF")),
        seed=int(os.environ.get("SIGNOFF_SEED") or 0),
    )


def with_hbt_card(header, card):
    """The header with its HBT section set to card, keeping a mismatch suffix if there is one."""
    if card not in CARDS:
        raise BenchError(f"unknown HBT card {card!r}")
    lines = header.splitlines()
    hits = [i for i, line in enumerate(lines) if HBT_LINE.match(line.strip())]
    if len(hits) != 1:
        raise BenchError(f"expected one cornerHBT.lib line in the header, found {len(hits)}")
    match = HBT_LINE.match(lines[hits[0]].strip())
    lines[hits[0]] = f"{match.group(1)}{card}{match.group(3) or ''}"
    return "\n".join(lines) + "\n"
