import argparse
import json
import math
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from arbeon.fit import FitError, switching_temperature, thermal_voltage
from arbeon.model import COLD, HOT, REFERENCE_TEMP, SELECTS, compile_model, held_curves, run_model
from arbeon.signoff_env import Bench, BenchError
from arbeon.spice import SpiceError
from arbeon.start import first_start

DRAWS = 200
SEED = 1
STEP = 1.0

# MISMATCH FROM THE TRANSISTOR RUNS
# Vbe sigma of one npn13G2 instance over 30 seeds (Sizing tables, Measured figures), and
# the vb bench's Vb sigma at 27 C over 30 seeds on the extracted core (README, Status and
# results). The HBT terms come from the instance counts of the core. What the vb bench
# shows beyond them (Ipt copies, mirror ratios, Rx/Rpt and the VREF string) is drawn as
# one relative error of Rxt, sized so the model's Vb sigma at 27 C matches the bench.
INSTANCE_VBE_SIGMA = 2.66e-3  # V
VB_SIGMA_27 = 1.61e-3  # V
GROUPS = {"q1": "Q1", "q2": "Q2", "qb": "QB", "qs": "QS", "qd8": "QD8", "qd9": "QD9", "qd10": "QD10"}
DRAWN = ("q1", "q2", "qb", "qs", "qd8", "qd9", "qd10", "rxt")
PROBE = 1e-3  # relative step of Rxt for its sensitivity


def instance_counts(text):
    """npn13G2 instances of each HBT group in the core's netlist."""
    counts = {}
    for group, prefix in GROUPS.items():
        pattern = re.compile(rf"^X{prefix}_\d+\s+\S+\s+\S+\s+\S+\s+\S+\s+npn13G2\b", re.IGNORECASE | re.MULTILINE)
        counts[group] = len(pattern.findall(text))
        if counts[group] == 0:
            raise FitError(f"no {prefix} instances in the core netlist")
    return counts


def area_sigma(vbe_sigma, nf, temp_c=27.0):
    """Relative emission-area sigma of one instance from its Vbe sigma."""
    if not (vbe_sigma > 0 and nf > 0):
        raise FitError("Vbe sigma and nf must be positive")
    return vbe_sigma / (nf * float(thermal_voltage(temp_c)))


def draw_sets(parameters, counts, sigma, rxt_sigma, normals):
    """One parameter set for each row of standard normals, in the order of DRAWN."""
    normals = np.asarray(normals, dtype=float)
    if normals.ndim != 2 or normals.shape[1] != len(DRAWN):
        raise FitError(f"normals must have {len(DRAWN)} columns")
    sets = []
    for row in normals:
        area = {group: math.exp(sigma / math.sqrt(counts[group]) * z) for group, z in zip(DRAWN, row) if group != "rxt"}
        drawn = dict(parameters)
        drawn.update(
            a1=area["q1"], a2=area["q2"], d8=area["qd8"], d9=area["qd9"], d10=area["qd10"],
            is_b=parameters["is_b"] * area["qb"], is_s=parameters["is_s"] * area["qs"],
            rxt=parameters["rxt"] * (1 + rxt_sigma * row[-1]),
        )
        sets.append(drawn)
    return sets


def spread(values):
    """Sample sigma along the first axis, ignoring draws that never switch."""
    values = np.asarray(values, dtype=float)
    kept = np.isfinite(values)
    count = kept.sum(axis=0)
    if np.any(count < 2):
        raise FitError("fewer than two draws to take a sigma from")
    mean = np.nansum(values, axis=0) / count
    return np.sqrt(np.nansum((values - mean) ** 2, axis=0) / (count - 1))


def other_sigma(hbt_sigma, total_sigma, sensitivity):
    """Relative sigma of the lumped ratio error, from the Vb sigma it must add."""
    if sensitivity == 0 or not math.isfinite(sensitivity):
        raise FitError("Vb does not move with Rxt")
    rest = total_sigma**2 - hbt_sigma**2
    return math.sqrt(rest) / abs(sensitivity) if rest > 0 else 0.0


def switching_table(temp, runs, draws, trips):
    """Switching temperatures of each draw: rising at 35 and 75 C, falling at 75 and 35 C."""
    rows = []
    for index in range(draws):
        rows.append([
            switching_temperature(temp, runs[(index, 8)][1], trips["35"]["rise_v"]),
            switching_temperature(temp, runs[(index, 9)][1], trips["75"]["rise_v"]),
            switching_temperature(temp, runs[(index, 10)][1], trips["75"]["fall_v"]),
            switching_temperature(temp, runs[(index, 9)][1], trips["35"]["fall_v"]),
        ])
    return np.array(rows)


SWITCHES = ("t35_rise_c", "t75_rise_c", "t75_fall_c", "t35_fall_c")


def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cpu_of_all():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + cpu_of_children()


