import numpy as np
import pytest

from arbeon import reference
from arbeon.reference import (CARD_SPLIT, LATCHES, card_curve, card_curves, card_lines, curve_keys, figures,
                              latch_holds, operating_point, readings)
from arbeon.signoff_env import Bench
from arbeon.spice import SpiceError

HEADER = """* tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerHBT.lib hbt_typ
.temp 27
"""

GRID = np.arange(-30.0, 106.0, 5.0)
LATCH_LEVELS = {"xfe.xcmp35.sa": 0.1367, "xfe.xcmp35.sb": 0.9509, "xfe.xcmp75.sa": 0.0356, "xfe.xcmp75.sb": 1.0283}


def with_latches(state):
    return dict(state, **LATCH_LEVELS)


def bench(tmp_path, temp=27.0):
    return Bench(HEADER, tmp_path / "cells.spice", tmp_path, "tt", temp, 3.3, 1.2, 1.2, 1)


def vb_line(temps, card="hbt_typ", cut=0, level=8):
    """A made-up Vb(T) that tells cards, levels and CUT apart."""
    offset = {"hbt_bcs": -0.003, "hbt_typ": 0.0, "hbt_wcs": 0.003}[card] + 0.002 * (level - 8) - 0.02 * cut
    return 0.66 - 0.0016 * np.asarray(temps) + offset


# OPERATING POINT
def test_readings_take_vref_current_across_its_resistor():
    found = readings(2, {"vb": 0.6142, "vref": 1.1949, "vref_pin": 1.2})
    assert found == pytest.approx({"points": 2, "vb_mv": 614.2, "iref_ua": 5.1})
    assert figures(found) == pytest.approx({"vb_mv": 614.2, "iref_ua": 5.1})


def test_readings_fail_on_a_missing_node_or_a_reversed_current():
    with pytest.raises(SpiceError):
        readings(2, {"vb": 0.6142, "vref": 1.1949})
    with pytest.raises(SpiceError):
        figures(readings(2, {"vb": 0.6142, "vref": 1.2051, "vref_pin": 1.2}))


def test_operating_point_is_one_first_start_and_a_released_run(tmp_path, monkeypatch):
    calls = []

    def start(bench_, root, temp, bits, name, **keywords):
        calls.append(("first_start", temp, bits, name))
        return {"vb": 0.5}

    def sweep(bench_, root, state, first, last, step, bits, name, **keywords):
        calls.append(("held_sweep", state, first, last, step, bits, keywords["release"], keywords["nodes"]))
        values = np.array([[first, 0.50, 1.19, 1.2], [last, 0.5011, 1.1951, 1.2]])
        return values[:, 0], {"vb": 1, "vref": 2, "vref_pin": 3}, values

    monkeypatch.setattr(reference, "first_start", start)
    monkeypatch.setattr(reference, "held_sweep", sweep)
    found = operating_point(bench(tmp_path, 105.0), tmp_path)
    assert found == pytest.approx({"points": 2, "vb_mv": 501.1, "iref_ua": 4.9})
    assert calls[0] == ("first_start", 105.0, (1, 1), "start")
    kind, state, first, last, step, bits, release, nodes = calls[1]
    assert state == {"vb": 0.5} and (first, last, step, bits) == (104.99, 105.0, 0.01, (1, 1))
    assert release == pytest.approx(104.995) and sorted(nodes) == ["vb", "vref", "vref_pin"]
    assert len(calls) == 2


# CARDS
class Runs:
    """Stand-ins for the start functions that record each call and answer with made-up curves."""

    def __init__(self, monkeypatch, points=None, vb=vb_line):
        self.calls = []
        self.points = points
        self.vb = vb
        monkeypatch.setattr(reference, "first_start", self.first_start)
        monkeypatch.setattr(reference, "moved_state", self.moved_state)
        monkeypatch.setattr(reference, "held_sweep", self.held_sweep)

    def first_start(self, bench_, root, temp, bits, name, header=None, params=None):
        self.calls.append(("first_start", temp, bits, header))
        return with_latches({"from": "start"})

    def moved_state(self, bench_, root, state, temp, bits, name, header, params, paths):
        self.calls.append(("moved_state", state, temp, bits, params["cut"], header))
        return with_latches({"from": name})

    def held_sweep(self, bench_, root, state, first, last, step, bits, name, nodes=None, extra="", header=None,
                   params=None, paths=None, release=None):
        self.calls.append(("held_sweep", state, first, last, step, bits, name, params["cut"], header, release, extra))
        count = self.points or int(round((last - first) / step)) + 1
        temps = first + step * np.arange(count)
        card = header.split("cornerHBT.lib ")[1].split()[0]
        level = {(0, 0): 8, (1, 0): 9, (1, 1): 10}[bits]
        latches = np.tile([LATCH_LEVELS[node] for node in LATCHES] + [0.5], (count, 1))
        values = np.column_stack([temps, self.vb(temps, card, params["cut"], level), latches])
        columns = {"vb": 1, "from_" + name: 0, "latch_0": 6}
        columns.update({node: 2 + index for index, node in enumerate(LATCHES)})
        return temps, columns, values


