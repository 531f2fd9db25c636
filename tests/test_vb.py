import pytest

from arbeon.spice import SpiceError
from arbeon.vb import figures

PRINTED = {"points": 2, "vb_mv": 614.5, "vs_mv": 614.6, "m0_v": 1.2, "m1_v": 1e-8}


def test_figures_read_the_code_from_both_bits():
    assert figures(PRINTED, 1.2) == {"vb_mv": 614.5, "vs_mv": 614.6, "m_code": 1}
    assert figures(dict(PRINTED, m0_v=1e-8, m1_v=1.2), 1.2)["m_code"] == 1
    assert figures(dict(PRINTED, m0_v=1e-8), 1.2)["m_code"] == 0


def test_figures_fail_on_a_missing_figure():
    with pytest.raises(SpiceError):
        figures({k: v for k, v in PRINTED.items() if k != "vb_mv"}, 1.2)


def test_figures_fail_when_the_released_point_is_missing():
    with pytest.raises(SpiceError):
        figures(dict(PRINTED, points=1), 1.2)


def test_print_figures_in_the_form_signoff_reads(capsys):
    from arbeon.spice import parse_figures, print_figures

    print_figures({"vb_mv": 614.5432, "m_code": 1})
    printed = capsys.readouterr().out
    assert printed == "vb_mv = 614.543\nm_code = 1\n"
    assert parse_figures(printed) == {"vb_mv": 614.543, "m_code": 1.0}
