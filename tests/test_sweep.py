from pathlib import Path

import numpy as np
import pytest

from arbeon import sweep as sweep_module
from arbeon.decks import save_lines, without_temp
from arbeon.measure import MeasureError
from arbeon.spice import SpiceError, read_raw, voltage_columns
from arbeon.sweep import DECISIONS, Leg, decided, figures, first_change, pick_source, vb_at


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
def test_save_lines():
    lines = save_lines([f"n{i}" for i in range(5)], per_line=2).splitlines()
    assert lines == [".save v(n0) v(n1)", ".save v(n2) v(n3)", ".save v(n4)"]
    with pytest.raises(ValueError):
        save_lines([])


def test_without_temp_removes_only_the_temp_line():
    header = "* tt\n.temp 27\n.param vdd=3.3\n.tempco 1\n"
    assert without_temp(header) == "* tt\n.param vdd=3.3\n.tempco 1\n"


def test_expected_bits_follow_the_targets():
    assert sweep_module.expected_bits(-30) == (0, 0)
    assert sweep_module.expected_bits(27) == (0, 0)
    assert sweep_module.expected_bits(60) == (1, 0)
    assert sweep_module.expected_bits(105) == (1, 1)


# OPEN-LOOP LEGS
def leg(temps, vb, trip, changes=(1, 0)):
    temps = np.asarray(temps, dtype=float)
    values = np.column_stack([np.asarray(vb, dtype=float)])
    return Leg(temps, ["vb"], values, trip, {0: changes[0], 1: changes[1]}, len(temps) - 1)


def clean_legs(step35=1.9e-3, step75=1.8e-3, hyst=8e-3):
    """Vb = 0.66 - 1.65 mV/C with M held, plus the steps, and trips set by the hysteresis."""
    temps_up = np.arange(-30.0, 52.5, 2.5)
    temps_hot = np.arange(40.0, 107.5, 2.5)

    def vb(temps, offset):
        return 0.66 - 1.65e-3 * np.asarray(temps) + offset

    t35, t75 = 35.5, 75.5
    fall35 = t35 - (hyst - step35) / 1.65e-3
    fall75 = t75 - (hyst - step75) / 1.65e-3
    return {
        "m0_up": leg(temps_up, vb(temps_up, 0.0), t35, (1, 0)),
        "m1_up": leg(temps_hot, vb(temps_hot, step35), t75, (0, 1)),
        "m1_down": leg(temps_hot[::-1], vb(temps_hot[::-1], step35 + step75), fall75, (0, 1)),
        "m0_down": leg(temps_up[::-1][:-1] + 10.0, vb(temps_up[::-1][:-1] + 10.0, step35), fall35, (1, 0)),
    }


def test_first_change_finds_the_first_new_level():
    assert first_change(np.array([0, 0, 1, 1, 0])) == 2
    assert first_change(np.array([1, 1, 0])) == 2
    assert first_change(np.array([0, 0, 0])) is None


def test_vb_at_interpolates_either_way_and_not_outside():
    rising = leg([0.0, 10.0], [0.70, 0.68], 5.0)
    falling = leg([10.0, 0.0], [0.68, 0.70], 5.0)
    assert vb_at(rising, 5.0) == pytest.approx(0.69)
    assert vb_at(falling, 2.5) == pytest.approx(0.695)
    assert np.isnan(vb_at(rising, 11.0))


def test_figures_of_a_clean_design():
    result = figures(clean_legs())
    assert result["t35_err_c"] == pytest.approx(0.5)
    assert result["t75_err_c"] == pytest.approx(0.5)
    assert result["hyst35_mv"] == pytest.approx(8.0, abs=1e-6)
    assert result["hyst75_mv"] == pytest.approx(8.0, abs=1e-6)
    assert result["step_mv"] == pytest.approx(1.9, abs=1e-6)
    assert result["hyst_ratio"] == pytest.approx(8.0 / 1.9, rel=1e-6)
    assert (result["edges_up"], result["edges_down"]) == (2, 2)
    assert (result["m_levels"], result["m_final_down"]) == (3, 0)


