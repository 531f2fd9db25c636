import numpy as np
import pytest

from arbeon.chatter import extra_edges, match_run, pre_switch
from arbeon.measure import MeasureError
from arbeon.sweep import count_edges, start_faults


# SWITCHING POINTS
def test_pre_switch_on_a_rising_sweep():
    temp = np.arange(30.0, 40.0, 0.5)
    bit = np.where(temp >= 36.0, 1.2, 0.0)
    index, switch = pre_switch(temp, bit, 0.6)
    assert temp[index] == 35.5
    assert switch == pytest.approx(35.75)


def test_pre_switch_on_a_falling_sweep():
    temp = np.arange(40.0, 30.0, -0.5)
    bit = np.where(temp >= 33.0, 1.2, 0.0)
    index, switch = pre_switch(temp, bit, 0.6)
    assert temp[index] == 33.0
    assert switch == pytest.approx(32.75)


def test_pre_switch_needs_a_change():
    temp = np.arange(30.0, 40.0, 0.5)
    with pytest.raises(MeasureError):
        pre_switch(temp, np.zeros_like(temp), 0.6)


def test_pre_switch_after_a_transient_point():
    temp = np.array([35.0, 35.5, 36.25, 36.75])
    bit = np.array([0.0, 0.0, 1.2, 1.2])
    index, switch = pre_switch(temp, bit, 0.6)
    assert index == 1
    assert switch == pytest.approx(35.75)


def test_match_run_finds_the_transient_at_a_temperature():
    runs = [(36.25, 1), (76.0, 3)]
    assert match_run(runs, 76.0) == 1
    assert match_run(runs, 36.25) == 0
    assert match_run(runs, 36.5) is None


def test_extra_edges_count_both_ways():
    clean = {"m0_up": 1, "m1_up": 1, "m0_down": 1, "m1_down": 1}
    assert extra_edges(clean, []) == 0
    assert extra_edges(dict(clean, m1_down=3), []) == 2
    assert extra_edges(dict(clean, m0_up=0), [2]) == 3
    with pytest.raises(MeasureError):
        extra_edges({"m0_up": 1}, [])


# START STATE
HELD = {"xfe.xcmp35.sa": 0.42, "xfe.c35": 0.0, "m0": 0.0, "m1": 0.0}


def test_a_run_that_starts_where_it_was_held_is_valid():
    start = dict(HELD, vb=0.61)
    start["xfe.xcmp35.sa"] += 0.5e-3
    assert start_faults(HELD, start, 0.6) == []


def test_a_run_that_starts_elsewhere_is_void():
    moved = dict(HELD, **{"xfe.xcmp35.sa": 0.44})
    assert len(start_faults(HELD, moved, 0.6)) == 1
    flipped = dict(HELD, m1=1.2)
    faults = start_faults(HELD, flipped, 0.6)
    assert any("m1" in fault for fault in faults)
    missing = {k: v for k, v in HELD.items() if k != "xfe.c35"}
    assert start_faults(HELD, missing, 0.6) == ["xfe.c35 not saved"]


# EDGES
def test_edges_add_over_both_bits():
    time = np.linspace(0, 200e-6, 9)
    quiet = np.zeros(9)
    once = np.array([0, 0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2])
    chatter = np.array([0, 1.2, 0, 1.2, 0, 1.2, 1.2, 1.2, 1.2])
    assert count_edges(time, [once, quiet], 1.2) == 1
    assert count_edges(time, [quiet, once], 1.2) == 1
    assert count_edges(time, [chatter, once], 1.2) == 6


def test_edges_need_a_clean_logic_level():
    time = np.linspace(0, 200e-6, 5)
    stuck = np.full(5, 0.6)
    with pytest.raises(MeasureError):
        count_edges(time, [stuck, np.zeros(5)], 1.2)


# CASES
def test_switch_cases_use_the_sweep_runs_and_fill_the_rest(monkeypatch):
    from arbeon import chatter
    from arbeon.sweep import Sweep

    def path(temps, m0, m1, runs):
        temps = np.asarray(temps, dtype=float)
        values = np.column_stack([m0, m1, 0.6 - 1e-3 * temps])
        return Sweep(temps, ["m0", "m1", "vb"], values, runs)

    up = path([35.0, 35.5, 36.25, 36.75, 75.0, 75.5, 76.0], [0, 0, 1.2, 1.2, 1.2, 1.2, 1.2],
              [0, 0, 0, 0, 0, 0, 1.2], [(36.25, 1), (80.0, 2)])
    down = path([72.0, 71.5, 70.75, 32.0, 31.5, 31.0], [1.2, 1.2, 1.2, 1.2, 1.2, 0], [1.2, 1.2, 0, 0, 0, 0],
                [(70.75, 3)])
    calls = []

    def past_switch(bench, root, state, temp, name, run_time):
        calls.append((name, temp, state["m0"]))
        return state, 1, True

    monkeypatch.setattr(chatter, "past_switch", past_switch)

    class Bench:
        vddc = 1.2

    cases, others = chatter.switch_cases(Bench(), None, up, down)
    assert cases["m0_up"] == (pytest.approx(36.25), 1)
    assert cases["m1_down"] == (pytest.approx(70.75), 3)
    assert calls == [("m1_up", pytest.approx(76.25), 1.2), ("m0_down", pytest.approx(30.75), 1.2)]
    assert others == [2]
    assert chatter.extra_edges({n: e for n, (_, e) in cases.items()}, others) == 4
