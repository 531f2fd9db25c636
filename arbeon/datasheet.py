import argparse
import csv
import hashlib
import json
import math
import re
import statistics
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from arbeon.spice import SpiceError, parse_figures, read_raw, voltage_columns
from arbeon.sweep import LEGS, TARGETS

CONFIG = "signoff/arbeon.toml"
CORE_CONFIG = "signoff/core.toml"
REFERENCE_CONFIG = "tests/cases/datasheet.toml"
PENDING = "signoff/pending"
DOCUMENT = "doc/datasheet.rst"
PLOTS = {"cards": "doc/datasheet_cards.png", "switching": "doc/datasheet_switching.png",
         "mismatch": "doc/datasheet_mismatch.png"}
MODEL_SPREAD = "mc/vb_spread.csv"  # under the build folder
MODEL_SWITCHING = "mc/switching.csv"
CARD_RUN = "signoff/datasheet/spec/cards/tt/cards.csv"
CORNERS = ("tt", "slow", "fast")
CARDS = ("hbt_bcs", "hbt_typ", "hbt_wcs")
LEVELS = (8, 9, 10)
NOMINAL_VREF = 1.2
FLOW_CURRENT = "flow.vddc_current_ua"
WIDTH = 96
SUPPLY_CURRENT = "settle.isupply_ua"


class DatasheetError(RuntimeError):
    """An input that the datasheet cannot be made from."""


# SPECIFICATION ROWS
@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    minimum: float | None = None
    maximum: float | None = None
    stretch: bool = False
    locked: bool = False
    corners: tuple = ()
    statistic: str = ""
    samples: int = 0
    at: tuple = ()  # (name, values as printed in a place)

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def margin(self, value):
        """Distance of value inside its limits, negative outside; zero for a row with no limit."""
        bars = [value - self.minimum] if self.minimum is not None else []
        bars += [self.maximum - value] if self.maximum is not None else []
        return min(bars, default=0.0)

    @property
    def limit(self):
        words = []
        if self.minimum is not None and self.maximum is not None and self.minimum == -self.maximum:
            return f"within ±{number(self.maximum)}"
        if self.minimum is not None and self.minimum == self.maximum:
            return f"equal to {number(self.minimum)}"
        if self.minimum is not None:
            words.append(f"at least {number(self.minimum)}")
        if self.maximum is not None:
            words.append(f"at most {number(self.maximum)}")
        return ", ".join(words) or "no limit"


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def load_rows(config, root):
    """Rows of a configuration and of the files it includes, the locked ones first."""
    settings = read_toml(Path(root) / config)
    included = settings.get("include", [])
    included = [included] if isinstance(included, str) else included
    rows = []
    for path in included:
        rows += spec_rows(read_toml(Path(root) / path), locked=path.endswith(".limits.toml"))
    rows += spec_rows(settings, locked=False)
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{config}: a row name is used twice")
    return rows


def spec_rows(settings, locked):
    rows = []
    for entry in settings.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise DatasheetError(f"a [[spec]] row lacks its name or figure: {entry}")
        rows.append(Row(
            name=entry["name"], figure=entry["figure"], about=entry.get("about", entry["name"]),
            unit=entry.get("unit", ""), minimum=entry.get("min"), maximum=entry.get("max"),
            stretch=bool(entry.get("stretch", False)), locked=locked, corners=tuple(entry.get("corners", ())),
            statistic=entry.get("statistic", ""), samples=int(entry.get("samples", 0)),
            at=tuple((name, tuple(printed(value) for value in (values if isinstance(values, list) else [values])))
                     for name, values in entry.get("at", {}).items()),
        ))
    return rows


def printed(value):
    """A condition's value as signoff prints it in a place."""
    return f"{value:g}" if isinstance(value, (int, float)) else str(value)


def corner_table(root, config=CONFIG):
    """The [[corner]] entries that a configuration includes, by name."""
    settings = read_toml(Path(root) / config)
    included = settings.get("include", [])
    found = list(settings.get("corner", []))
    for path in [included] if isinstance(included, str) else included:
        found += read_toml(Path(root) / path).get("corner", [])
    return {entry["name"]: entry for entry in found}


# SIGN-OFF TABLES
@dataclass(frozen=True)
class Where:
    corner: str
    conditions: tuple = ()  # (name, value) pairs as printed
    statistic: str = ""

    def condition(self, name):
        for key, value in self.conditions:
            if key == name:
                return value
        raise DatasheetError(f"{self.text()} has no {name}")

    def text(self):
        return " ".join([self.corner] + [f"{key}={value}" for key, value in self.conditions])


WHERE = re.compile(r"^(\w+)((?: [A-Za-z_]\w*=[^\s,=]+)*)(?:, (\S.*))?$")


def parse_where(text):
    """Corner, conditions and statistic of a 'where' entry such as 'tt temp=27, sigma of 30 samples'."""
    match = WHERE.match(text.strip())
    if not match:
        raise DatasheetError(f"cannot read the place {text!r}")
    conditions = tuple(tuple(pair.split("=", 1)) for pair in match.group(2).split())
    return Where(match.group(1), conditions, match.group(3) or "")


VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")


def csv_lines(path, header, missing):
    """The lines of a CSV file after its header, which must be header; missing says why a lacking file is lacking."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}: {missing}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != header:
        raise DatasheetError(f"{path}: the header is not {','.join(header)}")
    return lines[1:]


def read_values(path):
    """{row: [(Where, value)]} from a sign-off run's values.csv."""
    data = csv_lines(path, VALUE_HEADER, "run signoff first")
    values = {}
    for number_of_line, line in enumerate(data, start=2):
        if len(line) != len(VALUE_HEADER):
            raise DatasheetError(f"{path}:{number_of_line}: {len(line)} fields")
        row, where, text, _, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number_of_line}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number_of_line}: {text} is not finite")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path}:{number_of_line}: unknown netlist {netlist!r}")
        values.setdefault(row, []).append((parse_where(where), value))
    return values


TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"^(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?$")


def table_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"not a table line: {line!r}")
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_statuses(path):
    """{about: status} from a sign-off run's table.md, the status less its 'on the schematic'."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}: run signoff first")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or table_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not the sign-off table's")
    statuses = {}
    for line in lines[2:]:
        cells = table_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: {len(cells)} cells in {line!r}")
        match = STATUS.match(cells[-1])
        if not match:
            raise DatasheetError(f"{path}: unknown status {cells[-1]!r}")
        if cells[0] in statuses:
            raise DatasheetError(f"{path}: two lines for {cells[0]!r}")
        statuses[cells[0]] = match.group(1)
    return statuses


# RESULTS
@dataclass
class Result:
    row: Row
    status: str
    values: list = field(default_factory=list)  # (Where, value)
    view: str = ""
    logged: list = field(default_factory=list)  # (Where, value) that runs printed for a row with no figure
    note: str = ""  # what signoff said of a row that it did not pass

    @property
    def worst(self):
        return worst(self.row, self.values)


def worst(row, values):
    """The (Where, value) with the least margin to the row's limits."""
    if not values:
        raise DatasheetError(f"{row.name} has no value")
    return min(values, key=lambda pair: row.margin(pair[1]))