def test_hysteresis_ratio_takes_the_worse_comparator_either_way():
    low75 = figures(clean_legs(step35=1.9e-3, step75=2.5e-3))
    low35 = figures(clean_legs(step35=2.5e-3, step75=1.9e-3))
    assert low75["hyst_ratio"] == pytest.approx(8.0 / 2.5, rel=1e-6)
    assert low35["hyst_ratio"] == pytest.approx(8.0 / 2.5, rel=1e-6)
    assert low75["step_mv"] == pytest.approx(2.5, abs=1e-6) and low35["step_mv"] == pytest.approx(2.5, abs=1e-6)


def test_figures_count_every_decision_change():
    legs = clean_legs()
    legs["m0_up"] = leg(legs["m0_up"].temp, legs["m0_up"].node("vb"), 35.5, (3, 0))
    legs["m1_down"] = leg(legs["m1_down"].temp, legs["m1_down"].node("vb"), legs["m1_down"].trip, (1, 1))
    result = figures(legs)
    assert result["edges_up"] == 4
    assert result["edges_down"] == 3


def test_a_missing_switch_gives_no_figure():
    legs = clean_legs()
    legs["m1_up"] = leg(legs["m1_up"].temp, legs["m1_up"].node("vb"), float("nan"), (0, 0))
    result = figures(legs)
    assert np.isnan(result["t75_err_c"])
    assert result["m_levels"] == 2
    assert result["edges_up"] == 1


def test_figures_need_every_leg():
    legs = clean_legs()
    del legs["m0_down"]
    with pytest.raises(MeasureError):
        figures(legs)



# CHAIN OF LEGS
class LegBench:
    vdd = 3.3

    def __init__(self, folder):
        self.folder = Path(folder)


TRIPS = {0: (35.6, 31.2), 1: (75.4, 70.8)}  # rising and falling trip of each comparator, C


def fake_state(temp, bits, decision):
    """Node voltages of a fake front end: Vb falls 1.6 mV/C and rises 2 mV a held bit."""
    state = {"xfe.t": temp, "vb": 0.66 - 1.6e-3 * temp + 2e-3 * sum(bits), "m0": 1.2 * bits[0], "m1": 1.2 * bits[1]}
    for bit, node in DECISIONS.items():
        state[node] = 0.0 if decision[bit] else 3.3
    return state


def advanced(decision, temp):
    """The comparators' decisions after the temperature reaches temp, from decision."""
    decision = list(decision)
    for bit, (rising, falling) in TRIPS.items():
        decision[bit] = 1 if temp > rising else 0 if temp < falling else decision[bit]
    return tuple(decision)


class FakeFrontEnd:
    """start.py's steps on a fake front end whose comparators trip at TRIPS, logging each call.

    A dc run named in stops stops before that temperature, leaving its points so far in its raw file.
    """

    def __init__(self, monkeypatch, stops=None):
        self.calls = []
        self.stops = dict(stops or {})
        for name in ("first_start", "moved_state", "walk", "held_sweep"):
            monkeypatch.setattr(sweep_module, name, getattr(self, name))

    def first_start(self, bench, root, temp, bits, name):
        self.calls.append(("start", temp, bits))
        return dict(fake_state(temp, bits, (0, 0)), start_0=1.0)

    def moved_state(self, bench, root, state, temp, bits, name):
        self.calls.append(("move", temp, bits))
        return fake_state(temp, bits, advanced(decided(state, 3.3), temp))

    def walk(self, bench, root, state, origin, target, bits, name):
        assert state["xfe.t"] == origin
        self.calls.append(("walk", origin, target, bits))
        return fake_state(target, bits, decided(state, 3.3))

    def held_sweep(self, bench, root, state, first, last, step, bits, name, nodes=None, extra=""):
        assert abs(state["xfe.t"] - first) <= 10.0 and "start_0" not in nodes
        assert "itl2=500" in extra and "pivrel=0.5" in extra
        self.calls.append(("leg", name, first, last, step, bits, state["xfe.t"]))
        decision = decided(state, 3.3)
        rows = []
        for temp in np.arange(first, last + step / 2, step):
            if name in self.stops and abs(temp - self.stops[name]) < 1e-9:
                break
            decision = advanced(decision, temp)
            rows.append(fake_state(float(temp), bits, decision))
        names = sorted(fake_state(0.0, bits, decision))
        values = np.array([[row[n] for n in names] for row in rows]).reshape(len(rows), len(names))
        if len(rows) < round((last - first) / step) + 1:
            if rows:
                sweep_module.write_raw(bench.folder / f"{name}.raw", values[:, names.index("xfe.t")], names, values)
            raise SpiceError(f"ngspice exited 1 on {name}.sp")
        return values[:, names.index("xfe.t")], {n: i for i, n in enumerate(names)}, values


