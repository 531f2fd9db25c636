import numpy as np
import pytest

from arbeon import chatter
from arbeon.chatter import (
    DISCHARGE,
    KICK_EDGE,
    KICK_PERIOD,
    SAMPLE,
    comparator_inputs,
    extra_edges,
    hold_network,
    kick_excursion,
    kick_figures,
    kick_starts,
    kicked_fixture,
    found_legs,
    held,
    m_level,
    quiet,
    released,
    start_faults,
)
from arbeon.measure import MeasureError, edge_times
from arbeon.signoff_env import BenchError
from arbeon.sweep import Leg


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


def test_held_splits_comparator_and_m_path_nodes():
    state = {"xfe.xcmp35.sa": 0.4, "xfe.c35": 0.0, "xfe.c350": 1.0, "m0": 0.0, "vb": 0.6}
    fixed, rest = held(state, ("xfe.xcmp35.", "xfe.c35", "m0"))
    assert fixed == {"xfe.xcmp35.sa": 0.4, "xfe.c35": 0.0, "m0": 0.0}
    assert rest == {"xfe.c350": 1.0, "vb": 0.6}


def test_quiet_looks_at_the_end_only():
    time = np.linspace(0, 100e-6, 101)
    settling = 0.6 + 2e-3 * np.exp(-time / 5e-6)
    assert quiet(time, settling)
    ringing = 0.6 + 50e-6 * np.sin(2 * np.pi * time / 10e-6)
    assert not quiet(time, ringing)
    drifting = 0.6 + 1.5 * time
    assert not quiet(time, drifting)


# LEGS
def short_leg(trip):
    temps = np.arange(20.0, 46.0)
    return Leg(temps, ["vb"], np.column_stack([0.6 - 1.6e-3 * temps]), trip, {0: 1, 1: 0}, 15)


def test_found_legs_run_the_short_legs_as_one_chain(monkeypatch):
    calls = []

    def chain(bench, root, ranges, step):
        calls.append((ranges, step))
        return {name: short_leg(35.5) for name in ranges}

    monkeypatch.setattr(chatter, "chain", chain)
    legs = found_legs(None, None)
    ranges, step = calls[0]
    assert list(ranges) == ["m0_up", "m1_up", "m1_down", "m0_down"]
    assert ranges["m1_down"] == (90.0, 65.0) and ranges["m0_up"] == (20.0, 45.0) and step == 1.0
    assert legs["m0_up"].trip == 35.5


def test_found_legs_need_every_switching_point(monkeypatch):
    def chain(bench, root, ranges, step):
        return dict({name: short_leg(35.5) for name in ranges}, m1_up=short_leg(float("nan")))

    monkeypatch.setattr(chatter, "chain", chain)
    with pytest.raises(MeasureError, match="m1_up"):
        found_legs(None, None)


# HELD START
def test_hold_network_ties_each_node_to_its_state():
    lines = hold_network({"vb": 0.605, "xfe.q1": 0.58}, ramp=0.5e-6, hold=1e-6, edge=0.1e-6).splitlines()
    assert lines[1] == "vholdctrl hold_ctrl 0 pwl(0 1 1e-06 1 1.1e-06 0)"
    assert "shold0 vb held0 hold_ctrl 0 holdsw" in lines
    assert "vheld1 held1 0 pwl(0 0 5e-07 0.58)" in lines
    assert len(lines) == 2 + 2 * 2


def test_hold_network_needs_nodes_and_a_hold():
    with pytest.raises(ValueError):
        hold_network({})
    with pytest.raises(ValueError):
        hold_network({"vb": 0.6}, ramp=1e-6, hold=1e-6)


def test_released_counts_time_from_the_release():
    time = np.array([0.0, 0.5e-6, 1.1e-6, 2.1e-6])
    values = np.arange(8.0).reshape(4, 2)
    shifted, kept = released(time, values, 1.1e-6)
    assert np.allclose(shifted, [0.0, 1e-6])
    assert kept.tolist() == [[4.0, 5.0], [6.0, 7.0]]