def results(rows, values, statuses, views):
    """One Result a row, each checked against the status that signoff gave it."""
    found = []
    for row in rows:
        if row.about not in statuses:
            raise DatasheetError(f"the sign-off table has no line for {row.name}")
        status = statuses[row.about]
        measured = values.get(row.name, [])
        if (status == "not measured") != (not measured):
            raise DatasheetError(f"{row.name} is {status} with {len(measured)} values")
        if measured and status in ("met", "missed"):
            within = row.margin(worst(row, measured)[1]) >= 0
            if within != (status == "met"):
                raise DatasheetError(f"{row.name}: signoff says {status}, its values say otherwise")
        if measured and row.bench not in views:
            raise DatasheetError(f"no run folder tells the view of bench {row.bench}")
        view = views.get(row.bench, "")
        found.append(Result(row, status, measured, view))
    unknown = sorted(set(values) - {row.name for row in rows})
    if unknown:
        raise DatasheetError(f"values of rows that the configuration does not have: {', '.join(unknown)}")
    return found


# VIEWS
# A bench of kind models reports "schematic" for any bench with one cell not drawn, so
# the view comes from the cells that each run simulated.
EXTRACTED = re.compile(r"^\* (\S+), extracted\b", re.M)
COMMAND_VIEWS = {"model": "model", "logic": "RTL", "flow": "routed logic"}


def cells_present(text, library):
    """The library's cells that a run's cells.spice defines."""
    return {name for name in library if re.search(rf"(?mi)^\.subckt\s+{re.escape(name)}\s", text)}


def view_of_cells(text, library):
    """'schematic', 'extracted' or 'NAMES extracted' from a run's cells.spice."""
    if not text.startswith("* The cells of bench"):
        raise DatasheetError("cells.spice does not start with its bench's title")
    extracted = set(EXTRACTED.findall(text))
    present = cells_present(text, library)
    if not present:
        raise DatasheetError("cells.spice holds none of the library's cells")
    unknown = extracted - present
    if unknown:
        raise DatasheetError(f"cells.spice names {', '.join(sorted(unknown))} as extracted with no subcircuit")
    if not extracted:
        return "schematic"
    if extracted == present:
        return "extracted"
    return " and ".join(sorted(extracted)) + " extracted"


def bench_views(spec_folder, library):
    """{bench: view} over every run folder of a sign-off run."""
    views = {}
    for bench in sorted(path for path in Path(spec_folder).iterdir() if path.is_dir()):
        found = set()
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            cells = run / "cells.spice"
            if not cells.is_file():
                continue
            text = cells.read_text(errors="replace")
            # The logic and flow benches simulate no analog cell, and signoff still writes
            # them a cells.spice with its title alone.
            if bench.name in COMMAND_VIEWS and not cells_present(text, library):
                continue
            found.add(view_of_cells(text, library))
        if not found and bench.name in COMMAND_VIEWS:
            found.add(COMMAND_VIEWS[bench.name])
        if len(found) > 1:
            raise DatasheetError(f"bench {bench.name} ran on different views: {', '.join(sorted(found))}")
        if found:
            views[bench.name] = found.pop()
    return views


# FIGURES OF ROWS WITH NO VALUE
# A row has no figure when one of its runs failed, although the others printed theirs.
# Those are shown apart, marked as taken from the logs.
def folder_place(name):
    """Where and sample number of a run folder such as 'tt_temp_27_sample_3'."""
    parts = name.split("_")
    if len(parts) % 2 == 0 or not parts[0]:
        raise DatasheetError(f"cannot read the run folder name {name!r}")
    pairs = list(zip(parts[1::2], parts[2::2]))
    sample = 0
    if pairs and pairs[-1][0] == "sample":
        if not pairs[-1][1].isdigit():
            raise DatasheetError(f"cannot read the run folder name {name!r}")
        sample = int(pairs.pop()[1])
    return Where(parts[0], tuple(pairs)), sample


def logged_values(spec_folder, row):
    """(Where, value) of the row's figure from each of its runs that printed it.

    For a sigma row, the sigma of the samples that printed, with their count in the place.
    """
    folder = Path(spec_folder) / row.bench
    if not folder.is_dir():
        return []
    name = row.figure.split(".", 1)[1]
    wanted = dict(row.at)
    points = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        where, sample = folder_place(run.name)
        conditions = dict(where.conditions)
        if row.corners and where.corner not in row.corners or set(conditions) != set(wanted) \
                or any(value not in wanted[key] for key, value in conditions.items()) \
                or bool(sample) != bool(row.samples):
            continue
        logs = [run / log for log in ("command.log", "run.log") if (run / log).is_file()]
        figures = parse_figures(logs[0].read_text(errors="replace")) if logs else {}
        if name in figures:
            points.setdefault(where, []).append(figures[name])
    found = []
    for where, values in points.items():
        if not row.samples:
            found += [(where, value) for value in values]
        elif row.statistic == "sigma" and len(values) >= 2:
            statistic = f"sigma of the {len(values)} of {row.samples} samples that ran"
            place = Where(where.corner, where.conditions, statistic)
            found.append((place, sample_sigma(values)))
    return sorted(found, key=lambda pair: (CORNERS.index(pair[0].corner) if pair[0].corner in CORNERS else 9,
                                           pair[0].conditions))


def add_run_notes(found, report, spec_folder):
    """Each result that signoff did not pass gets its words, and the figures its runs printed."""
    items = {item.get("name"): item for item in report["checks"].get("spec", {}).get("items", [])}
    for result in found:
        item = items.get(result.row.name)
        if item and item.get("status") != "pass":
            result.note = re.sub(r"/\S*?/build/", "build/", item.get("text", "").split("; see ")[0])
        if result.status == "not measured":
            result.logged = logged_values(spec_folder, result.row)
    return found


# RUN AND COMMIT
def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"missing {path}: the sign-off run did not finish")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    for key in ("verdict", "inputs", "checks"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    return report


def changed_inputs(inputs, root):
    """Inputs of a run, other than build products, whose files differ now from what it read."""
    changed = []
    for name, digest in sorted(inputs.items()):
        if name.startswith("build/") or Path(name).is_absolute():
            continue
        path = Path(root) / name
        if not path.is_file() or sha256(path) != digest:
            changed.append(name)
    return changed


def git(root, *arguments):
    done = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)}: {done.stderr.strip()}")
    return done.stdout.strip()