def test_chain_runs_the_sweep_legs_from_one_first_start(monkeypatch, tmp_path):
    fake = FakeFrontEnd(monkeypatch)
    legs = sweep_module.chain(LegBench(tmp_path), None, {name: sweep_module.LEGS[name][2:] for name in sweep_module.LEGS})
    assert fake.calls == [
        ("start", 20.0, (0, 0)),
        ("walk", 20.0, -30.0, (0, 0)),
        ("leg", "m0_up", -30.0, 50.0, 1.0, (0, 0), -30.0),
        ("move", 40.0, (1, 0)),
        ("leg", "m1_up", 40.0, 105.0, 1.0, (1, 0), 40.0),
        ("move", 105.0, (1, 1)),
        ("leg", "m1_down", 105.0, 60.0, -1.0, (1, 1), 105.0),
        ("leg", "m0_down", 60.0, -30.0, -1.0, (1, 0), 60.0),
    ]
    trips = {name: leg.trip for name, leg in legs.items()}
    assert trips == {"m0_up": 35.5, "m1_up": 75.5, "m1_down": 70.5, "m0_down": 31.5}
    assert legs["m0_up"].changes == {0: 1, 1: 0} and legs["m1_down"].changes == {0: 0, 1: 1}
    assert legs["m0_up"].temp[legs["m0_up"].last] == 35.0
    result = figures(legs)
    assert (result["t35_err_c"], result["t75_err_c"], result["m_levels"]) == (0.5, 0.5, 3)


def test_chain_of_the_short_legs_needs_no_walk(monkeypatch, tmp_path):
    fake = FakeFrontEnd(monkeypatch)
    ranges = {"m0_up": (20.0, 45.0), "m1_up": (40.0, 85.0), "m1_down": (90.0, 65.0), "m0_down": (50.0, 25.0)}
    sweep_module.chain(LegBench(tmp_path), None, ranges)
    assert fake.calls == [
        ("start", 20.0, (0, 0)),
        ("leg", "m0_up", 20.0, 45.0, 1.0, (0, 0), 20.0),
        ("move", 40.0, (1, 0)),
        ("leg", "m1_up", 40.0, 85.0, 1.0, (1, 0), 40.0),
        ("move", 85.0, (1, 1)),
        ("leg", "m1_down", 90.0, 65.0, -1.0, (1, 1), 85.0),
        ("leg", "m0_down", 50.0, 25.0, -1.0, (1, 0), 50.0),
    ]


def test_a_leg_that_starts_past_its_switch_fails(monkeypatch, tmp_path):
    FakeFrontEnd(monkeypatch)
    start = fake_state(40.0, (0, 0), (1, 0))
    with pytest.raises(SpiceError, match="decide"):
        sweep_module.run_leg(LegBench(tmp_path), None, "m0_up", start, ["vb"], 1.0, 40.0, 50.0)