def test_released_needs_a_point_at_the_release():
    with pytest.raises(MeasureError):
        released(np.array([0.0, 1e-6, 2e-6]), np.zeros((3, 1)), 1.5e-6)
    with pytest.raises(MeasureError):
        released(np.array([0.0, 1e-6]), np.zeros((2, 1)), 3e-6)


# EDGES
FIXTURE = """* LOADS
cvb vb 0 2p
xload0n mload0 m0 0 0 sg13_lv_nmos w=0.74u l=0.13u
"""


def test_kicked_fixture_replaces_the_static_load():
    text = kicked_fixture(FIXTURE, 150e-6)
    assert "cvb vb 0 2p" not in text
    assert "xload0n" in text
    assert "cap_cmim" in text
    share = [line for line in text.splitlines() if line.startswith("vkickshare")][0]
    reset = [line for line in text.splitlines() if line.startswith("vkickreset")][0]
    assert "pulse(0 {vdd} 0.000155 1e-08 1e-08 2e-06 1e-05)" in share
    assert "pulse(0 {vdd} 0.0001505 1e-08 1e-08 3e-06 1e-05)" in reset
    for line in text.splitlines():
        if "sg13_hv_nmos" in line:
            assert all(f" {key}=" in line for key in ("as", "ad", "ps", "pd"))


def test_kicked_fixture_needs_one_static_load():
    with pytest.raises(BenchError):
        kicked_fixture(FIXTURE.replace("cvb vb 0 2p\n", ""), 0.0)
    with pytest.raises(BenchError):
        kicked_fixture(FIXTURE + "cvb vb 0 2p\n", 0.0)


def test_kick_phases_do_not_overlap():
    reset_end = DISCHARGE[0] + DISCHARGE[1] + KICK_EDGE
    share_end = SAMPLE[0] + SAMPLE[1] + KICK_EDGE
    assert reset_end < SAMPLE[0]
    assert share_end < KICK_PERIOD + DISCHARGE[0]


def test_kick_starts_take_whole_periods():
    assert kick_starts(20e-6, 220e-6) == pytest.approx([20e-6 + k * 10e-6 for k in range(20)])
    assert len(kick_starts(150e-6, 200e-6 - 1e-12)) == 5
    assert len(kick_starts(150e-6, 199e-6)) == 4
    with pytest.raises(MeasureError):
        kick_starts(150e-6, 155e-6)


TOP = """.subckt arbeon_fe vdd vddc vss vref vb m0 m1 cut
xcmp35 vdd vss vth35 {a} pbias c35 comparator
xcmp75 vdd vss vth75 {b} pbias c75 comparator ; note
.ends arbeon_fe
"""


def test_comparator_inputs_on_filtered_nodes_and_on_vb():
    assert comparator_inputs(TOP.format(a="vsf35", b="vsf75")) == {"35": "xfe.vsf35", "75": "xfe.vsf75"}
    assert comparator_inputs(TOP.format(a="vb", b="vb")) == {"35": "vb", "75": "vb"}


def test_comparator_inputs_need_both_comparators():
    with pytest.raises(MeasureError):
        comparator_inputs(TOP.format(a="vb", b="vb").replace("xcmp75", "xamp75"))
    with pytest.raises(MeasureError):
        comparator_inputs("xcmp35 vdd vss vth35 vb pbias c35 comparator\n")


# KICK FIGURES
def kicked_wave(sizes, base=0.6, first=20e-6, period=10e-6):
    time = np.arange(0, first + period * len(sizes) + 1e-12, 0.1e-6)
    value = np.full_like(time, base) + 1e-5 * time / time[-1]
    for k, size in enumerate(sizes):
        start = first + k * period
        hit = (time >= start + 5e-6) & (time < start + 5.5e-6)
        value[hit] -= size
    return time, value, [first + k * period for k in range(len(sizes))]


def test_kick_excursion_takes_the_largest_kick_either_way():
    time, value, starts = kicked_wave([0.2e-3, 0.1e-3, 0.7e-3])
    assert kick_excursion(time, value, starts) == pytest.approx(0.7e-3, abs=2e-6)
    time, value, starts = kicked_wave([0.7e-3, 0.1e-3, 0.2e-3])
    assert kick_excursion(time, value, starts) == pytest.approx(0.7e-3, abs=2e-6)


