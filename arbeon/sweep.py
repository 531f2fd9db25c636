"""Figures of the temperature sweep: switching points, steps, edges and hysteresis.

Run after the sweep deck as `python3 -m arbeon.sweep`; it reads the deck's wrdata files
from $SIGNOFF_DIR and prints name = number lines.
"""

import os
import sys
from pathlib import Path

import numpy as np

from arbeon.measure import MeasureError, code_changes, logic_levels, step_at
from arbeon.spice import read_wrdata

TARGETS = {0: 35.0, 1: 75.0}


def thermometer(m0, m1, threshold):
    """M - 8 from the two M bits."""
    return logic_levels(m0, threshold) + logic_levels(m1, threshold)


def bit_changes(bits):
    return code_changes(bits)


def levels_in_order(codes):
    """How many codes a sweep passes through, when it passes them in order from 0; else 0."""
    sequence = [int(codes[0])]
    for code in codes[1:]:
        if int(code) != sequence[-1]:
            sequence.append(int(code))
    if sequence == list(range(len(sequence))):
        return len(sequence)
    return 0


def switching(temp, vb, bit_levels):
    """(temperature, Vb before, step) for each change of one M bit along a sweep."""
    found = []
    for index in code_changes(bit_levels):
        temperature = 0.5 * (temp[index] + temp[index + 1])
        found.append((float(temperature), float(vb[index]), step_at(temp, vb, index)))
    return found


def analyse(up, down, threshold):
    """Figures from the rising sweep up and the falling sweep down.

    Each is a dict of arrays: temp, vb, m0, m1. threshold is the logic threshold of M.
    """
    for name, sweep in (("up", up), ("down", down)):
        for key in ("temp", "vb", "m0", "m1"):
            if key not in sweep:
                raise MeasureError(f"{name} sweep has no {key}")
    if not up["temp"][-1] > up["temp"][0]:
        raise MeasureError("the rising sweep does not rise in temperature")
    if not down["temp"][-1] < down["temp"][0]:
        raise MeasureError("the falling sweep does not fall in temperature")

    figures = {}
    codes_up = thermometer(up["m0"], up["m1"], threshold)
    codes_down = thermometer(down["m0"], down["m1"], threshold)
    figures["m_levels"] = levels_in_order(codes_up)

    steps = []
    ratios = []
    edges_up = 0
    edges_down = 0
    for bit in (0, 1):
        key = f"m{bit}"
        rising = switching(up["temp"], up["vb"], logic_levels(up[key], threshold))
        falling = switching(down["temp"], down["vb"], logic_levels(down[key], threshold))
        edges_up += len(rising)
        edges_down += len(falling)
        steps += [abs(s) for _, _, s in rising + falling]
        target = TARGETS[bit]
        figures[f"t{int(target)}_err_c"] = rising[0][0] - target if rising else float("nan")
        if rising and falling:
            figures[f"t{int(target)}_fall_c"] = falling[0][0]
            hysteresis = falling[0][1] - rising[0][1]
            step = abs(rising[0][2])
            figures[f"hyst{int(target)}_mv"] = 1000 * hysteresis
            ratios.append(hysteresis / step if step > 0 else float("inf"))
    figures["edges_up"] = edges_up
    figures["edges_down"] = edges_down
    figures["step_mv"] = 1000 * max(steps) if steps else float("nan")
    figures["hyst_ratio"] = min(ratios) if len(ratios) == 2 else float("nan")
    figures["m_final_down"] = int(codes_down[-1])
    return figures


def load(folder):
    tables = {}
    for name in ("up", "down"):
        table = read_wrdata(Path(folder) / f"sweep_{name}.txt", ("vb", "m0", "m1"))
        table["temp"] = table.pop("x")
        tables[name] = table
    return tables["up"], tables["down"]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    vddc = float(os.environ.get("SIGNOFF_VDDC", "nan"))
    if not np.isfinite(vddc):
        print("SIGNOFF_VDDC is not set", file=sys.stderr)
        return 2
    up, down = load(folder)
    for name, value in analyse(up, down, 0.5 * vddc).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
