import math

import numpy as np
import pytest

from arbeon.measure import (
    MeasureError,
    code_changes,
    crossings,
    digital_edges,
    settle_error,
    spread_ratio,
    step_at,
    worst,
)


# CROSSINGS
def test_crossings_of_a_ramp():
    x = [0.0, 1.0, 2.0, 3.0]
    y = [0.0, 2.0, 4.0, 6.0]
    assert crossings(x, y, 3.0) == pytest.approx([1.5])


def test_crossings_keep_direction():
    x = np.linspace(0, 1, 101)
    y = np.sin(2 * np.pi * x)
    assert crossings(x, y, 0.5, "rise") == pytest.approx([1 / 12], abs=1e-3)
    assert crossings(x, y, 0.5, "fall") == pytest.approx([5 / 12], abs=1e-3)
    assert len(crossings(x, y, 0.5)) == 2


def test_crossings_reject_bad_input():
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, float("nan")], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1], 0.5, "up")


# EDGES
def test_edges_ignore_glitches_inside_the_band():
    v = [0, 0, 0.5, 0, 1.2, 1.2, 0.7, 1.2, 0, 0]
    assert digital_edges(range(len(v)), v, 0.3, 0.9) == 2


def test_edges_count_each_full_swing():
    v = [1.2, 0, 1.2, 0, 1.2]
    assert digital_edges(range(5), v, 0.3, 0.9) == 4


def test_edges_reject_a_waveform_stuck_in_the_band():
    with pytest.raises(MeasureError):
        digital_edges(range(3), [0.5, 0.6, 0.5], 0.3, 0.9)
    with pytest.raises(MeasureError):
        digital_edges(range(3), [0, 1, 0], 0.9, 0.3)


def test_code_changes():
    assert code_changes([0, 0, 1, 1, 2]) == [1, 3]
    with pytest.raises(MeasureError):
        code_changes([0])


# STEPS
def test_step_removes_the_slope():
    x = np.arange(10.0)
    y = -1.6e-3 * x
    y[5:] += 2e-3
    assert step_at(x, y, 4) == pytest.approx(2e-3, rel=1e-6)


def test_step_keeps_its_sign():
    x = np.arange(10.0)
    y = 0.5 * x
    y[5:] -= 3.0
    assert step_at(x, y, 4) == pytest.approx(-3.0, rel=1e-6)


def test_step_rejects_an_index_out_of_range():
    with pytest.raises(MeasureError):
        step_at([0, 1, 2], [0, 1, 2], 2)


# SPREAD
def test_spread_ratio_is_half_when_compensated_spread_is_half():
    assert spread_ratio(0.605, 0.600, 0.610, 0.600) == pytest.approx(0.5)


def test_spread_ratio_ignores_the_order_of_cards():
    assert spread_ratio(0.600, 0.604, 0.600, 0.610) == pytest.approx(0.4)
    assert spread_ratio(0.604, 0.600, 0.610, 0.600) == pytest.approx(0.4)


def test_spread_ratio_rejects_bad_input():
    with pytest.raises(MeasureError):
        spread_ratio(0.6, 0.6, 0.6, 0.6)
    with pytest.raises(MeasureError):
        spread_ratio(0.6, math.nan, 0.6, 0.5)
    with pytest.raises(MeasureError):
        spread_ratio(0.6, None, 0.6, 0.5)


# SETTLING AND WORST
def test_settle_error_of_an_exponential():
    t = np.linspace(0, 10, 1001)
    v = 1 - np.exp(-t)
    assert settle_error(t, v, 5.0) == pytest.approx(np.exp(-5) - np.exp(-10), rel=1e-3)


def test_settle_error_needs_the_window():
    with pytest.raises(MeasureError):
        settle_error([0, 1], [0, 1], 2.0)


def test_worst_picks_largest_magnitude_in_either_order():
    assert worst([1.0, -3.0]) == -3.0
    assert worst([-3.0, 1.0]) == -3.0
    assert worst([2.0, -1.0], key=lambda v: v) == 2.0
    with pytest.raises(MeasureError):
        worst([])
