import pytest

from arbeon.signoff_env import BenchError, with_hbt_card
from arbeon.spice import failure_lines, parse_figures

HEADER = """* tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerHBT.lib hbt_typ
.temp 27
"""


def test_card_swap_replaces_only_the_hbt_line():
    swapped = with_hbt_card(HEADER, "hbt_bcs")
    assert ".lib /kit/cornerHBT.lib hbt_bcs" in swapped
    assert "mos_tt" in swapped
    assert "hbt_typ" not in swapped


def test_card_swap_keeps_mismatch():
    header = HEADER.replace("hbt_typ", "hbt_typ_mismatch")
    assert "cornerHBT.lib hbt_wcs_mismatch" in with_hbt_card(header, "hbt_wcs")


def test_card_swap_rejects_unknown_cards_and_headers():
    with pytest.raises(BenchError):
        with_hbt_card(HEADER, "hbt_fast")
    with pytest.raises(BenchError):
        with_hbt_card("* nothing\n", "hbt_bcs")


def test_figures_are_read_and_the_last_wins():
    text = "noise\nvb = 0.61\nratio = 4e-1\nvb = 0.62\nbad = x\n"
    assert parse_figures(text) == {"vb": 0.62, "ratio": 0.4}


def test_failures_are_found_but_warnings_pass():
    text = "Warning: singular matrix ignored\nError: no such vector\nall fine\n"
    assert failure_lines(text, allowed=("warning",)) == ["Error: no such vector"]
