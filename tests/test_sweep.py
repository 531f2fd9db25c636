from pathlib import Path

import numpy as np
import pytest

from arbeon import sweep as sweep_module
from arbeon.decks import node_lines, save_lines, without_temp
from arbeon.measure import MeasureError
from arbeon.spice import SpiceError
from arbeon.sweep import analyse, held, levels_in_order, read_raw, voltage_columns


def make_sweep(temps, trips, steps, slope=-1.6e-3, vb0=0.7):
    """Vb falling with temperature, stepping up by steps[bit] at each M bit that is set."""
    temps = np.asarray(temps, dtype=float)
    bits = {0: np.zeros_like(temps), 1: np.zeros_like(temps)}
    for bit, trip in trips.items():
        bits[bit] = (temps >= trip).astype(float) * 1.2
    vb = vb0 + slope * (temps + 30) + (steps[0] * bits[0] + steps[1] * bits[1]) / 1.2
    return {"temp": temps, "vb": vb, "m0": bits[0], "m1": bits[1]}


RISING = np.arange(-30, 105.05, 0.1)
FALLING = np.arange(105, -30.05, -0.1)


# FIGURES
def test_levels_in_order():
    assert levels_in_order([0, 0, 1, 2, 2]) == 3
    assert levels_in_order([0, 1, 0, 1, 2]) == 0
    assert levels_in_order([1, 2]) == 0


def test_sweep_figures_of_a_clean_design():
    up = make_sweep(RISING, {0: 36.0, 1: 73.0}, (2e-3, 2e-3))
    down = make_sweep(FALLING, {0: 33.0, 1: 70.0}, (2e-3, 2e-3))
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
    assert figures["m_final_down"] == 0


def test_hysteresis_ratio_takes_the_worse_comparator_either_way():
    up = make_sweep(RISING, {0: 36.0, 1: 73.0}, (2e-3, 2e-3))
    narrow_first = make_sweep(FALLING, {0: 35.0, 1: 70.0}, (2e-3, 2e-3))
    narrow_second = make_sweep(FALLING, {0: 33.0, 1: 72.0}, (2e-3, 2e-3))
    # 1 C of release: (1.6 + 2) / 2 = 1.8; 3 C: (4.8 + 2) / 2 = 3.4
    assert analyse(up, narrow_first, 0.6)["hyst_ratio"] == pytest.approx(1.8, abs=0.1)
    assert analyse(up, narrow_second, 0.6)["hyst_ratio"] == pytest.approx(1.8, abs=0.1)


def test_step_is_the_largest_either_way():
    small_first = make_sweep(RISING, {0: 36.0, 1: 73.0}, (1e-3, 3e-3))
    small_second = make_sweep(RISING, {0: 36.0, 1: 73.0}, (3e-3, 1e-3))
    for up in (small_first, small_second):
        down = make_sweep(FALLING, {0: 33.0, 1: 70.0}, (2e-3, 2e-3))
        assert analyse(up, down, 0.6)["step_mv"] == pytest.approx(3.0, rel=0.01)


def test_hysteresis_uses_the_larger_step_of_a_comparator():
    up = make_sweep(RISING, {0: 36.0, 1: 73.0}, (2e-3, 2e-3))
    down = make_sweep(FALLING, {0: 33.0, 1: 70.0}, (4e-3, 2e-3))
    figures = analyse(up, down, 0.6)
    # comparator 35: release at 33 C on a branch raised 4 mV: 4.8 + 4 = 8.8 mV over 4 mV
    assert figures["hyst35_mv"] == pytest.approx(8.8, abs=0.2)
    assert figures["hyst_ratio"] == pytest.approx(2.2, abs=0.1)


def test_sweep_counts_chatter():
    up = make_sweep(RISING, {0: 36.0, 1: 73.0}, (2e-3, 2e-3))
    up["m0"][700:705] = 0.0
    down = make_sweep(FALLING, {0: 33.0, 1: 70.0}, (2e-3, 2e-3))
    figures = analyse(up, down, 0.6)
    assert figures["edges_up"] == 4
    assert figures["m_levels"] == 0


