import pytest

from arbeon.spice import SpiceError
from arbeon.vb import figures

POINT = {"vb": 0.6145, "xfe.vs": 0.6146, "xfe.xcmp35.outb": 3.29, "xfe.xcmp75.outb": 3.29}
HOT = {"vb": 0.5011, "xfe.vs": 0.5010, "xfe.xcmp35.outb": 1e-5, "xfe.xcmp75.outb": 1e-5}


def test_figures_read_the_code_from_both_decisions():
    assert figures(POINT, 3.3) == pytest.approx({"vb_mv": 614.5, "vs_mv": 614.6, "m_code": 0})
    assert figures(HOT, 3.3)["m_code"] == 2
    assert figures(dict(POINT, **{"xfe.xcmp35.outb": 0.01}), 3.3)["m_code"] == 1


def test_m_code_is_the_comparators_own_decision_not_the_held_level():
    assert figures(dict(HOT, **{"xfe.xcmp75.outb": 3.29}), 3.3)["m_code"] == 1
    assert figures(dict(HOT, **{"xfe.xcmp35.outb": 3.29}), 3.3)["m_code"] == 1


def test_vb_and_vs_are_not_swapped():
    result = figures(dict(POINT, vb=0.6, **{"xfe.vs": 0.7}), 3.3)
    assert (result["vb_mv"], result["vs_mv"]) == pytest.approx((600.0, 700.0))


def test_figures_fail_on_a_missing_node():
    with pytest.raises(SpiceError):
        figures({k: v for k, v in POINT.items() if k != "vb"}, 3.3)
    with pytest.raises(SpiceError):
        figures({k: v for k, v in POINT.items() if k != "xfe.xcmp75.outb"}, 3.3)


def test_print_figures_in_the_form_signoff_reads(capsys):
    from arbeon.spice import parse_figures, print_figures

    print_figures({"vb_mv": 614.5432, "m_code": 1})
    printed = capsys.readouterr().out
    assert printed == "vb_mv = 614.543\nm_code = 1\n"
    assert parse_figures(printed) == {"vb_mv": 614.543, "m_code": 1.0}