def design_commit(root, paths):
    """The last commit that changed any of paths, which must be committed as they are."""
    paths = sorted(paths)
    if git(root, "status", "--porcelain", "--", *paths):
        raise DatasheetError("the files that the runs read have uncommitted changes")
    commit = git(root, "log", "-1", "--format=%h", "--", *paths)
    if not commit:
        raise DatasheetError("no commit holds the files that the runs read")
    return commit


# Besides the files that a run lists, the bench modules and the other views, less the
# datasheet's own generator and, for the sign-off runs, the datasheet run's own bench.
# make mc is no sign-off bench, so its own code dates the model sweep alone.
MC_CODE = "arbeon/mc.py"  # within arbeon, which the model sweep reads as well
SIGNOFF_DESIGN = {CONFIG, CORE_CONFIG, "arbeon", "model", "rtl", "flow", ":(exclude)arbeon/datasheet.py",
                  ":(exclude)arbeon/reference.py", f":(exclude){MC_CODE}"}
DATASHEET_DESIGN = SIGNOFF_DESIGN - {":(exclude)arbeon/reference.py"} | {REFERENCE_CONFIG}


def check_run(folder, root):
    """A finished sign-off run of the tree as it is now: its report and the inputs it read."""
    report = read_report(folder)
    changed = changed_inputs(report["inputs"], root)
    if changed:
        raise DatasheetError(f"{folder} was run on other files than these ({', '.join(changed[:4])}): "
                             "run signoff again")
    return report


# PENDING LIST
PENDING_LINE = re.compile(r"^(\S+)\s+(\S.*)$")


def read_pending(path):
    """{key: reason} of the pending list, in order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    pending = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = PENDING_LINE.match(line)
        if not match:
            raise DatasheetError(f"{path}: a pending row needs a key and a reason: {line!r}")
        pending[match.group(1)] = match.group(2).strip()
    return pending


# BENCH FIGURES
def run_figures(folder, names):
    """Figures that a run printed, from its command.log or run.log; every name must be there."""
    folder = Path(folder)
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"no log in {folder}")
    printed = parse_figures(logs[0].read_text(errors="replace"))
    missing = [name for name in names if name not in printed]
    if missing:
        raise DatasheetError(f"{logs[0]} has no {', '.join(missing)}")
    return {name: printed[name] for name in names}


def sample_runs(spec_folder, bench, prefix):
    """Run folders of a bench's mismatch samples at one point, in sample order."""
    pattern = re.compile(rf"^{re.escape(prefix)}_sample_(\d+)$")
    runs = []
    folder = Path(spec_folder) / bench
    if folder.is_dir():
        runs = [(int(match.group(1)), path) for path in folder.iterdir() if (match := pattern.match(path.name))]
    if not runs:
        raise DatasheetError(f"no {prefix} samples of bench {bench} in {spec_folder}")
    return [path for _, path in sorted(runs)]


# MEASUREMENTS
def sample_sigma(values):
    """Sample standard deviation, as signoff takes it for a sigma row."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise DatasheetError("a sigma needs two values or more")
    if not all(math.isfinite(value) for value in values):
        raise DatasheetError("a value is not finite")
    return statistics.stdev(values)


def reference_slope(points):
    """Change of a figure for a 1% move of VREF, from {vref: figure} at two VREF values or more."""
    if len(points) < 2:
        raise DatasheetError("the VREF slope needs two VREF values or more")
    vref = np.array(sorted(points), dtype=float)
    figure = np.array([points[key] for key in sorted(points)], dtype=float)
    if not np.all(np.isfinite(figure)) or np.ptp(vref) <= 0:
        raise DatasheetError("the VREF points are not finite or not apart")
    slope = np.polyfit(vref, figure, 1)[0]
    return float(slope * 0.01 * NOMINAL_VREF)


def level_curves(legs):
    """Vb(T) with M held at 8, 9 and 10, as sorted (temperatures, Vb) from the sweep's four legs.

    M = 9 is held on the rising 75 C leg and on the falling 35 C leg, which overlap, so their
    union covers the whole range.
    """
    for name in LEGS:
        if name not in legs:
            raise DatasheetError(f"no {name} leg")
    parts = {8: [legs["m0_up"]], 9: [legs["m0_down"], legs["m1_up"]], 10: [legs["m1_down"]]}
    curves = {}
    for level, pieces in parts.items():
        temp = np.concatenate([piece[0] for piece in pieces])
        vb = np.concatenate([piece[1] for piece in pieces])
        temp, unique = np.unique(np.round(temp, 6), return_index=True)
        curves[level] = (temp, vb[unique])
    return curves


def closed_loop(curves, trips, rising):
    """Vb(T) along a rising or falling sweep that steps M at the given switching temperatures.

    trips holds the 35 C and 75 C switching temperatures of that direction. The path runs
    over the temperatures of the curves in use; every point must lie inside its curve.
    """
    low, high = trips
    if not low < high:
        raise DatasheetError("the 35 C switch must lie below the 75 C switch")
    temp = np.unique(np.concatenate([curves[level][0] for level in LEVELS]))
    levels = np.where(temp < low, 8, np.where(temp < high, 9, 10))
    if not rising:
        levels = np.where(temp > high, 10, np.where(temp > low, 9, 8))
    vb = np.empty_like(temp)
    for level in LEVELS:
        x, y = curves[level]
        chosen = levels == level
        if np.any(temp[chosen] < x[0] - 1e-9) or np.any(temp[chosen] > x[-1] + 1e-9):
            raise DatasheetError(f"the M = {level} curve does not cover its part of the path")
        vb[chosen] = np.interp(temp[chosen], x, y)
    return temp, vb, levels


def straight_line(temp, vb):
    """Slope and intercept of a least-squares line through Vb(T)."""
    temp, vb = np.asarray(temp, dtype=float), np.asarray(vb, dtype=float)
    if temp.size < 2 or temp.shape != vb.shape or np.ptp(temp) <= 0:
        raise DatasheetError("a line needs two temperatures or more")
    slope, intercept = np.polyfit(temp, vb, 1)
    return float(slope), float(intercept)


def total_current(front_end_ua, controller_ua):
    """Supply current of front end and controller together, each a finite positive figure."""
    for value in (front_end_ua, controller_ua):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise DatasheetError(f"a supply current of {value!r} uA cannot be summed")
    return front_end_ua + controller_ua


# MODEL SWEEP
MODEL_SPREAD_HEADER = ["temp_c"] + [f"{kind}_m{level}_{unit}" for level in LEVELS for kind, unit in (("vb", "v"),
                                                                                                    ("sigma", "mv"))]
SWITCHING_HEADER = ["draw", "t35_rise_c", "t75_rise_c", "t75_fall_c", "t35_fall_c"]


def read_csv(path, header, what):
    data = csv_lines(path, header, f"the {what} is written by make mc, which has not been run")
    if len(data) < 2:
        raise DatasheetError(f"{path} holds fewer than two lines of data")
    table = []
    for number_of_line, line in enumerate(data, start=2):
        if len(line) != len(header):
            raise DatasheetError(f"{path}:{number_of_line}: {len(line)} fields")
        try:
            table.append([float(text) for text in line])
        except ValueError:
            raise DatasheetError(f"{path}:{number_of_line}: a field is not a number") from None
    return np.array(table)


def read_model_spread(path):
    """Mean Vb (V) and its sigma (mV) over the model's mismatch draws, for each M, against temperature."""
    table = read_csv(path, MODEL_SPREAD_HEADER, "model's mismatch sweep")
    if not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path}: a value is not finite")
    temp = table[:, 0]
    if temp[0] > -30 or temp[-1] < 105 or np.any(np.diff(temp) <= 0):
        raise DatasheetError(f"{path}: the temperatures do not rise from -30 to 105 C")
    if np.any(table[:, 2::2] < 0):
        raise DatasheetError(f"{path}: a sigma is negative")
    return {"temp": temp, "vb": {level: table[:, 1 + 2 * index] for index, level in enumerate(LEVELS)},
            "sigma": {level: table[:, 2 + 2 * index] for index, level in enumerate(LEVELS)}}