def test_a_leg_that_is_not_up_fails(monkeypatch, tmp_path):
    fake = FakeFrontEnd(monkeypatch)
    sweep = fake.held_sweep

    def down(*arguments, **keywords):
        temp, columns, values = sweep(*arguments, **keywords)
        values[:, columns["vb"]] = 0.01
        return temp, columns, values

    monkeypatch.setattr(sweep_module, "held_sweep", down)
    with pytest.raises(SpiceError, match="not up"):
        sweep_module.run_leg(LegBench(tmp_path), None, "m0_up", fake_state(20.0, (0, 0), (0, 0)), ["vb"], 1.0, 20.0, 30.0)


def test_pick_source_takes_a_point_that_decides_as_the_held_bits():
    points = [(27.0, (0, 0), (0, 0)), (40.0, (0, 0), (1, 0)), (40.0, (1, 0), (1, 0)), (50.0, (1, 0), (1, 0))]
    assert pick_source(points, 40.0, (1, 0)) == 2
    assert pick_source(points, 44.0, (1, 0)) == 2
    assert pick_source(points, 48.0, (1, 0)) == 3
    assert pick_source(points, -30.0, (0, 0)) == 0
    assert pick_source(points[:2], 40.0, (1, 0)) == 1
    with pytest.raises(SpiceError):
        pick_source(points, 105.0, (1, 1))


def test_pick_source_prefers_a_point_within_reach_to_one_that_needs_no_move():
    points = [(20.0, (1, 0), (1, 0)), (38.0, (0, 0), (1, 0))]
    assert pick_source(points, 40.0, (1, 0)) == 1
    assert pick_source(points, 40.0, (1, 0), reach=25.0) == 0


def test_decided_reads_both_comparators():
    assert decided(fake_state(50.0, (1, 0), (1, 0)), 3.3) == (1, 0)
    assert decided(fake_state(80.0, (1, 0), (1, 1)), 3.3) == (1, 1)
    with pytest.raises(SpiceError):
        decided({"vb": 0.6, DECISIONS[0]: 0.0}, 3.3)


# CROSSINGS
def test_a_leg_is_carried_across_a_latch_jump_where_newton_stops(monkeypatch, tmp_path):
    fake = FakeFrontEnd(monkeypatch, stops={"m0_up": 36.0})
    bench = LegBench(tmp_path)
    leg = sweep_module.run_leg(bench, None, "m0_up", fake_state(20.0, (0, 0), (0, 0)), ["vb"], 1.0, 20.0, 45.0)
    assert fake.calls == [("leg", "m0_up", 20.0, 45.0, 1.0, (0, 0), 20.0),
                          ("leg", "m0_up_crossing", 35.0, 36.0, 0.25, (0, 0), 35.0),
                          ("leg", "m0_up_1", 36.0, 45.0, 1.0, (0, 0), 36.0)]
    assert leg.trip == 35.5 and leg.changes == {0: 1, 1: 0}
    assert np.array_equal(leg.temp, np.arange(20.0, 46.0))
    names, kinds, values = read_raw(tmp_path / "m0_up.raw")
    columns = voltage_columns(names, kinds)
    assert values.shape[0] == 26 and np.allclose(values[:, 0], leg.temp)
    assert np.allclose(values[:, columns["vb"]], leg.node("vb"))


def test_a_stop_with_no_latch_jump_fails(monkeypatch, tmp_path):
    FakeFrontEnd(monkeypatch, stops={"m0_up": 30.0})
    with pytest.raises(SpiceError, match="no comparator switches between 29 and 30 C"):
        sweep_module.run_leg(LegBench(tmp_path), None, "m0_up", fake_state(20.0, (0, 0), (0, 0)), ["vb"], 1.0, 20.0, 45.0)


def test_a_run_that_stops_at_its_first_point_fails(monkeypatch, tmp_path):
    FakeFrontEnd(monkeypatch, stops={"m0_up": 20.0})
    (tmp_path / "m0_up.raw").write_text("left from an earlier run")
    with pytest.raises(SpiceError, match="exited 1"):
        sweep_module.run_leg(LegBench(tmp_path), None, "m0_up", fake_state(20.0, (0, 0), (0, 0)), ["vb"], 1.0, 20.0, 45.0)


