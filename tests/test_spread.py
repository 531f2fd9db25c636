import math
from pathlib import Path

import pytest

from arbeon import spread
from arbeon.measure import MeasureError
from arbeon.signoff_env import Bench
from arbeon.spice import SpiceError
from arbeon.spread import (
    EARLY,
    SOLVERS,
    STOP,
    card_difference_pct,
    end_values,
    front_end_deck,
    ptat_deck,
    run_with_fallback,
    settled,
    stalled,
)

HEADER = """* tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerHBT.lib hbt_typ
.temp 27
"""


def bench(tmp_path):
    return Bench(HEADER, tmp_path / "cells.spice", tmp_path, "tt", 27.0, 3.3, 1.2, 1.2, 1)


# SETTLED VALUES
def test_settled_returns_the_last_value():
    figures = {"vb": 0.61467, "vb_early": 0.61466, "t_end": STOP}
    assert settled(figures, "vb", 20e-6) == pytest.approx(0.61467)


def test_settled_rejects_drift_either_way():
    assert settled({"vb": 0.6, "vb_early": 0.60001, "t_end": STOP}, "vb", 20e-6) == 0.6
    with pytest.raises(MeasureError):
        settled({"vb": 0.6, "vb_early": 0.60003, "t_end": STOP}, "vb", 20e-6)
    with pytest.raises(MeasureError):
        settled({"vb": 0.60003, "vb_early": 0.6, "t_end": STOP}, "vb", 20e-6)


def test_settled_relative_drift():
    figures = {"iqb": 1.0e-6, "iqb_early": 1.000005e-6, "t_end": STOP}
    assert settled(figures, "iqb", 1e-5, relative=True) == pytest.approx(1.0e-6)
    figures["iqb_early"] = 1.00002e-6
    with pytest.raises(MeasureError):
        settled(figures, "iqb", 1e-5, relative=True)
    with pytest.raises(MeasureError):
        settled({"iqb": 0.0, "iqb_early": 0.0, "t_end": STOP}, "iqb", 1e-5, relative=True)


def test_settled_rejects_a_short_or_garbled_run():
    with pytest.raises(MeasureError):
        settled({"vb": 0.6, "vb_early": 0.6, "t_end": 0.5 * STOP}, "vb", 20e-6)
    with pytest.raises(MeasureError):
        settled({"vb": 0.6, "t_end": STOP}, "vb", 20e-6)
    with pytest.raises(MeasureError):
        settled({"vb": math.nan, "vb_early": 0.6, "t_end": STOP}, "vb", 20e-6)
    with pytest.raises(MeasureError):
        settled({"vb": 0.6, "vb_early": 0.6}, "vb", 20e-6)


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


# DECKS
def test_end_values_print_both_times():
    lines = end_values("vb", "v(vb)")
    assert f"at={EARLY:g}" in lines
    assert 'echo "vb_early = $&fig_vb_early"' in lines
    assert 'echo "vb = $&fig_vb"' in lines
    assert 'echo "t_end = $&fig_t_end"' in lines


def test_front_end_deck_powers_up_on_the_card(tmp_path):
    deck = front_end_deck(bench(tmp_path), tmp_path, "hbt_wcs", 1)
    assert "cornerHBT.lib hbt_wcs" in deck
    assert "hbt_typ" not in deck
    assert "start=0" in deck and "cut=1" in deck
    assert f"tran 0.2u {STOP:g}" in deck
    assert SOLVERS[0] in deck
    assert "\nop\n" not in deck


def test_ptat_deck_holds_qb_at_the_level(tmp_path):
    deck = ptat_deck(HEADER, tmp_path / "cells.spice", 0.61234)
    assert "xptat vdd 0 q1 q2 ipt_qb cs nbias pbias nsteer ptat" in deck
    assert "vqb ipt_qb 0 dc 0.612340" in deck
    assert "\nop\n" not in deck


# SOLVER FALLBACK
def fake_runs(outcomes, calls):
    """A stand-in for run_deck that writes each log and fails as outcomes say, in order."""

    def run(deck, folder, name):
        calls.append((deck, name))
        outcome = outcomes[len(calls) - 1]
        Path(folder, f"{name}.log").write_text(outcome)
        if outcome != "vb = 0.6":
            raise SpiceError(f"ngspice exited 1 on {name}")
        return outcome

    return run


def test_stalled_reads_the_log():
    assert stalled("doAnalyses: TRAN:  Timestep too small; time = 7.2e-06")
    assert not stalled("Error: no such vector vb")
    assert not stalled("")


def test_fallback_moves_on_after_a_stall(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spread, "run_deck", fake_runs(["Timestep too small", "vb = 0.6"], calls))
    log, stalls = run_with_fallback(lambda solver: solver, tmp_path, "fe")
    assert (log, stalls) == ("vb = 0.6", 1)
    assert calls == [(SOLVERS[0], "fe"), (SOLVERS[1], "fe_retry1")]


def test_fallback_takes_the_first_that_runs(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spread, "run_deck", fake_runs(["vb = 0.6"], calls))
    assert run_with_fallback(lambda solver: solver, tmp_path, "fe") == ("vb = 0.6", 0)
    assert len(calls) == 1


def test_fallback_raises_other_failures_at_once(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spread, "run_deck", fake_runs(["Error: singular matrix", "vb = 0.6"], calls))
    with pytest.raises(SpiceError):
        run_with_fallback(lambda solver: solver, tmp_path, "fe")
    assert len(calls) == 1


def test_fallback_gives_up_after_the_last_setting(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spread, "run_deck", fake_runs(["Timestep too small"] * len(SOLVERS), calls))
    with pytest.raises(SpiceError):
        run_with_fallback(lambda solver: solver, tmp_path, "fe")
    assert len(calls) == len(SOLVERS)
