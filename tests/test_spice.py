import subprocess
import sys

import pytest

from arbeon import spice
from arbeon.spice import SpiceError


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


def test_run_deck_returns_the_log_of_a_clean_run(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "start_deck", fake_start({"a": (0, "vb = 1")}))
    assert spice.run_deck("deck a", tmp_path, "a") == "vb = 1"


def test_run_deck_fails_on_an_exit_code_or_a_failure_line(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "start_deck", fake_start({"a": (1, "vb = 1"), "b": (0, "timestep too small")}))
    with pytest.raises(SpiceError, match="exited 1"):
        spice.run_deck("deck a", tmp_path, "a")
    with pytest.raises(SpiceError, match="timestep too small"):
        spice.run_deck("deck b", tmp_path, "b")