def test_a_crossing_that_stops_crosses_in_finer_steps(monkeypatch, tmp_path):
    fake = FakeFrontEnd(monkeypatch, stops={"m0_up": 36.0, "m0_up_crossing": 35.75})
    leg = sweep_module.run_leg(LegBench(tmp_path), None, "m0_up", fake_state(20.0, (0, 0), (0, 0)), ["vb"], 1.0, 20.0, 45.0)
    assert [call[1:5] for call in fake.calls] == [
        ("m0_up", 20.0, 45.0, 1.0),
        ("m0_up_crossing", 35.0, 36.0, 0.25),
        ("m0_up_crossing_crossing", 35.5, 35.75, 0.0625),
        ("m0_up_crossing_1", 35.75, 36.0, 0.25),
        ("m0_up_1", 36.0, 45.0, 1.0),
    ]
    assert leg.trip == 35.5 and np.array_equal(leg.temp, np.arange(20.0, 46.0))


def test_crossings_are_bounded_in_number(monkeypatch, tmp_path):
    count = sweep_module.CROSSINGS
    stops = {("m0_up" if k == 0 else f"m0_up_{k}"): 22.0 + k for k in range(count + 1)}
    fake = FakeFrontEnd(monkeypatch, stops=stops)
    monkeypatch.setattr(sweep_module, "decided", lambda state, vdd: (int(state["xfe.t"]) % 2, 0))  # a switch a crossing
    with pytest.raises(SpiceError, match=f"m0_up_{count}"):
        sweep_module.run_leg(LegBench(tmp_path), None, "m0_up", fake_state(20.0, (0, 0), (0, 0)), ["vb"], 1.0, 20.0, 45.0)
    assert sum(call[1].endswith("_crossing") for call in fake.calls) == count


def test_crossings_are_bounded_in_depth(monkeypatch, tmp_path):
    stops = {"m0_up": 36.0, "m0_up_crossing": 35.25, "m0_up_crossing_crossing": 35.0625,
             "m0_up_crossing_crossing_crossing": 35.015625}
    fake = FakeFrontEnd(monkeypatch, stops=stops)
    with pytest.raises(SpiceError, match="exited 1"):
        sweep_module.run_leg(LegBench(tmp_path), None, "m0_up", fake_state(20.0, (0, 0), (0, 0)), ["vb"], 1.0, 20.0, 45.0)
    assert fake.calls[-1][1:5] == ("m0_up_crossing_crossing_crossing", 35.0, 35.0625, 0.015625)


def test_write_raw_reads_back_and_checks_its_shape(tmp_path):
    path = tmp_path / "leg.raw"
    values = np.array([[0.70, 1.2], [0.68, 0.0], [0.66, 0.0]])
    sweep_module.write_raw(path, [20.0, 21.0, 22.0], ["vb", "xfe.c35"], values)
    names, kinds, read = read_raw(path)
    assert voltage_columns(names, kinds) == {"vb": 1, "xfe.c35": 2}
    assert np.array_equal(read[:, 0], [20.0, 21.0, 22.0]) and np.array_equal(read[:, 1:], values)
    with pytest.raises(SpiceError):
        sweep_module.write_raw(path, [20.0, 21.0], ["vb", "xfe.c35"], values)
    with pytest.raises(SpiceError):
        sweep_module.write_raw(path, [20.0, 21.0, 22.0], [], values[:, :0])


def test_partial_run_needs_a_readable_file(tmp_path):
    assert sweep_module.partial_run(tmp_path / "none.raw") is None
    (tmp_path / "bad.raw").write_text("Title: x\n")
    assert sweep_module.partial_run(tmp_path / "bad.raw") is None
    sweep_module.write_raw(tmp_path / "good.raw", [5.0], ["vb"], [[0.6]])
    temp, columns, values = sweep_module.partial_run(tmp_path / "good.raw")
    assert temp.tolist() == [5.0] and values[0, columns["vb"]] == 0.6