def test_card_curve_runs_up_and_down_from_the_split_point(tmp_path, monkeypatch):
    runs = Runs(monkeypatch)
    start = with_latches({"from": "x"})
    (temps, vb), at_split = card_curve(bench(tmp_path), tmp_path, start, "hbt_wcs", 1, 8, ["p"])
    assert np.allclose(temps, GRID)
    assert np.allclose(vb, vb_line(GRID, "hbt_wcs", 1, 8))
    up, down = runs.calls
    assert up[1] == start and up[2:6] == (25.0, 105.0, 5.0, (0, 0)) and up[7] == 1 and up[9] is None
    assert down[1] is at_split and down[2:5] == (20.0, -30.0, -5.0) and "hbt_wcs" in down[8]
    assert up[10] == down[10] == latch_holds(start)
    assert at_split["vb"] == pytest.approx(vb_line(25.0, "hbt_wcs", 1, 8)) and "latch_0" not in at_split


def test_card_curve_fails_on_a_short_run_or_a_dead_front_end(tmp_path, monkeypatch):
    Runs(monkeypatch, points=3)
    with pytest.raises(SpiceError):
        card_curve(bench(tmp_path), tmp_path, LATCH_LEVELS, "hbt_typ", 0, 8, ["p"])
    Runs(monkeypatch, vb=lambda temps, *rest: np.full(len(temps), 0.05))
    with pytest.raises(SpiceError):
        card_curve(bench(tmp_path), tmp_path, LATCH_LEVELS, "hbt_typ", 0, 8, ["p"])
    Runs(monkeypatch)
    with pytest.raises(SpiceError):
        card_curve(bench(tmp_path), tmp_path, {"vb": 0.6}, "hbt_typ", 0, 8, ["p"])


def test_card_curves_make_one_first_start_and_carry_it(tmp_path, monkeypatch):
    monkeypatch.setattr(reference, "hbt_paths", lambda text: ["xfe.xcore.x1"])
    monkeypatch.setattr(reference, "netlist_text", lambda bench_, root: "")
    runs = Runs(monkeypatch)
    curves = card_curves(bench(tmp_path), tmp_path)
    kinds = [call[0] for call in runs.calls]
    assert kinds.count("first_start") == 1 and kinds[0] == "first_start"
    assert kinds.count("moved_state") == 3 and kinds.count("held_sweep") == 24
    assert runs.calls[0][1:3] == (CARD_SPLIT, (0, 0)) and "hbt_typ" in runs.calls[0][3]

    # moves from the typical M = 8 solution at the split point
    typical_split = with_latches({"vb": pytest.approx(vb_line(25.0)), "from_hbt_typ_cut0_m8_up": pytest.approx(25.0)})
    moves = [call for call in runs.calls if call[0] == "moved_state"]
    assert [(call[3], call[4]) for call in moves] == [((1, 0), 0), ((1, 1), 0), ((0, 0), 1)]
    assert all(call[1] == typical_split and call[2] == CARD_SPLIT and "hbt_typ" in call[5] for call in moves)

    # other cards by Newton from the typical card's solution of the same curve
    ups = {call[6]: call for call in runs.calls if call[0] == "held_sweep" and call[6].endswith("_up")}
    assert ups["hbt_typ_cut0_m9_up"][1] == with_latches({"from": "move_cut0_m9"})
    for card in ("hbt_bcs", "hbt_wcs"):
        for cut, level in curve_keys():
            start = ups[f"{card}_cut{cut}_m{level}_up"][1]
            assert start["from_hbt_typ_cut{}_m{}_up".format(cut, level)] == pytest.approx(25.0)
    assert len(curves) == 12
    assert np.allclose(curves[("hbt_bcs", 0, 10)][1], vb_line(GRID, "hbt_bcs", 0, 10))


def test_card_lines_keep_the_datasheet_order_and_units():
    curves = {(card, cut, level): (GRID, vb_line(GRID, card, cut, level))
              for card in ("hbt_bcs", "hbt_typ", "hbt_wcs") for cut, level in curve_keys()}
    lines = card_lines(curves).splitlines()
    assert lines[0] == "card,cut,m,temp_c,vb_mv"
    assert lines[1] == f"hbt_bcs,0,8,-30,{1000 * vb_line(-30.0, 'hbt_bcs'):.4f}"
    assert lines[28 * 3 + 1].startswith("hbt_bcs,1,8,-30,")
    assert lines[-1] == f"hbt_wcs,1,8,105,{1000 * vb_line(105.0, 'hbt_wcs', 1):.4f}"
    assert len(lines) == 1 + 12 * 28
    with pytest.raises(KeyError):
        card_lines({key: value for key, value in curves.items() if key != ("hbt_typ", 0, 9)})


def test_latch_holds_tie_each_latch_node_to_its_level():
    lines = latch_holds(with_latches({"vb": 0.6})).splitlines()
    assert lines[:2] == ["vlatch_0 latch_0 0 dc 0.1367", "rlatch_0 xfe.xcmp35.sa latch_0 1k"]
    assert lines[-1] == "rlatch_3 xfe.xcmp75.sb latch_3 1k" and lines[-2] == "vlatch_3 latch_3 0 dc 1.0283"
    assert len(lines) == 8
    with pytest.raises(SpiceError):
        latch_holds({k: v for k, v in LATCH_LEVELS.items() if k != "xfe.xcmp75.sa"})