def read_model_switching(path):
    """{column: switching temperatures of every draw}; a draw that never switches is NaN."""
    table = read_csv(path, SWITCHING_HEADER, "model's switching table")
    draws = table[:, 0]
    if not np.all(np.isfinite(draws)) or np.any(draws != np.round(draws)) or len(set(draws)) != len(draws):
        raise DatasheetError(f"{path}: the draws are not distinct whole numbers")
    if np.any(np.isinf(table)):
        raise DatasheetError(f"{path}: a switching temperature is infinite")
    return {name: table[:, index] for index, name in enumerate(SWITCHING_HEADER) if index}


def finite_sigma(values):
    """Sample sigma of the finite values, and how many were not."""
    values = np.asarray(values, dtype=float)
    kept = values[np.isfinite(values)]
    return sample_sigma(kept), int(values.size - kept.size)


# CARD CURVES
CARD_HEADER = ["card", "cut", "m", "temp_c", "vb_mv"]
CARD_CURVES = [(card, cut, level) for card in CARDS for cut, levels in ((0, LEVELS), (1, (8,))) for level in levels]


def read_cards(path):
    """{(card, cut, M): (temperatures, Vb in mV)} from the cards bench; every curve covers -30 to 105 C."""
    data = csv_lines(path, CARD_HEADER, "the datasheet run's cards bench did not finish")
    points = {}
    for number_of_line, line in enumerate(data, start=2):
        if len(line) != len(CARD_HEADER) or line[0] not in CARDS or line[1] not in ("0", "1") \
                or line[2] not in ("8", "9", "10"):
            raise DatasheetError(f"{path}:{number_of_line}: not a card, cut, M, temperature and Vb")
        try:
            temp, vb = float(line[3]), float(line[4])
        except ValueError:
            raise DatasheetError(f"{path}:{number_of_line}: a field is not a number") from None
        if not (math.isfinite(temp) and math.isfinite(vb)):
            raise DatasheetError(f"{path}:{number_of_line}: a field is not finite")
        points.setdefault((line[0], int(line[1]), int(line[2])), []).append((temp, vb))
    curves = {}
    for key in CARD_CURVES:
        pairs = sorted(points.pop(key, []))
        temp = np.array([pair[0] for pair in pairs])
        if temp.size < 2 or temp[0] > -30 or temp[-1] < 105 or np.any(np.diff(temp) <= 0):
            raise DatasheetError(f"{path}: the curve at {key[0]}, cut {key[1]}, M = {key[2]} does not cover "
                                 "-30 to 105 C once")
        curves[key] = (temp, np.array([pair[1] for pair in pairs]))
    if points:
        raise DatasheetError(f"{path}: curves that the bench does not draw: {sorted(points)}")
    return curves


def card_spread(curves, temp, cut):
    """Vb at hbt_bcs less Vb at hbt_wcs, in mV, with M as rising temperature sets it (8 with Qd cut out)."""
    level = 8 + sum(temp > target for target in TARGETS.values()) if cut == 0 else 8
    return float(np.interp(temp, *curves[("hbt_bcs", cut, level)]) - np.interp(temp, *curves[("hbt_wcs", cut, level)]))


# TEXT
def paragraph(text):
    return textwrap.fill(text, WIDTH, break_long_words=False, break_on_hyphens=False)


def bullet(text):
    return textwrap.fill(text, WIDTH, initial_indent="- ", subsequent_indent="  ", break_long_words=False,
                         break_on_hyphens=False)


def number(value, digits=4):
    if value is None:
        return ""
    text = f"{value:.{digits}g}"
    return text.replace("e-0", "e-").replace("e+0", "e")


def quantity(value, unit, digits=4):
    return f"{number(value, digits)} {unit}".strip()


def list_table(header, lines, widths=None):
    """An RST list-table."""
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for line in [header] + lines:
        if len(line) != len(header):
            raise DatasheetError(f"a table line has {len(line)} cells, its header {len(header)}")
        for index, cell in enumerate(line):
            text.append(("   * - " if index == 0 else "     - ") + (str(cell) if str(cell) else " "))
    return "\n".join(text)


def condition_text(where):
    words = []
    for key, value in where.conditions:
        if key == "temp":
            words.append(f"{value} C")
        elif key == "tramp":
            words.append(f"{value.replace('u', ' us').replace('m', ' ms')} ramp")
        elif key == "vref":
            words.append(f"VREF {value} V")
        else:
            words.append(f"{key} {value}")
    return ", ".join(words)


def point_groups(result):
    """{conditions text: {corner: (value, statistic)}}, in the order of the values or, with none, the logged ones."""
    groups = {}
    for where, value in result.values or result.logged:
        groups.setdefault(condition_text(where), {})[where.corner] = (value, where.statistic)
    return groups


def result_lines(result_list):
    lines = []
    for result in result_list:
        row = result.row
        groups = point_groups(result) or {"": {}}
        for conditions, by_corner in groups.items():
            label = row.about[:1].upper() + row.about[1:]
            statistics_used = {statistic for _, statistic in by_corner.values() if statistic}
            extra = ", ".join(part for part in [conditions] + sorted(statistics_used) if part)
            label += f" ({extra})" if extra else ""
            cells = []
            for corner in CORNERS:
                if corner in by_corner:
                    cells.append(number(by_corner[corner][0]) + (" (log)" if not result.values else ""))
                elif result.status == "not measured" and (not row.corners or corner in row.corners):
                    cells.append("no figure")
                else:
                    cells.append("")
            status = result.status + (", stretch" if row.stretch else "")
            lines.append([label, row.limit, row.unit] + cells + [status, result.view])
    return lines


RESULT_HEADER = ["Row", "Limit", "Unit", "tt", "slow", "fast", "Status", "View"]
RESULT_WIDTHS = [34, 12, 6, 9, 9, 9, 10, 11]


