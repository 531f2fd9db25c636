import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "arbeon_ctrl"
CONFIG = Path("flow/config.mk")
REPORT = Path("flow/report.tcl")
WORK = Path("build/flow")
VDDC_TYPICAL = 1.2  # V, the typical library's supply
POWER_CORNER = "typ"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout")
TIME_LIMIT_S = 1500

POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
SLACK_LINE = re.compile(r"^(setup|hold)_slack_(\w+)_ns = (\S+)$", re.MULTILINE)


class FlowError(RuntimeError):
    """The flow did not run to the end, or one of its reports cannot be read."""


# REPORT READERS
def corner_power_w(report, corner):
    """Total power in W of one corner's table in the flow's report_power section."""
    lines = report.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip() == f"Corner: {corner}"]
    if len(starts) != 1:
        raise FlowError(f"expected one power table for corner {corner}, found {len(starts)}")
    for line in lines[starts[0] + 1 :]:
        if line.startswith("Corner:"):
            break
        match = POWER_TOTAL.match(line)
        if match:
            try:
                total = float(match.group(4))
            except ValueError as error:
                raise FlowError(f"unreadable total power line: {line.strip()}") from error
            if not (math.isfinite(total) and total > 0):
                raise FlowError(f"total power of corner {corner} is {total}")
            return total
    raise FlowError(f"the power table of corner {corner} has no Total line")


def vddc_current_ua(report):
    """VDDC current in uA of the routed controller at the typical library."""
    return 1e6 * corner_power_w(report, POWER_CORNER) / VDDC_TYPICAL


def worst_slacks(text, corners=CORNERS):
    """Worst setup and hold slack in ns over the corners, from the lines that report.tcl prints."""
    found = {}
    for kind, corner, value in SLACK_LINE.findall(text):
        if (kind, corner) in found:
            raise FlowError(f"{kind} slack at {corner} was printed twice")
        try:
            found[(kind, corner)] = float(value)
        except ValueError as error:
            raise FlowError(f"{kind} slack at {corner} is {value!r}") from error
        if not math.isfinite(found[(kind, corner)]):
            raise FlowError(f"{kind} slack at {corner} is {value}")
    worst = {}
    for kind in ("setup", "hold"):
        values = []
        for corner in corners:
            if (kind, corner) not in found:
                raise FlowError(f"no {kind} slack at {corner}")
            values.append(found[(kind, corner)])
        worst[kind] = min(values)
    return worst["setup"], worst["hold"]


def metric(metrics, key):
    """A count from the flow's metrics."""
    if key not in metrics:
        raise FlowError(f"the flow's metrics hold no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{key} is {value!r}")
    if not math.isfinite(value) or value < 0 or value != int(value):
        raise FlowError(f"{key} is {value!r}, not a count")
    return int(value)


def drc_items(lyrdb_text):
    """Items of a KLayout report database; one that holds no items list is not a report."""
    if "<report-database>" not in lyrdb_text or "<items" not in lyrdb_text or "</report-database>" not in lyrdb_text:
        raise FlowError("the DRC report is not a KLayout report database")
    return lyrdb_text.count("<item>")


# RUN
def run(command, log, env=None):
    with open(log, "w") as out:
        try:
            code = subprocess.call(
                [str(part) for part in command], stdout=out, stderr=subprocess.STDOUT, env=env, timeout=TIME_LIMIT_S
            )
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"{command[0]} ran past {TIME_LIMIT_S} s, see {log}") from error
    if code != 0:
        raise FlowError(f"{command[0]} exited {code}, see {log}")
    return Path(log).read_text(errors="replace")


def main():
    root = Path.cwd()
    work = root / WORK
    start = os.times()
    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not (Path(flow_home) / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
        for tool in TOOLS:
            if shutil.which(tool) is None:
                raise FlowError(f"missing {tool}")
        platform = Path(flow_home) / "platforms" / PLATFORM
        deck = platform / "drc" / "sg13g2_minimal.lydrc"
        for path in (root / CONFIG, root / REPORT, deck):
            if not path.is_file():
                raise FlowError(f"missing {path}")

        # STOCK FLOW
        # The build starts empty, so that no result of an earlier run is read.
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        run(
            ["make", "-C", flow_home, f"DESIGN_CONFIG={root / CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1",
             "finish", "drc"],
            work / "flow.log",
        )
        results = work / "results" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"

        # DRC WITHOUT DENSITY
        # The kit's global density rules hold for the whole die, whose fill the block cannot
        # carry alone, so the deck runs again without them for the violation count.
        local_drc = reports / "6_drc_local.lyrdb"
        run(
            ["klayout", "-zz", "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={local_drc}",
             "-rd", "densityRules=false", "-r", deck],
            work / "drc_local.log",
        )

        # TIMING AT SLOW AND FAST
        env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_PLATFORM=str(platform))
        timing = run(["openroad", "-no_init", "-exit", root / REPORT], work / "report.log", env=env)

        setup, hold = worst_slacks(timing)
        route = json.loads((logs / "5_2_route.json").read_text())
        final = json.loads((logs / "6_report.json").read_text())
        figures = {
            "setup_slack_ns": setup,
            "hold_slack_ns": hold,
            "route_drc": metric(route, "detailedroute__route__drc_errors"),
            "antenna_nets": metric(route, "detailedroute__antenna__violating__nets"),
            "drv": sum(metric(final, f"finish__timing__drv__{key}") for key in ("max_slew", "max_cap", "max_fanout")),
            "drc_items": drc_items(local_drc.read_text()),
            "density_items": drc_items((reports / "6_drc.lyrdb").read_text()) - drc_items(local_drc.read_text()),
        }
        figures["violations"] = figures["route_drc"] + figures["antenna_nets"] + figures["drv"] + figures["drc_items"]
        figures["vddc_current_ua"] = vddc_current_ua((reports / "6_finish.rpt").read_text())
    except (FlowError, OSError, ValueError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    end = os.times()
    figures["cpu_s"] = (end.children_user - start.children_user) + (end.children_system - start.children_system)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