def test_a_missing_switch_gives_no_figure():
    up = make_sweep(RISING, {0: 36.0, 1: 200.0}, (2e-3, 2e-3))
    down = make_sweep(FALLING, {0: 33.0, 1: 200.0}, (2e-3, 2e-3))
    figures = analyse(up, down, 0.6)
    assert np.isnan(figures["t75_err_c"])
    assert np.isnan(figures["hyst_ratio"])
    assert figures["edges_up"] == 1


def test_sweep_rejects_a_sweep_in_the_wrong_direction():
    up = make_sweep(RISING, {0: 36.0, 1: 73.0}, (2e-3, 2e-3))
    with pytest.raises(MeasureError):
        analyse(up, up, 0.6)
    broken = dict(up)
    del broken["m1"]
    with pytest.raises(MeasureError):
        analyse(broken, up, 0.6)


# RAW FILES
def raw_header(kind, points):
    return (
        "Title: test\nPlotname: DC transfer characteristic\nFlags: real\n"
        f"No. Variables: 4\nNo. Points: {points}\nVariables:\n"
        "\t0\ttemp-sweep\tnotype\n\t1\tv(vb)\tvoltage\n\t2\tv(n.x1.m1#di)\tvoltage\n\t3\ti(vdd)\tcurrent\n"
        f"{kind}:\n"
    )


def test_read_binary_raw(tmp_path):
    data = np.array([[-30.0, 0.70, 1.5, -1e-6], [-29.5, 0.69, 1.4, -2e-6]])
    path = tmp_path / "sweep.raw"
    path.write_bytes(raw_header("Binary", 2).encode() + data.astype("<f8").tobytes())
    names, kinds, values = read_raw(path)
    assert names == ["temp-sweep", "v(vb)", "v(n.x1.m1#di)", "i(vdd)"]
    assert kinds[1] == "voltage"
    assert values[1, 0] == -29.5
    assert values[0, 1] == pytest.approx(0.70)