# GENERATED PARTS
BEGIN = ".. BEGIN GENERATED {name}"
END = ".. END GENERATED {name}"


def replace_generated(text, name, body):
    """text with the part between the markers of name replaced by body."""
    begin, end = BEGIN.format(name=name), END.format(name=name)
    starts = [index for index, line in enumerate(text.splitlines()) if line.startswith(begin)]
    ends = [index for index, line in enumerate(text.splitlines()) if line.strip() == end]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DatasheetError(f"the document needs one '{begin}' line and one '{end}' line after it")
    lines = text.splitlines()
    return "\n".join(lines[: starts[0] + 1] + ["", body.strip(), ""] + lines[ends[0]:]) + "\n"


def generated_names(text):
    return re.findall(r"(?m)^\.\. BEGIN GENERATED (\w+)", text)


# INPUTS
@dataclass
class Inputs:
    root: Path
    build: Path
    rows: list
    results: list
    pending: dict
    commit: str  # of the sign-off runs
    views: dict
    core_report: dict
    core_results: list
    reference: dict  # {corner: {vref: (vb_mv, iref_ua)}}
    sweeps: dict  # {corner: (figures, curves)}, None where the sweep rows have no figure
    samples_27: list  # Vb in mV of each mismatch sample at tt, 27 C
    reference_view: str
    datasheet_commit: str
    mc_commit: str  # of the model sweep
    cards: dict  # {(card, cut, M): (temperatures, Vb in mV)}
    model: dict | None = None
    switching: dict | None = None

    def by_figure(self, figure):
        return [result for result in self.results if result.row.figure == figure]


SWEEP_FIGURES = ["t35_err_c", "t35_fall_c", "t75_err_c", "t75_fall_c", "hyst35_mv", "hyst75_mv", "step_mv"]


def swept_corners(spec_folder, judged):
    """Corners where the sweep bench printed its figures; every corner that its rows judged must be one.

    The sweep rows have no figure at all when the bench failed at one corner, so the other
    corners are taken from the bench's own logs.
    """
    printed = []
    for corner in CORNERS:
        log = Path(spec_folder) / "sweep" / corner / "command.log"
        if log.is_file() and parse_figures(log.read_text(errors="replace")):
            printed.append(corner)
    missing = sorted(set(judged) - set(printed))
    if missing:
        raise DatasheetError(f"the sweep rows have figures at {', '.join(missing)}, where the bench printed none")
    return printed


def read_sweeps(spec_folder, measured):
    """Figures and Vb(T) for each M from the sweep bench at each measured corner, None at the others."""
    sweeps = {corner: None for corner in CORNERS}
    for corner in measured:
        folder = Path(spec_folder) / "sweep" / corner
        figures = run_figures(folder, SWEEP_FIGURES)
        legs = {}
        for name in LEGS:
            try:
                names, kinds, values = read_raw(folder / f"{name}.raw")
                columns = voltage_columns(names, kinds)
            except SpiceError as error:
                raise DatasheetError(str(error)) from error
            if "vb" not in columns:
                raise DatasheetError(f"{folder / name}.raw has no Vb")
            legs[name] = (values[:, 0], values[:, columns["vb"]])
        sweeps[corner] = (figures, level_curves(legs))
    return sweeps


def read_reference(build):
    folder = Path(build) / "signoff" / "datasheet"
    values = read_values(folder / "spec" / "values.csv")
    found = {}
    for name, column in (("vref_vb", 0), ("vref_load", 1)):
        if name not in values:
            raise DatasheetError(f"the datasheet run has no {name} figures")
        for where, value in values[name]:
            found.setdefault(where.corner, {}).setdefault(float(where.condition("vref")), [None, None])[column] = value
    for corner in CORNERS:
        points = found.get(corner, {})
        if len(points) != 3 or any(None in pair for pair in points.values()):
            raise DatasheetError(f"the datasheet run lacks a VREF point at {corner}")
    return {corner: {vref: tuple(pair) for vref, pair in points.items()} for corner, points in found.items()}


def mismatch_samples(spec_folder, mismatch):
    """Vb in mV of each draw of the mismatch row, which must give the row's sigma.

    A row with no figure gives the draws that printed one, and none if it did not run.
    """
    if not mismatch or not (mismatch[0].values or mismatch[0].logged):
        return []
    runs = sample_runs(spec_folder, "vb", "tt_temp_27")
    if not mismatch[0].values:
        found = [parse_figures((path / "command.log").read_text(errors="replace")) if (path / "command.log").is_file()
                 else {} for path in runs]
        return [figures["vb_mv"] for figures in found if "vb_mv" in figures]
    samples = [run_figures(path, ["vb_mv"])["vb_mv"] for path in runs]
    sigma, row = sample_sigma(samples), mismatch[0].values[0][1]
    if not math.isclose(sigma, row, rel_tol=1e-4):
        raise DatasheetError(f"the vb samples give a sigma of {sigma:.5g} mV, the mismatch row {row:.5g} mV")
    return samples


def gather(root, build, partial):
    root, build = Path(root), Path(build)
    folder = build / "signoff" / "arbeon"
    settings = read_toml(root / CONFIG)
    library = settings.get("library", {}).get("cells", [])
    rows = load_rows(CONFIG, root)
    reports = [check_run(folder, root), check_run(build / "signoff" / "core", root),
               check_run(build / "signoff" / "datasheet", root)]
    inputs = [{name for name in report["inputs"] if not name.startswith("build/")} for report in reports]
    commit = design_commit(root, inputs[0] | inputs[1] | SIGNOFF_DESIGN)
    datasheet_commit = design_commit(root, inputs[2] | DATASHEET_DESIGN)
    mc_commit = design_commit(root, inputs[0] | SIGNOFF_DESIGN - {f":(exclude){MC_CODE}"})
    views = bench_views(folder / "spec", library)
    found = results(rows, read_values(folder / "spec" / "values.csv"), read_statuses(folder / "spec" / "table.md"),
                    views)
    add_run_notes(found, reports[0], folder / "spec")
    core_rows = load_rows(CORE_CONFIG, root)
    core_folder = build / "signoff" / "core"
    core_found = results(core_rows, read_values(core_folder / "spec" / "values.csv"),
                         read_statuses(core_folder / "spec" / "table.md"), bench_views(core_folder / "spec", ["core"]))
    add_run_notes(core_found, reports[1], core_folder / "spec")
    samples = mismatch_samples(folder / "spec", [result for result in found if result.row.name == "mismatch"])
    model = switching = None
    if not (partial and not (build / MODEL_SPREAD).exists() and not (build / MODEL_SWITCHING).exists()):
        model = read_model_spread(build / MODEL_SPREAD)
        switching = read_model_switching(build / MODEL_SWITCHING)
    judged = [where.corner for result in found if result.row.name == "switch_35" for where, _ in result.values]
    swept = swept_corners(folder / "spec", judged)
    reference_views = bench_views(build / "signoff" / "datasheet" / "spec", library)
    if reference_views.get("reference") != reference_views.get("cards"):
        raise DatasheetError("the datasheet run's reference and cards benches lack a folder or differ in view")
    return Inputs(root, build, rows, found, read_pending(root / PENDING), commit, views, reports[1], core_found,
                  read_reference(build), read_sweeps(folder / "spec", swept), samples, reference_views["reference"],
                  datasheet_commit, mc_commit,
                  read_cards(build / CARD_RUN), model, switching)