def test_kick_excursion_counts_rises_too():
    time, value, starts = kicked_wave([-0.4e-3, 0.1e-3])
    assert kick_excursion(time, value, starts) == pytest.approx(0.4e-3, abs=2e-6)


def test_kick_excursion_leaves_out_the_drift_before_a_kick():
    time = np.linspace(0, 40e-6, 401)
    drift = 0.6 + 100.0 * time
    assert kick_excursion(time, drift, [20e-6, 30e-6]) == pytest.approx(1e-3, rel=0.02)


def test_kick_excursion_rejects_garbled_input():
    time, value, starts = kicked_wave([0.2e-3])
    broken = value.copy()
    broken[50] = np.nan
    with pytest.raises(MeasureError):
        kick_excursion(time, broken, starts)
    with pytest.raises(MeasureError):
        kick_excursion(time, value[:-1], starts)
    with pytest.raises(MeasureError):
        kick_excursion(time, value, [])
    with pytest.raises(MeasureError):
        kick_excursion(time, value, [time[-1] + 1e-6])


def test_kick_figures_sum_edges_and_take_the_worst_input_either_way():
    first = {"kick_m0": (0, {"35": 0.3e-3, "75": 0.1e-3}), "kick_m1": (2, {"35": 0.2e-3, "75": 0.6e-3})}
    edges, largest, worst = kick_figures(first)
    assert edges == 2
    assert largest == {"35": pytest.approx(0.3e-3), "75": pytest.approx(0.6e-3)}
    assert worst == pytest.approx(0.6e-3)
    second = {"kick_m1": first["kick_m1"], "kick_m0": first["kick_m0"]}
    assert kick_figures(second)[2] == pytest.approx(0.6e-3)


def test_kick_figures_need_both_runs_and_both_inputs():
    good = (0, {"35": 0.3e-3, "75": 0.1e-3})
    with pytest.raises(MeasureError):
        kick_figures({"kick_m0": good})
    with pytest.raises(MeasureError):
        kick_figures({"kick_m0": good, "kick_m1": (0, {"35": 0.3e-3})})
    with pytest.raises(MeasureError):
        kick_figures({"kick_m0": good, "kick_m1": (0, {"35": float("nan"), "75": 0.1e-3})})


# M LEVELS AND EDGE TIMES
def test_m_level_from_the_bits():
    assert m_level(0.0, 0.0, 0.6) == 8
    assert m_level(1.2, 0.0, 0.6) == 9
    assert m_level(1.2, 1.2, 0.6) == 10
    with pytest.raises(MeasureError):
        m_level(float("nan"), 0.0, 0.6)


def test_edge_times_in_order():
    time = np.arange(8) * 1e-6
    bit = np.array([0, 0, 0.6, 1.2, 1.2, 0.6, 0.0, 0.0])
    assert edge_times(time, bit, 0.36, 0.84) == [3e-6, 6e-6]
    bit = np.array([1.2, 0.6, 0, 0, 1.2, 1.2, 0.6, 0.6])
    assert edge_times(time, bit, 0.36, 0.84) == [2e-6, 4e-6]


def test_edge_times_reject_garbled_input():
    time = np.arange(4) * 1e-6
    with pytest.raises(MeasureError):
        edge_times(time, np.full(4, 0.6), 0.36, 0.84)
    with pytest.raises(MeasureError):
        edge_times(time, np.array([0, np.nan, 1.2, 1.2]), 0.36, 0.84)
    with pytest.raises(MeasureError):
        edge_times(time, np.zeros(3), 0.36, 0.84)


def test_extra_edges_over_the_four_switching_points():
    clean = {"m0_up": 1, "m1_up": 1, "m0_down": 1, "m1_down": 1}
    assert extra_edges(clean) == 0
    assert extra_edges(dict(clean, m1_down=3)) == 2
    assert extra_edges(dict(clean, m0_up=0)) == 1
    with pytest.raises(MeasureError):
        extra_edges({"m0_up": 1})


