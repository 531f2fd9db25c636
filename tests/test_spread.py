import math
from pathlib import Path

import pytest

from arbeon import spread
from arbeon.measure import MeasureError
from arbeon.signoff_env import Bench
from arbeon.spice import SpiceError
from arbeon.decks import walk
from arbeon.spread import (
    LEVELS,
    candidate_bits,
    card_difference_pct,
    front_end_deck,
    front_end_vb,
    ptat_deck,
)

HEADER = """* tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerHBT.lib hbt_typ
.temp 27
"""


def bench(tmp_path):
    return Bench(HEADER, tmp_path / "cells.spice", tmp_path, "tt", 27.0, 3.3, 1.2, 1.2, 1)


# CARD DIFFERENCE
def test_card_difference_in_percent_of_the_mean():
    assert card_difference_pct(1.02e-6, 1.00e-6) == pytest.approx(100 * 0.02 / 1.01)
    assert card_difference_pct(1.00e-6, 1.02e-6) == pytest.approx(100 * 0.02 / 1.01)
    assert card_difference_pct(2.0, 1.0) == pytest.approx(100 / 1.5)
    assert card_difference_pct(1.0, 1.0) == 0.0


def test_card_difference_rejects_bad_currents():
    with pytest.raises(MeasureError):
        card_difference_pct(math.nan, 1.0)
    with pytest.raises(MeasureError):
        card_difference_pct(-1.0, -1.0)
    with pytest.raises(MeasureError):
        card_difference_pct("1.0", 1.0)


# HELD LEVELS
def test_candidate_bits_follow_temperature_and_cut():
    assert candidate_bits(27, 0) == [(0, 0)]
    assert candidate_bits(60, 0) == [(1, 0)]
    assert candidate_bits(105, 0) == [(1, 1)]
    assert candidate_bits(27, 1) == [(1, 0), (0, 0), (1, 1)]
    assert candidate_bits(-30, 1) == [(0, 0), (1, 0), (1, 1)]
    assert sorted(candidate_bits(60, 1)) == sorted(LEVELS)


def test_walk_steps_from_27_in_equal_steps():
    assert walk(105.0, 27.0, 15.0) == ("27.0000 105.0000 13.0000", 7)
    assert walk(-30.0, 27.0, 15.0) == ("27.0000 -30.0000 -14.2500", 5)
    assert walk(27.0, 27.0, 15.0) == ("26.0000 27.0000 1.0000", 2)
    assert walk(42.0, 27.0, 15.0) == ("27.0000 42.0000 15.0000", 2)


def test_walk_moves_its_start_so_the_rounded_step_lands_on_temp():
    arguments, points = walk(43.0, 10.0, 12.0)
    start, stop, step = (float(field) for field in arguments.split())
    assert points == 4 and step == 11.0 and stop == 43.0 and start == 10.0
    arguments, points = walk(20.0, 10.0, 3.0)
    start, stop, step = (float(field) for field in arguments.split())
    assert points == 5 and step == 2.5 and start + 4 * step == 20.0
    arguments, points = walk(10.0 + 1.0 / 3.0 * 7, 10.0, 1.0)
    start, stop, step = (float(field) for field in arguments.split())
    assert points == 4 and abs(start + 3 * step - stop) < 1e-9 and abs(start - 10.0) < 1e-3


# DECKS
def test_front_end_deck_holds_the_outputs_on_the_card(tmp_path):
    deck = front_end_deck(bench(tmp_path), tmp_path, "hbt_wcs", 1, (1, 0))
    assert "cornerHBT.lib hbt_wcs" in deck
    assert "hbt_typ" not in deck
    assert ".temp" not in deck
    assert "start=1" in deck and "cut=1" in deck
    assert "dc temp 26.9900 27.0000 0.0100" in deck
    assert "rhold_c35 xfe.c35 vdd r=1k" in deck and "rhold_c75 xfe.c75 0 r=1k" in deck
    released = front_end_deck(bench(tmp_path), tmp_path, "hbt_wcs", 0, (0, 0))
    assert "rhold_c35 xfe.c35 0 r={temper < 26.9950 ? 1k : 1e15}" in released


def test_ptat_deck_holds_qb_at_the_level(tmp_path):
    deck = ptat_deck(HEADER, tmp_path / "cells.spice", 0.61234, -30.0)
    assert "xptat vdd 0 q1 q2 ipt_qb cs nbias pbias nsteer ptat" in deck
    assert "vqb ipt_qb 0 dc 0.612340" in deck
    assert "dc temp 27.0000 -30.0000 -14.2500" in deck
    assert ".temp" not in deck


# HELD LEVEL RETRIES
def fake_runs(outcomes, calls):
    """A stand-in for run_first that fails or prints as outcomes say, in order, and checks the two starts."""

    def run(decks, folder):
        name = decks[0][0]
        calls.append(name)
        assert [deck_name for deck_name, _ in decks] == [name, name + "_ptat"]
        assert "xfe.xptat.ngate" in decks[1][1] and "xfe.xptat.ngate" not in decks[0][1]
        outcome = outcomes[len(calls) - 1]
        if outcome is None:
            raise SpiceError(f"ngspice exited 1 on {name}")
        return name, outcome

    return run


def test_front_end_vb_tries_the_next_level_with_cut(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spread, "run_first", fake_runs([None, "points = 2\nvb = 0.59"], calls))
    assert front_end_vb(bench(tmp_path), tmp_path, "hbt_bcs", 1) == (0.59, 1)
    assert calls == ["fe_hbt_bcs_cut1_10", "fe_hbt_bcs_cut1_00"]


def test_front_end_vb_has_one_level_without_cut(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spread, "run_first", fake_runs([None, "points = 2\nvb = 0.59"], calls))
    with pytest.raises(SpiceError):
        front_end_vb(bench(tmp_path), tmp_path, "hbt_bcs", 0)
    assert calls == ["fe_hbt_bcs_cut0_00"]


def test_front_end_vb_rejects_a_missing_point_or_a_dead_front_end(tmp_path, monkeypatch):
    monkeypatch.setattr(spread, "run_first", fake_runs(["points = 1\nvb = 0.59"], []))
    with pytest.raises(SpiceError):
        front_end_vb(bench(tmp_path), tmp_path, "hbt_bcs", 0)
    monkeypatch.setattr(spread, "run_first", fake_runs(["points = 2\nvb = 0.01"], []))
    with pytest.raises(SpiceError):
        front_end_vb(bench(tmp_path), tmp_path, "hbt_bcs", 0)


def test_ipt_copy_runs_both_starts_and_checks_the_walk(tmp_path, monkeypatch):
    seen = []

    def run(decks, folder):
        seen.extend(name for name, _ in decks)
        assert "v(xptat.ngate)=1.45" in decks[1][1] and "v(xptat.ngate)" not in decks[0][1]
        return decks[1][0], "points = 2\niqb = -1.02e-6"

    monkeypatch.setattr(spread, "run_first", run)
    assert spread.ipt_copy(bench(tmp_path), "hbt_bcs", 0.61) == pytest.approx(1.02e-6)
    assert seen == ["ptat_hbt_bcs", "ptat_hbt_bcs_nodesets"]
    monkeypatch.setattr(spread, "run_first", lambda decks, folder: (decks[0][0], "points = 1\niqb = -1.02e-6"))
    with pytest.raises(SpiceError):
        spread.ipt_copy(bench(tmp_path), "hbt_bcs", 0.61)
