# ----------------------------------------------------------------------------
# test_logic.py  failure count of the controller testbenches
# ----------------------------------------------------------------------------

import pytest

from comrel import logic

FINISH = "trim_ctrl_tb.sv:200: $finish called at 1000001000 (1ps)\n"


def test_count_is_read():
    text = "FAIL 29001 ns restart: result 12, 90 expected\n" * 2 + "failures = 2\n" + FINISH
    assert logic.parse_failures(text) == 2


def test_clean_run_counts_zero():
    assert logic.parse_failures("failures = 0\n" + FINISH) == 0


def test_missing_count_raises():
    text = "FAIL 10000001 ns: time-out\n" + FINISH
    with pytest.raises(logic.LogicBenchError):
        logic.parse_failures(text)


def test_repeated_count_raises():
    with pytest.raises(logic.LogicBenchError):
        logic.parse_failures("failures = 0\nfailures = 0\n")


def test_count_inside_a_message_is_not_read():
    with pytest.raises(logic.LogicBenchError):
        logic.parse_failures("FAIL 5 ns monitor: failures = 0\n")


def test_failure_lines():
    text = "FAIL 3005 ns monitor: trim is 1 with TRIM_RST_N low\nfailures = 1\n"
    assert logic.failure_lines(text) == ["FAIL 3005 ns monitor: trim is 1 with TRIM_RST_N low"]
