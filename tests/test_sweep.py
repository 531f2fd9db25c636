from pathlib import Path

import numpy as np
import pytest

from arbeon import sweep as sweep_module
from arbeon.decks import node_lines, save_lines, without_temp
from arbeon.measure import MeasureError
from arbeon.spice import SpiceError
from arbeon.sweep import Leg, figures, first_change, held, read_raw, vb_at, voltage_columns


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


def test_quiet_looks_at_the_end_only():
    time = np.linspace(0, 100e-6, 101)
    settling = 0.6 + 2e-3 * np.exp(-time / 5e-6)
    assert sweep_module.quiet(time, settling)
    ringing = 0.6 + 50e-6 * np.sin(2 * np.pi * time / 10e-6)
    assert not sweep_module.quiet(time, ringing)
    drifting = 0.6 + 1.5 * time
    assert not sweep_module.quiet(time, drifting)


# POWER-UP RETRIES
def test_expected_bits_follow_the_targets():
    assert sweep_module.expected_bits(-30) == (0, 0)
    assert sweep_module.expected_bits(27) == (0, 0)
    assert sweep_module.expected_bits(60) == (1, 0)
    assert sweep_module.expected_bits(105) == (1, 1)


def test_output_holds_tie_each_output_to_its_level():
    lines = sweep_module.output_holds((1, 0), 104.995).splitlines()
    assert lines[0] == "rhold_c35 xfe.c35 vdd r={temper < 104.9950 ? 1k : 1e15}"
    assert lines[1] == "rhold_c75 xfe.c75 0 r={temper < 104.9950 ? 1k : 1e15}"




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


class LegBench:
    vdd = 3.3
    folder = Path(".")


def test_run_leg_finds_the_step_that_holds_the_change(monkeypatch):
    calls = []

    def held_run(bench, root, bits, start, stop, step, name, nodes):
        calls.append((name, bits, start, stop, step))
        temps = np.arange(start, stop + step / 2, step)
        outb = np.where(temps > 36.1, 0.0, 3.3)
        columns = {"vb": 0.6 - 1e-3 * temps, "xfe.xcmp35.outb": outb, "xfe.xcmp75.outb": np.full_like(temps, 3.3)}
        return temps, np.column_stack([columns.get(n, np.zeros_like(temps)) for n in nodes])

    monkeypatch.setattr(sweep_module, "held_run", held_run)
    result = sweep_module.run_leg(LegBench(), None, "m0_up", ["vb"])
    assert calls[0] == ("m0_up", (0, 0), -30.0, 50.0, 1.0)
    assert result.trip == pytest.approx(36.5)
    assert result.changes == {0: 1, 1: 0}
    assert result.temp[result.last] == pytest.approx(36.0)
    assert result.state(result.last)["xfe.xcmp35.outb"] == 3.3
    assert result.state(result.last + 1)["xfe.xcmp35.outb"] == 0.0
    short = sweep_module.run_leg(LegBench(), None, "m0_down", ["vb"], 0.5, 25.0)
    assert calls[1] == ("m0_down", (1, 0), 60.0, 25.0, -0.5)
    assert short.trip == pytest.approx(36.25) and short.temp[short.last] == pytest.approx(36.5)


def test_held_walk_starts_at_27_and_releases_at_the_last_point():
    arguments, points, release = sweep_module.held_walk(105.0)
    start, stop, step = (float(field) for field in arguments.split())
    assert (start, stop, points) == (27.0, 105.0, 7) and step <= sweep_module.WALK_STEP
    assert stop - step < release < stop
    arguments, points, release = sweep_module.held_walk(-30.0)
    assert arguments == "-30.0100 -30.0000 0.0100" and points == 2
    assert -30.01 < release < -30.0
