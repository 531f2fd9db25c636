import subprocess
import sys

import pytest

from arbeon import spice
from arbeon.spice import SpiceError, run_first


def fake_start(outcomes):
    """A stand-in for start_deck: each deck runs python, which writes its log text and exits with its code."""

    def start(text, folder, name):
        code, log_text = outcomes[name]
        log = folder / f"{name}.log"
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        script = f"open({str(log)!r}, 'w').write({log_text!r}); raise SystemExit({code})"
        return subprocess.Popen([sys.executable, "-c", script]), deck, log

    return start


def test_run_first_skips_a_deck_that_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "start_deck", fake_start({"a": (1, "vb = 1"), "b": (0, "vb = 2")}))
    assert run_first([("a", "deck a"), ("b", "deck b")], tmp_path) == ("b", "vb = 2")
    monkeypatch.setattr(spice, "start_deck", fake_start({"a": (0, "vb = 1"), "b": (0, "Error: no such vector")}))
    assert run_first([("b", "deck b"), ("a", "deck a")], tmp_path) == ("a", "vb = 1")


def test_run_first_fails_when_every_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "start_deck", fake_start({"a": (1, ""), "b": (0, "timestep too small")}))
    with pytest.raises(SpiceError) as error:
        run_first([("a", "deck a"), ("b", "deck b")], tmp_path)
    assert "exited 1" in str(error.value) and "timestep too small" in str(error.value)


def test_run_first_needs_a_deck(tmp_path):
    with pytest.raises(SpiceError):
        run_first([], tmp_path)
