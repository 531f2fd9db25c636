"""Waveform and sweep measurements shared by the benches."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked of it."""


def waveform(x, y):
    """Two equal one-dimensional float arrays of two points or more, all finite."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError("x and y must be one-dimensional and of equal length")
    if x.size < 2:
        raise MeasureError("at least two points are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("waveform holds a NaN or an infinity")
    return x, y


def crossings(x, y, level, direction="both"):
    """x positions where y crosses level, by linear interpolation.

    direction is "rise", "fall" or "both". A point exactly on the level counts once.
    """
    if direction not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown direction {direction!r}")
    x, y = waveform(x, y)
    above = y >= level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rising = bool(above[index + 1])
        if direction == "rise" and not rising:
            continue
        if direction == "fall" and rising:
            continue
        y0, y1 = y[index], y[index + 1]
        share = 0.0 if y1 == y0 else (level - y0) / (y1 - y0)
        found.append(float(x[index] + share * (x[index + 1] - x[index])))
    return found


def edge_times(t, v, low, high):
    """Times at which a logic waveform completes each crossing of the dead band between low and high.

    A transition is counted when the signal, having been below low, goes above high,
    or the reverse. Glitches inside the band are not edges.
    """
    if not low < high:
        raise MeasureError("low must be below high")
    t, v = waveform(t, v)
    state = None
    found = []
    for when, value in zip(t, v):
        if value <= low:
            level = 0
        elif value >= high:
            level = 1
        else:
            continue
        if state is not None and level != state:
            found.append(float(when))
        state = level
    if state is None:
        raise MeasureError("the waveform never leaves the dead band")
    return found


def digital_edges(t, v, low, high):
    """Count transitions of a logic waveform with a dead band between low and high."""
    return len(edge_times(t, v, low, high))


def logic_levels(v, threshold):
    """0/1 array of a logic waveform against a threshold."""
    v = np.asarray(v, dtype=float)
    if not np.all(np.isfinite(v)):
        raise MeasureError("waveform holds a NaN or an infinity")
    return (v > threshold).astype(int)


def code_changes(codes):
    """Indices i where codes[i + 1] differs from codes[i]."""
    codes = np.asarray(codes)
    if codes.size < 2:
        raise MeasureError("at least two codes are needed")
    return [int(i) for i in np.nonzero(codes[1:] != codes[:-1])[0]]


def step_at(x, y, index, fit_points=4):
    """Jump of y between points index and index + 1, less the local slope.

    The slope is taken from up to fit_points points on each side of the jump, so a
    steep but smooth curve adds nothing to the step.
    """
    x, y = waveform(x, y)
    if not 0 <= index < x.size - 1:
        raise MeasureError("index out of range")
    before = slice(max(0, index - fit_points + 1), index + 1)
    after = slice(index + 1, min(x.size, index + 1 + fit_points))
    slopes = []
    for part in (before, after):
        if x[part].size >= 2:
            slopes.append(np.polyfit(x[part], y[part], 1)[0])
    slope = float(np.mean(slopes)) if slopes else 0.0
    return float(y[index + 1] - y[index] - slope * (x[index + 1] - x[index]))


def spread_ratio(comp_fast, comp_slow, cut_fast, cut_slow):
    """Compensated spread over cut-out spread, both taken between the fast and slow cards."""
    values = (comp_fast, comp_slow, cut_fast, cut_slow)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasureError("spread needs four finite numbers")
    cut = cut_fast - cut_slow
    if cut == 0:
        raise MeasureError("the cut-out spread is zero")
    return abs(comp_fast - comp_slow) / abs(cut)


def settle_error(t, v, start):
    """Largest distance of v from its last value at or after time start."""
    t, v = waveform(t, v)
    if start > t[-1]:
        raise MeasureError("the waveform ends before the settling window")
    window = t >= start
    return float(np.max(np.abs(v[window] - v[-1])))


def worst(values, key=abs):
    """The value whose key is largest: the worst of several figures."""
    values = list(values)
    if not values:
        raise MeasureError("no values to choose from")
    if not all(math.isfinite(v) for v in values):
        raise MeasureError("a value is not finite")
    return max(values, key=key)
