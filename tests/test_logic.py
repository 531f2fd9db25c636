import pytest

from arbeon.logic import LogicError, printed_count

FINISH = "benches/arbeon_ctrl_tb.sv:185: $finish called at 5716000000 (1ps)\n"


def log(count, fails):
    lines = [f"FAIL cycle {10 * i}: step 8 to 9: 0 m_event, expected 1" for i in range(fails)]
    return "\n".join(lines + [f"failures = {count}"]) + "\n" + FINISH


def test_count_is_read():
    assert printed_count(log(0, 0), "failures") == 0
    assert printed_count(log(3, 3), "failures") == 3
    assert printed_count("unknown_outputs = 2\nFAIL copy 1: output cut unknown\nFAIL copy 2: output cut unknown\n"
                         + FINISH, "unknown_outputs") == 2


def test_count_must_match_the_fail_lines():
    with pytest.raises(LogicError):
        printed_count(log(0, 2), "failures")
    with pytest.raises(LogicError):
        printed_count(log(4, 2), "failures")


def test_count_fails_when_missing_garbled_repeated_or_unfinished():
    with pytest.raises(LogicError):
        printed_count(FINISH, "failures")
    with pytest.raises(LogicError):
        printed_count(log(0, 0).replace("failures = 0", "failures = x"), "failures")
    with pytest.raises(LogicError):
        printed_count(log(0, 0).replace("failures = 0", "failures = -1"), "failures")
    with pytest.raises(LogicError):
        printed_count(log(0, 0) + "failures = 0\n", "failures")
    with pytest.raises(LogicError):
        printed_count(log(0, 0).replace(FINISH, ""), "failures")
    with pytest.raises(LogicError):
        printed_count(log(0, 0), "unknown_outputs")