# DOCUMENT PARTS
def view_words(view):
    if view.endswith(" extracted") and view != "extracted":
        return f"schematic blocks with the {view[:-len(' extracted')]} extracted"
    return {"extracted": "extracted layout", "schematic": "schematic"}.get(view, view)


def run_name(inputs):
    return f"sign-off run of commit {inputs.commit}"


def corners_part(inputs):
    corners = corner_table(inputs.root)
    lines = []
    for name in CORNERS:
        if name not in corners:
            raise DatasheetError(f"no corner {name} in the configuration")
        entry = corners[name]
        params = entry.get("params", {})
        lines.append([name, entry.get("process", ""), quantity(entry["vdd"], "V"), quantity(params.get("vddc"), "V"),
                      quantity(params.get("vref"), "V"), quantity(entry["temp"], "C"),
                      ", ".join(entry.get(part, "typ") for part in ("res", "cap", "hbt"))])
    return list_table(["Corner", "MOS", "VDD", "VDDC", "VREF", "Temperature", "res, cap, hbt"], lines)


def results_part(inputs):
    spec = [result for result in inputs.results if result.row.locked]
    own = [result for result in inputs.results if not result.row.locked]
    core = inputs.core_results
    drc = inputs.core_report["checks"].get("drc", {}).get("status", "not run")
    lvs = inputs.core_report["checks"].get("lvs", {}).get("status", "not run")
    return "\n\n".join([
        paragraph(f"These tables are written by ``make datasheet`` from the {run_name(inputs)} (``signoff run`` "
                  "of the whole front end and of the drawn core). The view column gives the netlists that each "
                  "bench simulated: core extracted means the drawn core from its extraction and the other "
                  "blocks as schematics. A row that holds at typical alone leaves the other corners empty."),
        "Rows of the specification:",
        list_table(RESULT_HEADER, result_lines(spec), RESULT_WIDTHS),
        "Rows of the project:",
        list_table(RESULT_HEADER, result_lines(own), RESULT_WIDTHS),
        f"The drawn core alone (DRC {drc}, LVS {lvs}):",
        list_table(RESULT_HEADER, result_lines(core), RESULT_WIDTHS),
    ])


def supply_sentence(inputs, lacks):
    front = [result for result in inputs.by_figure(SUPPLY_CURRENT) if result.row.locked and result.values]
    if not front:
        lacks.append("the supply current of the front end, which the settle bench did not measure")
        return paragraph("The supply current of the front end was not measured in this run.")
    front_value = worst(front[0].row, front[0].values)[1]
    controller = [result for result in inputs.by_figure(FLOW_CURRENT) if result.values]
    text = (f"The front end draws {quantity(front_value, 'uA')} from VDD and VDDC together at typical, 3.3 V "
            f"and 27 C (settle bench, {view_words(front[0].view)}).")
    if not controller:
        lacks.append(f"the controller's VDDC current ({FLOW_CURRENT}), which is not in the sign-off run yet, and "
                     "so the total supply current")
        return paragraph(text + " The controller's VDDC current from the routed netlist is not in this run yet, "
                         "so the total of front end and controller is not given here.")
    controller_value = worst(controller[0].row, controller[0].values)[1]
    total = total_current(front_value, controller_value)
    return paragraph(text + f" The controller adds {quantity(controller_value, 'uA')} on VDDC (power report of "
                     f"the routed netlist at typical), so front end and controller draw {quantity(total, 'uA')} "
                     "together, against the specification's 16 uA.")


def figures_part(inputs, lacks):
    lines = []
    vb = [number(inputs.reference[corner][NOMINAL_VREF][0]) for corner in CORNERS]
    lines.append(["Vb at the corner's temperature", "mV"] + vb + ["datasheet run"])
    slopes = [number(1000 * straight_line(*inputs.sweeps[corner][1][9])[0], 3) if inputs.sweeps[corner]
              else "not measured" for corner in CORNERS]
    lines.append(["Vb slope with M = 9 held, -30 to 105 C", "mV/C"] + slopes + ["sweep bench"])
    dvref = [number(reference_slope({vref: pair[0] for vref, pair in inputs.reference[corner].items()}), 3)
             for corner in CORNERS]
    lines.append(["Vb change for a 1% rise of VREF", "mV"] + dvref + ["datasheet run"])
    load = [number(inputs.reference[corner][NOMINAL_VREF][1], 3) for corner in CORNERS]
    lines.append(["current drawn from VREF at 1.2 V", "uA"] + load + ["datasheet run"])
    header = ["Figure", "Unit", "tt, 27 C", "slow, -30 C", "fast, 105 C", "Run"]
    return "\n\n".join([
        list_table(header, lines, [36, 8, 12, 12, 12, 20]),
        paragraph(f"The sweep bench's figures come from the {run_name(inputs)}, on "
                  f"{view_words(inputs.views.get('sweep', ''))}. The datasheet run is ``signoff run`` of the "
                  f"datasheet's own configuration (tests/cases/datasheet.toml) on commit {inputs.datasheet_commit}, on "
                  f"{view_words(inputs.reference_view)}. Its reference bench holds the front end's operating point "
                  "as the vb bench does, with VREF at 1.188, 1.2 and 1.212 V, and the VREF change is the slope "
                  "of a line through the three."),
        supply_sentence(inputs, lacks),
    ])


