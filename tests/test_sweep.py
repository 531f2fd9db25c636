import numpy as np
import pytest

from arbeon.measure import MeasureError
from arbeon.sweep import analyse, levels_in_order


def make_sweep(temps, trips, step, slope=-1.6e-3, vb0=0.7):
    """Vb falling with temperature, stepping up by step at each M bit that is set."""
    temps = np.asarray(temps, dtype=float)
    bits = {0: np.zeros_like(temps), 1: np.zeros_like(temps)}
    for bit, trip in trips.items():
        bits[bit] = (temps >= trip).astype(float) * 1.2
    vb = vb0 + slope * (temps + 30) + step * (bits[0] + bits[1]) / 1.2
    return {"temp": temps, "vb": vb, "m0": bits[0], "m1": bits[1]}


def test_levels_in_order():
    assert levels_in_order([0, 0, 1, 2, 2]) == 3
    assert levels_in_order([0, 1, 0, 1, 2]) == 0
    assert levels_in_order([1, 2]) == 0


def test_sweep_figures_of_a_clean_design():
    up = make_sweep(np.arange(-30, 105.05, 0.1), {0: 36.0, 1: 73.0}, 2e-3)
    down = make_sweep(np.arange(105, -30.05, -0.1), {0: 33.0, 1: 70.0}, 2e-3)
    figures = analyse(up, down, 0.6)
    assert figures["m_levels"] == 3
    assert figures["edges_up"] == 2
    assert figures["edges_down"] == 2
    assert figures["t35_err_c"] == pytest.approx(1.0, abs=0.1)
    assert figures["t75_err_c"] == pytest.approx(-2.0, abs=0.1)
    assert figures["step_mv"] == pytest.approx(2.0, rel=0.01)
    # release 3 C below the trip: hysteresis = 3 C * 1.6 mV/C + the 2 mV step
    assert figures["hyst35_mv"] == pytest.approx(6.8, abs=0.2)
    assert figures["hyst_ratio"] == pytest.approx(3.4, abs=0.1)


def test_sweep_counts_chatter():
    up = make_sweep(np.arange(-30, 105.05, 0.1), {0: 36.0, 1: 73.0}, 2e-3)
    up["m0"][700:705] = 0.0
    down = make_sweep(np.arange(105, -30.05, -0.1), {0: 33.0, 1: 70.0}, 2e-3)
    figures = analyse(up, down, 0.6)
    assert figures["edges_up"] == 4
    assert figures["m_levels"] == 0


def test_sweep_rejects_a_sweep_in_the_wrong_direction():
    up = make_sweep(np.arange(-30, 105.05, 0.1), {0: 36.0, 1: 73.0}, 2e-3)
    with pytest.raises(MeasureError):
        analyse(up, up, 0.6)
    broken = dict(up)
    del broken["m1"]
    with pytest.raises(MeasureError):
        analyse(broken, up, 0.6)
