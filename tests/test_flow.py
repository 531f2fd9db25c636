import pytest

from arbeon.flow import FlowError, corner_power_w, drc_items, metric, vddc_current_ua, worst_slacks

POWER = """finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.77e-07   2.34e-09   3.71e-08   2.16e-07  63.8%
Clock                  1.93e-08   2.31e-08   4.41e-09   4.69e-08  13.8%
----------------------------------------------------------------
Total                  2.08e-07   3.10e-08   1.01e-07   3.39e-07 100.0%
                          61.2%       9.1%      29.7%
Corner: typ
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.20e-07   2.89e-09   1.32e-08   2.36e-07  69.8%
Clock                  2.45e-08   2.85e-08   2.66e-09   5.58e-08  16.5%
----------------------------------------------------------------
Total                  2.59e-07   3.82e-08   4.10e-08   6.00e-07 100.0%
                          76.6%      11.3%      12.1%
"""

SLACKS = """setup_slack_slow_ns = 19.7212
hold_slack_slow_ns = 0.6593
setup_slack_fast_ns = 19.7706
hold_slack_fast_ns = 0.1590
"""

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
 </categories>
 <items>
{items} </items>
</report-database>
"""
ITEM = "  <item>\n   <category>'M1.b'</category>\n  </item>\n"


def test_power_is_the_total_of_the_named_corner():
    assert corner_power_w(POWER, "typ") == pytest.approx(6.00e-7)
    assert corner_power_w(POWER, "slow") == pytest.approx(3.39e-7)


def test_current_is_power_over_the_typical_supply():
    assert vddc_current_ua(POWER) == pytest.approx(0.5, rel=1e-6)


def test_power_fails_on_a_missing_corner_or_total():
    with pytest.raises(FlowError):
        corner_power_w(POWER, "fast")
    with pytest.raises(FlowError):
        corner_power_w(POWER.replace("Total                  2.59e-07", "Sum 2.59e-07"), "typ")
    with pytest.raises(FlowError):
        corner_power_w(POWER.replace("6.00e-07 100.0%", "-nan 100.0%"), "typ")
    with pytest.raises(FlowError):
        corner_power_w(POWER + POWER, "typ")


def test_worst_slack_is_the_lower_corner_either_way():
    assert worst_slacks(SLACKS) == (pytest.approx(19.7212), pytest.approx(0.159))
    swapped = SLACKS.replace("slow", "other").replace("fast", "slow").replace("other", "fast")
    assert worst_slacks(swapped) == (pytest.approx(19.7212), pytest.approx(0.159))


def test_negative_slack_keeps_its_sign():
    text = SLACKS.replace("hold_slack_fast_ns = 0.1590", "hold_slack_fast_ns = -0.0800")
    assert worst_slacks(text)[1] == pytest.approx(-0.08)


def test_slack_fails_when_missing_garbled_or_repeated():
    with pytest.raises(FlowError):
        worst_slacks(SLACKS.replace("hold_slack_fast_ns = 0.1590\n", ""))
    with pytest.raises(FlowError):
        worst_slacks(SLACKS.replace("0.1590", "nan"))
    with pytest.raises(FlowError):
        worst_slacks(SLACKS.replace("0.1590", "0.15.9"))
    with pytest.raises(FlowError):
        worst_slacks(SLACKS + "setup_slack_slow_ns = 20.0\n")
    with pytest.raises(FlowError):
        worst_slacks("")


def test_drc_items_are_counted():
    assert drc_items(LYRDB.format(items="")) == 0
    assert drc_items(LYRDB.format(items=ITEM * 3)) == 3


def test_drc_fails_on_a_truncated_or_foreign_report():
    with pytest.raises(FlowError):
        drc_items(LYRDB.format(items=ITEM).replace("</report-database>", ""))
    with pytest.raises(FlowError):
        drc_items("violation type: Short\n")


def test_metric_is_a_count():
    assert metric({"drc": 3}, "drc") == 3
    for bad in ({}, {"drc": -1}, {"drc": 2.5}, {"drc": "0"}, {"drc": True}, {"drc": float("nan")}):
        with pytest.raises(FlowError):
            metric(bad, "drc")
