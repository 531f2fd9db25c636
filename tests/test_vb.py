import pytest

from arbeon.spice import SpiceError
from arbeon.vb import figures

PRINTED = {"points": 2, "vb_mv": 614.5, "vs_mv": 614.6, "decision35_v": 3.29, "decision75_v": 3.29}
HOT = {"points": 7, "vb_mv": 501.1, "vs_mv": 501.0, "decision35_v": 1e-5, "decision75_v": 1e-5}


def test_figures_read_the_code_from_both_decisions():
    assert figures(PRINTED, 27.0, 3.3) == {"vb_mv": 614.5, "vs_mv": 614.6, "m_code": 0}
    assert figures(HOT, 105.0, 3.3)["m_code"] == 2
    assert figures(dict(PRINTED, points=4, decision35_v=0.01), 60.0, 3.3)["m_code"] == 1


def test_m_code_is_the_comparators_own_decision_not_the_held_level():
    assert figures(dict(PRINTED, decision35_v=0.01), 27.0, 3.3)["m_code"] == 1
    assert figures(dict(HOT, decision75_v=3.29), 105.0, 3.3)["m_code"] == 1


def test_figures_fail_on_a_missing_figure():
    with pytest.raises(SpiceError):
        figures({k: v for k, v in PRINTED.items() if k != "vb_mv"}, 27.0, 3.3)


def test_figures_fail_when_the_walk_stops_short():
    with pytest.raises(SpiceError):
        figures(dict(PRINTED, points=1), 27.0, 3.3)
    with pytest.raises(SpiceError):
        figures(dict(HOT, points=6), 105.0, 3.3)


def test_print_figures_in_the_form_signoff_reads(capsys):
    from arbeon.spice import parse_figures, print_figures

    print_figures({"vb_mv": 614.5432, "m_code": 1})
    printed = capsys.readouterr().out
    assert printed == "vb_mv = 614.543\nm_code = 1\n"
    assert parse_figures(printed) == {"vb_mv": 614.543, "m_code": 1.0}
