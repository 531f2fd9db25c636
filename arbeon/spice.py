"""Running ngspice from the command benches and reading what it writes."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

NODE = re.compile(r"^v\((.+)\)$", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
FAILURES = (
    "error",
    "fatal",
    "timestep too small",
    "singular matrix",
    "no convergence",
    "failed",
    "aborted",
)
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SpiceError(RuntimeError):
    """ngspice did not run to the end, or printed a failure."""


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SpiceError(f"no ihp-sg13g2 kit under {root}")
    return kit


def write_spiceinit(folder):
    """Start-up file for ngspice runs made outside signoff: one thread and the kit's OSDI models."""
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        path = osdi / name
        if not path.is_file():
            raise SpiceError(f"missing {path}")
        lines.append(f"osdi {path}")
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def print_figures(figures):
    """Print each figure as "name = number", the form signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def parse_figures(text):
    """name = number lines of a log, in order; a later line replaces an earlier one."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def failure_lines(text, allowed=()):
    """Lines of a log that report a failure, less those that match an allowed pattern."""
    found = []
    for line in text.splitlines():
        low = line.lower()
        if any(word in low for word in FAILURES) and not any(a in low for a in allowed):
            found.append(line.strip())
    return found


def start_deck(deck_text, folder, name):
    """Write one deck in folder and start ngspice -b on it; returns the process, the deck and its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").is_file():
        write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as out:
        process = subprocess.Popen(
            ["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT, env=env
        )
    return process, deck, log


def finished_log(code, deck, log):
    """The log of a finished run, or SpiceError when it exited non-zero or reports a failure."""
    text = log.read_text(errors="replace")
    if code != 0:
        raise SpiceError(f"ngspice exited {code} on {deck}")
    bad = failure_lines(text, allowed=("warning",))
    if bad:
        raise SpiceError(f"{deck}: {bad[0]}")
    return text


def run_deck(deck_text, folder, name):
    """Run one deck in folder with ngspice -b and return its log text.

    Raises SpiceError when ngspice exits non-zero or its log reports a failure.
    """
    process, deck, log = start_deck(deck_text, folder, name)
    return finished_log(process.wait(), deck, log)


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file, which writes an x column before every vector."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise SpiceError(f"{path}: expected {2 * len(columns)} columns, found {data.shape[1]}")
    table = {"x": data[:, 0]}
    for index, name in enumerate(columns):
        table[name] = data[:, 2 * index + 1]
    return table


def read_raw(path):
    """Names, kinds and a points x variables array from an ngspice raw file, binary or ASCII."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing {path}")
    blob = path.read_bytes()
    names, kinds = [], []
    count = points = None
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise SpiceError(f"{path}: no data section")
        line = blob[position:end].decode(errors="replace")
        position = end + 1
        key, _, rest = line.partition(":")
        key = key.strip().lower()
        if key == "flags" and "complex" in rest.lower():
            raise SpiceError(f"{path}: complex data")
        if key == "no. variables":
            count = int(rest)
        elif key == "no. points":
            points = int(rest)
        elif key == "variables":
            if count is None:
                raise SpiceError(f"{path}: variables before their count")
            for _ in range(count):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode(errors="replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise SpiceError(f"{path}: bad variable line {fields}")
                names.append(fields[1])
                kinds.append(fields[2])
        elif key in ("binary", "values"):
            break
    if count is None or points is None or len(names) != count:
        raise SpiceError(f"{path}: header incomplete")
    if points < 1:
        raise SpiceError(f"{path}: no points")
    if key == "binary":
        if len(blob) - position < 8 * count * points:
            raise SpiceError(f"{path}: data shorter than {points} points")
        values = np.frombuffer(blob, dtype="<f8", count=count * points, offset=position).reshape(points, count)
    else:
        tokens = blob[position:].split()
        if len(tokens) < (count + 1) * points:
            raise SpiceError(f"{path}: data shorter than {points} points")
        table = np.array(tokens[: (count + 1) * points], dtype=float).reshape(points, count + 1)
        values = table[:, 1:]
    return names, kinds, np.array(values)


def voltage_columns(names, kinds):
    """{node: column} for the node voltages of a raw file, less device-internal nodes."""
    columns = {}
    for column, (name, kind) in enumerate(zip(names, kinds)):
        if kind.lower() != "voltage" or "#" in name:
            continue
        match = NODE.match(name)
        columns[(match.group(1) if match else name).lower()] = column
    if not columns:
        raise SpiceError("no node voltages in the raw file")
    return columns