def test_read_ascii_raw(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text(raw_header("Values", 2) + " 0\t-30\n\t0.7\n\t1.5\n\t-1e-6\n 1\t-29.5\n\t0.69\n\t1.4\n\t-2e-6\n")
    _, _, values = read_raw(path)
    assert values.shape == (2, 4)
    assert values[1, 1] == pytest.approx(0.69)


def test_read_raw_rejects_short_or_missing_files(tmp_path):
    with pytest.raises(SpiceError):
        read_raw(tmp_path / "none.raw")
    path = tmp_path / "short.raw"
    path.write_bytes(raw_header("Binary", 3).encode() + np.zeros(8).tobytes())
    with pytest.raises(SpiceError):
        read_raw(path)
    path.write_text("Title: test\nNo. Points: 2\n")
    with pytest.raises(SpiceError):
        read_raw(path)


def test_voltage_columns_keep_circuit_nodes_only():
    names = ["temp-sweep", "v(vb)", "v(n.x1.m1#di)", "i(vdd)", "v(XFE.C35)"]
    kinds = ["notype", "voltage", "voltage", "current", "voltage"]
    assert voltage_columns(names, kinds) == {"vb": 1, "xfe.c35": 4}
    with pytest.raises(SpiceError):
        voltage_columns(["i(vdd)"], ["current"])


# DECKS
def test_node_lines_and_saves():
    state = {"vb": 0.61, "xfe.c35": 3.3}
    assert node_lines(".ic", state) == ".ic v(vb)=0.61\n.ic v(xfe.c35)=3.3"
    assert node_lines(".nodeset", {"m0": 1.2e-8}).startswith(".nodeset v(m0)=1.2e-08")
    with pytest.raises(ValueError):
        node_lines(".option", state)
    with pytest.raises(ValueError):
        node_lines(".ic", {})
    lines = save_lines([f"n{i}" for i in range(5)], per_line=2).splitlines()
    assert lines == [".save v(n0) v(n1)", ".save v(n2) v(n3)", ".save v(n4)"]


def test_without_temp_removes_only_the_temp_line():
    header = "* tt\n.temp 27\n.param vdd=3.3\n.tempco 1\n"
    assert without_temp(header) == "* tt\n.param vdd=3.3\n.tempco 1\n"


def test_held_splits_comparator_and_m_path_nodes():
    state = {"xfe.xcmp35.sa": 0.4, "xfe.c35": 0.0, "xfe.c350": 1.0, "m0": 0.0, "vb": 0.6}
    fixed, rest = held(state, ("xfe.xcmp35.", "xfe.c35", "m0"))
    assert fixed == {"xfe.xcmp35.sa": 0.4, "xfe.c35": 0.0, "m0": 0.0}
    assert rest == {"xfe.c350": 1.0, "vb": 0.6}


# STITCHING
class FakeBench:
    folder = None
    vddc = 1.2


def fake_circuit(monkeypatch, rising_fold, falling_fold, calls, m1_above=None):
    """dc runs that stop before a fold in their direction, and transients that flip m0.

    With m1_above, m1 sets inside a rising dc run above that temperature.
    """
    nodes = ["m0", "m1", "vb"]

    def dc_segment(bench, root, state, start, stop, step, name):
        calls.append(("dc", start))
        count = int(round((stop - start) / step)) + 1
        temps = start + step * np.arange(count)
        fold = rising_fold if step > 0 else falling_fold
        beyond = (temps > fold) & (fold > start) if step > 0 else (temps < fold) & (fold < start)
        finished = not beyond.any()
        temps = temps[~beyond]
        m1 = np.full_like(temps, state["m1"])
        if m1_above is not None and step > 0:
            m1[temps > m1_above] = 1.2
        values = np.column_stack([temps, np.full_like(temps, state["m0"]), m1, 0.6 - 1e-3 * temps])
        return temps, {node: column + 1 for column, node in enumerate(nodes)}, values, finished

    def past_switch(bench, root, state, temp, name, run_time):
        calls.append(("past", temp))
        return {"m0": 1.2 - state["m0"], "m1": state["m1"], "vb": 0.6 - 1e-3 * temp}, 1, True

    def held_start(bench, root, temp, name):
        return {"m0": 0.0, "m1": 0.0, "vb": 0.6 - 1e-3 * temp}

    monkeypatch.setattr(sweep_module, "dc_segment", dc_segment)
    monkeypatch.setattr(sweep_module, "past_switch", past_switch)
    monkeypatch.setattr(sweep_module, "held_start", held_start)
    return {"m0": 0.0, "m1": 0.0, "vb": 0.63}


def test_sweep_runs_a_transient_past_each_stop(monkeypatch):
    calls = []
    state = fake_circuit(monkeypatch, -28.6, -100, calls)
    result = sweep_module.sweep(FakeBench(), None, state, -30, -26, 0.5, "up")
    assert calls == [("dc", -30), ("past", -28.25), ("dc", -28.25)]
    assert list(result.temp) == [-30, -29.5, -29, -28.25, -27.75, -27.25, -26.75, -26.25]
    assert list(result.node("m0")) == [0, 0, 0, 1.2, 1.2, 1.2, 1.2, 1.2]
    assert result.runs == [(-28.25, 1)]


def test_sweep_tries_further_past_a_chattering_switch(monkeypatch):
    calls = []
    state = fake_circuit(monkeypatch, -28.6, -100, calls)
    results = [(None, 7, False), (None, 3, False), ({"m0": 1.2, "m1": 0.0, "vb": 0.63}, 1, True)]

    def past_switch(bench, root, state, temp, name, run_time):
        calls.append(("past", temp))
        return results.pop(0)

    monkeypatch.setattr(sweep_module, "past_switch", past_switch)
    result = sweep_module.sweep(FakeBench(), None, state, -30, -27, 0.5, "up")
    assert calls == [("dc", -30), ("past", -28.25), ("past", -27.75), ("past", -27.25), ("dc", -27.25)]
    assert result.runs == [(-28.25, 7)]
    assert list(result.temp) == [-30, -29.5, -29, -27.25]


def test_sweep_gives_up_on_a_switch_that_never_settles(monkeypatch):
    calls = []
    state = fake_circuit(monkeypatch, -28.6, -100, calls)
    monkeypatch.setattr(sweep_module, "past_switch", lambda *args: (None, 5, False))
    with pytest.raises(SpiceError):
        sweep_module.sweep(FakeBench(), None, state, -30, 105, 0.5, "up")


def test_sweep_falls_the_same_way(monkeypatch):
    calls = []
    state = fake_circuit(monkeypatch, 100, 103.6, calls)
    result = sweep_module.sweep(FakeBench(), None, state, 105, 102, -0.5, "down")
    assert calls == [("dc", 105), ("past", 103.25), ("dc", 103.25)]
    assert list(result.temp) == [105, 104.5, 104, 103.25, 102.75, 102.25]


def test_both_ways_starts_falling_past_the_last_switch(monkeypatch):
    calls = []
    fake_circuit(monkeypatch, -28.6, -29.4, calls)
    monkeypatch.setattr(sweep_module, "COLD", -30.0)
    monkeypatch.setattr(sweep_module, "HOT", -26.0)
    up, down = sweep_module.both_ways(FakeBench(), None, step=0.5, run_time="1u")
    assert list(down.temp) == [-26.25, -26.75, -27.25, -27.75, -28.25, -28.75, -29.25, -30.0]
    assert list(down.node("m0")) == [1.2] * 7 + [0.0]
    assert down.runs == [(-30.0, 1)]
    assert ("dc", -28.25) in calls[3:]


def test_both_ways_starts_falling_past_a_change_inside_a_dc_run(monkeypatch):
    calls = []
    fake_circuit(monkeypatch, -28.6, -1000, calls, m1_above=-27.5)
    monkeypatch.setattr(sweep_module, "COLD", -30.0)
    monkeypatch.setattr(sweep_module, "HOT", -26.0)
    up, down = sweep_module.both_ways(FakeBench(), None, step=0.5, run_time="1u")
    assert list(up.node("m1")) == [0, 0, 0, 0, 0, 1.2, 1.2, 1.2]
    assert list(down.temp[:4]) == [-26.25, -26.75, -27.25, -27.75]
    assert calls[-1] == ("dc", -27.25)


def test_sweep_gives_up_after_its_run_count(monkeypatch):
    calls = []
    state = fake_circuit(monkeypatch, 1000, -1000, calls)

    def one_point(bench, root, state, start, stop, step, name):
        calls.append(("dc", start))
        return np.array([start]), {"m0": 1, "m1": 2, "vb": 3}, np.array([[start, state["m0"], 0.0, 0.6]]), False

    monkeypatch.setattr(sweep_module, "dc_segment", one_point)
    monkeypatch.setattr(sweep_module, "SEGMENTS", 3)
    with pytest.raises(SpiceError):
        sweep_module.sweep(FakeBench(), None, state, -30, 105, 0.5, "up")
    assert len([c for c in calls if c[0] == "dc"]) == 3


def test_sweep_replaces_a_run_without_a_first_point(monkeypatch):
    calls = []
    state = fake_circuit(monkeypatch, 1000, -1000, calls)
    real = sweep_module.dc_segment
    failures = [True]

    def first_fails(bench, root, state, start, stop, step, name):
        if failures.pop() if failures else False:
            calls.append(("dc", start))
            return np.empty(0), {}, np.empty((0, 0)), False
        return real(bench, root, state, start, stop, step, name)

    monkeypatch.setattr(sweep_module, "dc_segment", first_fails)
    result = sweep_module.sweep(FakeBench(), None, state, -30, -28, 0.5, "up")
    assert calls == [("dc", -30), ("past", -29.5), ("dc", -29.5)]
    assert list(result.temp) == [-29.5, -29, -28.5, -28]


def test_sweep_rejects_a_step_that_leads_away():
    with pytest.raises(SpiceError):
        sweep_module.sweep(FakeBench(), None, {"vb": 0.6}, -30, 105, -0.5, "up")


# SETTLING
def test_quiet_looks_at_the_end_only():
    time = np.linspace(0, 100e-6, 101)
    settling = 0.6 + 2e-3 * np.exp(-time / 5e-6)
    assert sweep_module.quiet(time, settling)
    ringing = 0.6 + 50e-6 * np.sin(2 * np.pi * time / 10e-6)
    assert not sweep_module.quiet(time, ringing)
    drifting = 0.6 + 1.5 * time
    assert not sweep_module.quiet(time, drifting)


# POWER-UP RETRIES
class FolderBench(FakeBench):
    folder = Path("power_up_folder")


def fake_power_up(monkeypatch, errors):
    decks = []

    def run_deck(text, folder, name):
        decks.append((name, text))
        if errors:
            raise SpiceError(errors.pop(0))
        return ""

    def read_raw(path):
        times = np.linspace(0, 80e-6, 5)
        return ["time", "vb"], ["time", "voltage"], np.column_stack([times, np.full(5, 0.61)])

    monkeypatch.setattr(sweep_module, "run_deck", run_deck)
    monkeypatch.setattr(sweep_module, "read_raw", read_raw)
    monkeypatch.setattr(sweep_module, "deck", lambda bench, root, control, extra: control + "\n" + extra)
    return decks


def test_power_up_retries_a_stalled_ramp_with_the_next_solver(monkeypatch):
    decks = fake_power_up(monkeypatch, ["x.sp: doAnalyses: TRAN: Timestep too small"])
    state = sweep_module.power_up(FolderBench(), None, -30, "power_up")
    assert [name for name, _ in decks] == ["power_up", "power_up_1"]
    assert "maxord=1" in decks[1][1] and "maxord=1" not in decks[0][1]
    assert "write power_up_1.raw" in decks[1][1]
    assert state["vb"] == pytest.approx(0.61)


def test_power_up_raises_other_failures_at_once(monkeypatch):
    decks = fake_power_up(monkeypatch, ["x.sp: singular matrix"])
    with pytest.raises(SpiceError):
        sweep_module.power_up(FolderBench(), None, -30, "power_up")
    assert len(decks) == 1


def test_power_up_gives_up_after_its_solvers(monkeypatch):
    decks = fake_power_up(monkeypatch, ["timestep too small"] * 3)
    with pytest.raises(SpiceError):
        sweep_module.power_up(FolderBench(), None, -30, "power_up")
    assert len(decks) == 3


def test_power_up_reads_the_stall_from_its_log(monkeypatch, tmp_path):
    decks = fake_power_up(monkeypatch, ["ngspice exited 1 on power_up.sp"])
    (tmp_path / "power_up.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 2.4e-06\n")

    class TempBench(FakeBench):
        folder = tmp_path

    sweep_module.power_up(TempBench(), None, -30, "power_up")
    assert [name for name, _ in decks] == ["power_up", "power_up_1"]


def test_expected_bits_follow_the_targets():
    assert sweep_module.expected_bits(-30) == (0, 0)
    assert sweep_module.expected_bits(27) == (0, 0)
    assert sweep_module.expected_bits(60) == (1, 0)
    assert sweep_module.expected_bits(105) == (1, 1)


def test_output_holds_tie_each_output_to_its_level():
    lines = sweep_module.output_holds((1, 0), 104.995).splitlines()
    assert lines[0] == "rhold_c35 xfe.c35 vdd r={temper < 104.9950 ? 1k : 1e15}"
    assert lines[1] == "rhold_c75 xfe.c75 0 r={temper < 104.9950 ? 1k : 1e15}"


def test_sweep_refines_the_last_coarse_step_before_a_switch(monkeypatch):
    calls = []
    state = fake_circuit(monkeypatch, -23.8, -100, calls)
    result = sweep_module.sweep(FakeBench(), None, state, -30, -15, 2.5, "up", fine=0.5)
    assert calls[:3] == [("dc", -30), ("dc", -25), ("past", -23.25)]
    assert list(result.temp[:5]) == [-30, -27.5, -25, -24.5, -24]
    assert result.temp[5] == -23.25
    assert list(result.node("m0")[:6]) == [0, 0, 0, 0, 0, 1.2]
    assert sweep_module.switching(result.temp, result.node("vb"), result.node("m0") > 0.6)[0][0] == -23.75


def test_dc_segment_falls_back_to_gmin_stepping_without_a_first_point(monkeypatch):
    calls = []

    def dc_run(bench, root, state, start, stop, step, name, aids):
        calls.append((name, aids))
        if len(calls) == 1:
            return np.empty(0), {}, np.empty((0, 0)), False
        return np.array([start]), {"m0": 1}, np.array([[start, 0.0]]), True

    monkeypatch.setattr(sweep_module, "dc_run", dc_run)
    temp, _, _, finished = sweep_module.dc_segment(None, None, {}, 40.0, 45.0, 0.5, "run")
    assert calls == [("run", sweep_module.NEWTON), ("run_retry", sweep_module.op_aids(40.0))]
    assert list(temp) == [40.0] and finished
