import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/arbeon_ctrl.sv")
MODEL = Path("benches/arbeon_fe_logic.sv")
BENCH = Path("benches/arbeon_ctrl_tb.sv")
RESET_TEST = Path("benches/arbeon_ctrl_reset_tb.sv")
TOOLS = ("iverilog", "vvp", "yosys")
TIME_LIMIT_S = 600

FAIL_LINE = re.compile(r"^FAIL\b", re.MULTILINE)
FINISHED = re.compile(r"\$finish called at", re.MULTILINE)


class LogicError(RuntimeError):
    """A logic simulation could not run, or its log cannot be read."""


def printed_count(log, name):
    """The count a testbench printed as 'name = N', which must match its FAIL lines."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", log, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise LogicError(f"'{name} = {found[0]}' is not a count")
    if not FINISHED.search(log):
        raise LogicError("the simulation did not reach $finish")
    count = int(found[0])
    failed = len(FAIL_LINE.findall(log))
    if failed != count:
        raise LogicError(f"{name} is {count} but the log holds {failed} FAIL lines")
    return count


def kit_cells():
    """The kit's typical Liberty and cell models, for the gate-level runs."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LogicError("PDK_ROOT is not set")
    cells = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    liberty = cells / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    models = [cells / "verilog" / "sg13g2_stdcell.v", cells / "verilog" / "sg13g2_udp.v"]
    for path in [liberty, *models]:
        if not path.is_file():
            raise LogicError(f"missing {path}")
    return liberty, models


def run(command, folder, log_name):
    try:
        result = subprocess.run(
            [str(part) for part in command],
            cwd=folder,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=TIME_LIMIT_S,
        )
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{command[0]} ran past {TIME_LIMIT_S} s") from error
    (Path(folder) / log_name).write_text(result.stdout)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited {result.returncode}, see {Path(folder) / log_name}")
    return result.stdout


def synthesise(root, folder, liberty):
    """A gate netlist of the controller on the kit's typical cells."""
    netlist = folder / "arbeon_ctrl_gates.v"
    script = "; ".join(
        [
            f"read_slang {root / RTL}",
            "synth -top arbeon_ctrl -flatten",
            f"dfflibmap -liberty {liberty}",
            f"abc -liberty {liberty}",
            "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
            "opt_clean",
            f"write_verilog -noattr {netlist}",
        ]
    )
    run(["yosys", "-q", "-p", script], folder, "yosys.log")
    return netlist


def simulate(sources, folder, name):
    # The kit's cell models carry specify blocks that Icarus cannot read, and no delay is needed here.
    run(["iverilog", "-g2012", "-gno-specify", "-o", f"{name}.vvp", *sources], folder, f"{name}_build.log")
    return run(["vvp", "-n", f"{name}.vvp"], folder, f"{name}.log")


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "logic")
    try:
        for tool in TOOLS:
            if shutil.which(tool) is None:
                raise LogicError(f"missing {tool}")
        for path in (RTL, MODEL, BENCH, RESET_TEST):
            if not (root / path).is_file():
                raise LogicError(f"missing {path}")
        folder.mkdir(parents=True, exist_ok=True)
        liberty, models = kit_cells()
        gates = synthesise(root, folder, liberty)

        bench = [root / MODEL, root / BENCH]
        reset = [root / RESET_TEST]
        figures = {
            "failures_rtl": printed_count(simulate([root / RTL, *bench], folder, "bench_rtl"), "failures"),
            "failures_gates": printed_count(simulate([gates, *bench, *models], folder, "bench_gates"), "failures"),
            "unknown_outputs_rtl": printed_count(
                simulate([root / RTL, *reset], folder, "reset_rtl"), "unknown_outputs"
            ),
            "unknown_outputs_gates": printed_count(
                simulate([gates, *reset, *models], folder, "reset_gates"), "unknown_outputs"
            ),
        }
    except (LogicError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    figures["failures"] = figures["failures_rtl"] + figures["failures_gates"]
    figures["unknown_outputs"] = figures["unknown_outputs_rtl"] + figures["unknown_outputs_gates"]
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