def switching_part(inputs, lacks):
    lines = []
    for corner in CORNERS:
        if inputs.sweeps[corner] is None:
            lacks.append(f"the switching points at {corner}, where the sweep bench gave no figure")
            lines.append([corner] + ["not measured"] * 8)
            continue
        figures = inputs.sweeps[corner][0]
        rise35, rise75 = TARGETS[0] + figures["t35_err_c"], TARGETS[1] + figures["t75_err_c"]
        lines.append([corner, number(rise35), number(figures["t35_fall_c"]), number(rise35 - figures["t35_fall_c"]),
                      number(figures["hyst35_mv"], 3), number(rise75), number(figures["t75_fall_c"]),
                      number(rise75 - figures["t75_fall_c"]), number(figures["hyst75_mv"], 3)])
    header = ["Corner", "35 C rising", "35 C falling", "width, C", "width, mV",
              "75 C rising", "75 C falling", "width, C", "width, mV"]
    parts = [
        paragraph("Switching temperatures in C, from the sweep bench's open-loop legs in 1 C steps, so each is "
                  f"good to 0.5 C ({run_name(inputs)}, {view_words(inputs.views.get('sweep', ''))}). The width in "
                  "mV is the hysteresis seen at Vb:"),
        list_table(header, lines),
    ]
    if inputs.switching is None:
        lacks.append("the sigma of each switching temperature under mismatch, from the model sweep (make mc)")
        parts.append(paragraph("The sigma of each switching temperature under mismatch comes from the model "
                               "sweep (``make mc``), which was not in the build tree when this was written."))
    else:
        names = ["t35_rise_c", "t35_fall_c", "t75_rise_c", "t75_fall_c"]
        found = [finite_sigma(inputs.switching[name]) for name in names]
        count = len(inputs.switching[names[0]])
        parts.append(paragraph(f"Under mismatch ({count} draws of the model at typical, ``make mc`` on commit "
                               f"{inputs.mc_commit}) the switching temperatures have these sigmas, in C. A draw that "
                               "never switches between -30 and 105 C is counted apart:"))
        parts.append(list_table(["", "35 C rising", "35 C falling", "75 C rising", "75 C falling"],
                                [["sigma"] + [number(sigma, 3) for sigma, _ in found],
                                 ["draws with no switch"] + [str(missing) for _, missing in found]]))
    return "\n\n".join(parts)


def unmet_part(inputs):
    items = []
    stretch = []
    for config, result in [("arbeon", one) for one in inputs.results] + [("core", one) for one in inputs.core_results]:
        if result.status in ("met", "measured"):
            continue
        row = result.row
        best = "no figure"
        if result.values or result.logged:
            where, value = worst(row, result.values or result.logged)
            place = ", ".join(part for part in (where.corner, condition_text(where), where.statistic) if part)
            best = f"{quantity(value, row.unit)} at {place} ({row.limit})"
            best += "" if result.values else ", the worst that the finished runs printed"
        said = f" Signoff: {result.note}." if result.note else ""
        if row.stretch:
            stretch.append(f"The stretch row ``{row.name}`` reads {best}.{said} It gates nothing.")
            continue
        reason = inputs.pending.get(f"{config}:spec:{row.name}")
        reason = f"Pending: {reason}." if reason else "It is not on the pending list, so CI fails on it."
        items.append(bullet(f"``{row.name}``: {best}.{said} {reason}"))
    parts = []
    if items:
        parts.append(paragraph(f"These rows stand unmet in the {run_name(inputs)}, each with its worst figure "
                               "there and its reason from the pending list:"))
        parts.append("\n".join(items))
    else:
        parts.append(paragraph(f"Every binding and project row is met in the {run_name(inputs)}."))
    parts += [paragraph(text) for text in stretch]
    open_parts = [bullet(f"{key}: {reason}") for key, reason in inputs.pending.items() if ":" not in key]
    if open_parts:
        parts.append("Parts still open on the pending list:")
        parts.append("\n".join(open_parts))
    return "\n\n".join(parts)


def plots_part(inputs, lacks):
    sweep_view = view_words(inputs.views.get("sweep", ""))
    signoff_run = run_name(inputs)
    datasheet_run = f"datasheet run of commit {inputs.datasheet_commit}, {view_words(inputs.reference_view)}"
    model_run = f"``make mc`` on commit {inputs.mc_commit}"
    switching = ("Vb less a straight line along a rising (solid) and a falling (dashed) temperature sweep, "
                 "with M held at each level in grey, from the sweep bench's open-loop legs "
                 f"({signoff_run}, {sweep_view}).")
    cards = ("Left: Vb(T) less a straight line at the three HBT cards with Qd in use for M = 8, 9 and 10 "
             "(solid) and cut out (dashed), from the cards bench with M held (" + datasheet_run + "). Right: "
             "spread of Vb between the fast and slow cards with Qd in use (M as rising temperature sets it) and "
             f"cut out, from the same curves, and the spread bench's points ({signoff_run}, "
             f"{view_words(inputs.views.get('spread', ''))}).")
    runs = [result for result in inputs.results if result.row.name == "mismatch"]
    count = str(len(inputs.samples_27))
    if runs and not runs[0].values:
        count += f" of {runs[0].row.samples} draws that ran, as the mismatch row has no figure"
    mismatch = (f"Vb at 27 C, typical, under mismatch, about its mean, from the vb bench's {count} "
                f"({signoff_run}, {view_words(inputs.views.get('vb', ''))}).")
    if not inputs.samples_27:
        lacks.append("the transistors' mismatch draws at 27 C, as the mismatch row has no figure in the sign-off run")
        mismatch = (f"The mismatch row has no figure in the {signoff_run}, so no transistor draws are shown.")
    if inputs.model is None:
        lacks.append("the model's Vb(T) and Vb sigma against temperature, from the model sweep (make mc)")
        mismatch += " The model's sigma against temperature waits for the model sweep (``make mc``)."
    else:
        cards = cards.replace("(dashed), from", "(dashed), the model's mean Vb for each M dotted, from")
        cards += f" The model's curves come from {model_run}."
        mismatch = ("Left: " + mismatch + " The curve is a normal distribution with the model's sigma at 27 C, "
                    f"M = 8 ({model_run}). Right: sigma of Vb against temperature for each M from the model, and "
                    "the mismatch rows' figures at 27 and 105 C on the transistors.")
    parts = []
    for name, caption in (("switching", switching), ("cards", cards), ("mismatch", mismatch)):
        text = textwrap.fill(caption, WIDTH, initial_indent="   ", subsequent_indent="   ", break_long_words=False,
                             break_on_hyphens=False)
        parts.append(f".. figure:: {Path(PLOTS[name]).name}\n   :width: 100%\n\n{text}")
    return "\n\n".join(parts)


def lacks_part(lacks):
    if not lacks:
        return "Nothing is missing from this datasheet."
    return "This datasheet still lacks:\n\n" + "\n".join(bullet(item) for item in lacks)


# PLOTS
def new_figure(width, height, panels=1):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, panels, figsize=(width, height), squeeze=False)
    return pyplot, figure, list(axes[0])


def save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": None})
    pyplot.close(figure)


def plot_switching(inputs, path):
    pyplot, figure, axes = new_figure(9.0, 3.2, len(CORNERS))
    for axis, corner in zip(axes, CORNERS):
        axis.set_title(corner)
        axis.set_xlabel("temperature, C")
        if inputs.sweeps[corner] is None:
            axis.text(0.5, 0.5, "no sweep figures", ha="center", transform=axis.transAxes)
            continue
        figures, curves = inputs.sweeps[corner]
        slope, intercept = straight_line(*curves[9])
        for level in LEVELS:
            temp, vb = curves[level]
            axis.plot(temp, 1000 * (vb - slope * temp - intercept), color="0.75", linewidth=0.8)
        rising = (TARGETS[0] + figures["t35_err_c"], TARGETS[1] + figures["t75_err_c"])
        falling = (figures["t35_fall_c"], figures["t75_fall_c"])
        for trips, up, style, colour in ((rising, True, "-", "tab:red"), (falling, False, "--", "tab:blue")):
            temp, vb, _ = closed_loop(curves, trips, up)
            axis.plot(temp, 1000 * (vb - slope * temp - intercept), style, color=colour, linewidth=1.2,
                      label="rising" if up else "falling")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("Vb less a line, mV")
    axes[0].legend(fontsize=8)
    save(pyplot, figure, path)