def run(record, core_text, root, out, draws=DRAWS, seed=SEED):
    parameters = record["parameters"]
    counts = instance_counts(core_text)
    sigma = area_sigma(INSTANCE_VBE_SIGMA, parameters["nf"])
    normals = np.random.default_rng(seed).standard_normal((draws, len(DRAWN)))
    osdi = compile_model(root, out / "model")

    # HBT DRAWS AND RXT SENSITIVITY
    probe = dict(parameters, rxt=parameters["rxt"] * (1 + PROBE))
    sets = [parameters, probe] + draw_sets(parameters, counts, sigma, 0.0, normals)
    temp, runs = run_model(sets, osdi, out / "model", "hbt_draws", COLD, HOT, STEP)
    at27 = int(np.argmin(np.abs(temp - 27.0)))
    sensitivity = (runs[(1, 8)][0][at27] - runs[(0, 8)][0][at27]) / PROBE
    hbt_sigma = float(spread([runs[(2 + i, 8)][0][at27] for i in range(draws)]))
    rxt_sigma = other_sigma(hbt_sigma, VB_SIGMA_27, sensitivity)

    # FULL DRAWS
    sets = draw_sets(parameters, counts, sigma, rxt_sigma, normals)
    temp, runs = run_model(sets, osdi, out / "model", "draws", COLD, HOT, STEP)
    vb = {m: np.array([runs[(i, m)][0] for i in range(draws)]) for m in SELECTS}
    vs = {m: np.array([runs[(i, m)][1] for i in range(draws)]) for m in SELECTS}
    switches = switching_table(temp, runs, draws, record["trips"])
    summary = {
        "draws": draws, "seed": seed, "area_sigma_pct": 100 * sigma, "rxt_sigma_pct": 100 * rxt_sigma,
        "vb_hbt_sigma_27_mv": 1000 * hbt_sigma,
        "vb_sigma_27_mv": 1000 * float(spread(vb[8][:, at27])),
        "vb_sigma_105_mv": 1000 * float(spread(vb[10][:, -1])),
        "vs_vb_sigma_27_mv": 1000 * float(spread(vs[8][:, at27] - vb[8][:, at27])),
    }
    for column, name in enumerate(SWITCHES):
        values = switches[:, column]
        summary[name.replace("_c", "_mean_c")] = float(np.nanmean(values))
        summary[name.replace("_c", "_sigma_c")] = float(spread(values))
        summary[name.replace("_c", "_missing")] = int(np.sum(~np.isfinite(values)))
    return temp, vb, switches, summary


# OUTPUT
def write_tables(out, temp, vb, switches, summary):
    sigma = {m: 1000 * spread(vb[m]) for m in SELECTS}
    with open(out / "vb_spread.csv", "w") as handle:
        handle.write("temp_c," + ",".join(f"vb_m{m}_v,sigma_m{m}_mv" for m in SELECTS) + "\n")
        for k, t in enumerate(temp):
            fields = [f"{t:g}"] + [f"{np.mean(vb[m][:, k]):.6f},{sigma[m][k]:.4f}" for m in SELECTS]
            handle.write(",".join(fields) + "\n")
    with open(out / "switching.csv", "w") as handle:
        handle.write("draw," + ",".join(SWITCHES) + "\n")
        for index, row in enumerate(switches):
            handle.write(f"{index}," + ",".join(f"{value:.3f}" for value in row) + "\n")
    (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return sigma


def plot(out, temp, sigma, switches, targets=(35.0, 75.0)):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 2.8), dpi=100)
    for m in SELECTS:
        left.plot(temp, sigma[m], label=f"M = {m}")
    left.set_xlabel("temperature (C)")
    left.set_ylabel("sigma of Vb (mV)")
    left.legend(frameon=False, fontsize=8)
    left.grid(alpha=0.3)
    for column, name in enumerate(SWITCHES[:2]):
        values = switches[:, column]
        right.hist(values[np.isfinite(values)] - targets[column], bins=20, alpha=0.6, label=name[1:3] + " C, rising")
    right.set_xlabel("switching temperature less target (C)")
    right.set_ylabel("draws")
    right.legend(frameon=False, fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "mc.png")
    plt.close(figure)


def transistor_sweep(header, netlist, root, folder):
    """CPU seconds of one transistor sweep over the same temperatures, M held at 8, from its own first start."""
    bench = Bench(header=Path(header).read_text(), netlist=Path(netlist).resolve(), folder=Path(folder), corner="tt",
                  temp=27.0, vdd=3.3, vddc=1.2, vref=1.2, seed=0)
    before = cpu_of_children()
    state = first_start(bench, root, REFERENCE_TEMP, SELECTS[8], "front_end_start")
    temp, _ = held_curves(bench, root, state, SELECTS[8], "front_end_m8", step=STEP, nodes=("vb",))
    if temp.size != int(round((HOT - COLD) / STEP)) + 1:
        raise SpiceError(f"the transistor sweep reached {temp.size} temperatures")
    return cpu_of_children() - before


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch sweep of the Vb model")
    parser.add_argument("--record", required=True, help="model.json of a model bench run")
    parser.add_argument("--header", required=True, help="that run's header, for the transistor sweep")
    parser.add_argument("--netlist", required=True, help="that run's cells")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    root = Path.cwd()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        record = json.loads(Path(arguments.record).read_text())
        core = (root / "cells" / "core.spice").read_text()
        start, cpu = time.time(), cpu_of_all()
        temp, vb, switches, summary = run(record, core, root, out)
        sigma = write_tables(out, temp, vb, switches, summary)
        plot(out, temp, sigma, switches)
        summary["model_wall_s"] = time.time() - start
        summary["model_cpu_s"] = cpu_of_all() - cpu
        summary["transistor_sweep_cpu_s"] = transistor_sweep(arguments.header, arguments.netlist, root, out / "transistor")
        (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    except (OSError, ValueError, KeyError, BenchError, SpiceError, FitError) as error:
        print(f"make mc failed: {error}", file=sys.stderr)
        return 1
    for name, value in summary.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
