# ----------------------------------------------------------------------------
# test_flow.py  flow metrics parsing
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from comrel import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def metrics(name):
    return flow.read_metrics(CASES / name)


def test_counts_and_slacks():
    violations, setup, hold = flow.figures(metrics("route.json"), metrics("final.json"))
    # 2 DRC errors, 1 antenna net, 3 slew and 1 fanout violations
    assert violations == 7
    assert setup == pytest.approx(198.436)
    assert hold == pytest.approx(-0.0123)


@pytest.mark.parametrize("name", ["final_no_hold.json", "final_unconstrained.json",
                                  "final_text.json"])
def test_unreadable_slack_raises(name):
    with pytest.raises(flow.FlowError):
        flow.figures(metrics("route.json"), metrics(name))


def test_missing_count_raises():
    with pytest.raises(flow.FlowError):
        flow.figures({"detailedroute__route__drc_errors": 0}, metrics("final.json"))


def test_missing_file_raises():
    with pytest.raises(flow.FlowError):
        metrics("6_report.json")