def spread_points(inputs):
    """{corner: [(temp, comp_mv, cut_mv)]} from the spread bench's runs."""
    folder = inputs.build / "signoff" / "arbeon" / "spec" / "spread"
    points = {}
    for result in inputs.results:
        if result.row.figure != "spread.ratio":
            continue
        for where, _ in result.values:
            run = folder / f"{where.corner}_temp_{where.condition('temp')}"
            figures = run_figures(run, ["comp_mv", "cut_mv"])
            point = (float(where.condition("temp")), figures["comp_mv"], figures["cut_mv"])
            if point not in points.setdefault(where.corner, []):
                points[where.corner].append(point)
    if not points:
        raise DatasheetError("the spread bench gave no points")
    return points


def plot_cards(inputs, path):
    pyplot, figure, (curves_axis, spread_axis) = new_figure(9.0, 3.4, 2)
    slope, intercept = straight_line(*inputs.cards[("hbt_typ", 0, 9)])
    colours = {"hbt_bcs": "tab:red", "hbt_typ": "k", "hbt_wcs": "tab:blue"}
    for card, cut, level in CARD_CURVES:
        temp, vb = inputs.cards[(card, cut, level)]
        curves_axis.plot(temp, vb - slope * temp - intercept, "-" if cut == 0 else "--", color=colours[card],
                         linewidth=0.9, label=card if (cut, level) == (0, 8) else None)
    if inputs.model is not None:
        temp = inputs.model["temp"]
        for level in LEVELS:
            curves_axis.plot(temp, 1000 * inputs.model["vb"][level] - slope * temp - intercept, ":", color="0.4",
                             linewidth=1.0, label="model" if level == 8 else None)
    curves_axis.set_ylabel("Vb less a line, mV")
    curves_axis.legend(fontsize=7)

    temp = np.arange(-30.0, 105.5, 1.0)
    for cut, style, label in ((0, "-", "in use"), (1, "--", "cut out")):
        spread_axis.plot(temp, [card_spread(inputs.cards, t, cut) for t in temp], style, color="k", linewidth=0.9,
                         label=label)
    markers = {"tt": "o", "slow": "v", "fast": "^"}
    for corner, points in spread_points(inputs).items():
        at = [point[0] for point in points]
        spread_axis.plot(at, [point[1] for point in points], markers[corner], color="tab:green",
                         label=f"spread bench, {corner}")
        spread_axis.plot(at, [point[2] for point in points], markers[corner], color="tab:green", mfc="none")
    spread_axis.set_ylabel("Vb(hbt_bcs) less Vb(hbt_wcs), mV")
    spread_axis.legend(fontsize=7, ncol=2)
    for axis in (curves_axis, spread_axis):
        axis.set_xlabel("temperature, C")
        axis.grid(alpha=0.3)
    save(pyplot, figure, path)


def plot_mismatch(inputs, path):
    panels = 1 if inputs.model is None else 2
    pyplot, figure, axes = new_figure(4.6 * panels, 3.2, panels)
    histogram = axes[0]
    edges = np.linspace(-6.0, 6.0, 25)
    if inputs.samples_27:
        samples = np.array(inputs.samples_27)
        histogram.hist(np.clip(samples - samples.mean(), edges[0], edges[-1]), bins=edges, density=True,
                       color="tab:green", alpha=0.6,
                       label=f"transistors, {len(samples)} draws, sigma {number(sample_sigma(samples), 3)} mV")
    if inputs.model is not None:
        sigma = float(np.interp(27.0, inputs.model["temp"], inputs.model["sigma"][8]))
        x = np.linspace(edges[0], edges[-1], 200)
        histogram.plot(x, np.exp(-0.5 * (x / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi)), color="k",
                       label=f"model, sigma {number(sigma, 3)} mV")
        trend = axes[1]
        for level in LEVELS:
            trend.plot(inputs.model["temp"], inputs.model["sigma"][level], label=f"model, M = {level}")
        for name, temp in (("mismatch", 27.0), ("mismatch_hot", 105.0)):
            for result in inputs.results:
                if result.row.name == name and result.values:
                    trend.plot([temp], [result.values[0][1]], "o", color="tab:green",
                               label="transistors, mismatch rows" if name == "mismatch" else None)
        trend.set_xlabel("temperature, C")
        trend.set_ylabel("sigma of Vb, mV")
        trend.legend(fontsize=7)
        trend.grid(alpha=0.3)
    if not inputs.samples_27 and inputs.model is None:
        raise DatasheetError("there is no mismatch figure to plot, from the transistors or the model")
    histogram.set_xlabel("Vb less its mean, mV")
    histogram.set_ylabel("density, 1/mV")
    histogram.legend(fontsize=7)
    histogram.grid(alpha=0.3)
    save(pyplot, figure, path)


# MAIN
def write(inputs):
    """Regenerate the plots and the document's generated parts; returns what the datasheet still lacks."""
    lacks = []
    document = inputs.root / DOCUMENT
    if not document.is_file():
        raise DatasheetError(f"missing {document}")
    parts = {
        "corners": corners_part(inputs),
        "figures": figures_part(inputs, lacks),
        "switching": switching_part(inputs, lacks),
        "results": results_part(inputs),
        "plots": plots_part(inputs, lacks),
        "unmet": unmet_part(inputs),
    }
    parts["lacks"] = lacks_part(lacks)
    text = document.read_text()
    if sorted(generated_names(text)) != sorted(parts):
        raise DatasheetError(f"{document} has the generated parts {generated_names(text)}, not {sorted(parts)}")
    for name, body in parts.items():
        text = replace_generated(text, name, body)
    plot_switching(inputs, inputs.root / PLOTS["switching"])
    plot_cards(inputs, inputs.root / PLOTS["cards"])
    plot_mismatch(inputs, inputs.root / PLOTS["mismatch"])
    document.write_text(text)
    return lacks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arbeon.datasheet")
    parser.add_argument("--build", default="build", help="folder of the sign-off runs and the model sweep")
    parser.add_argument("--partial", action="store_true",
                        help="write the datasheet without the model sweep, saying so in its text")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        inputs = gather(root, root / args.build, args.partial)
        lacks = write(inputs)
    except DatasheetError as error:
        print(f"make datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {DOCUMENT} and {', '.join(PLOTS.values())} from the {run_name(inputs)}")
    for item in lacks:
        print(f"lacks {item}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
