"""Flow report parsers"""

from pathlib import Path

import pytest

import flow
from spice import BenchError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_worst_group_of_each_check_and_corner_in_ns():
    found = flow.slacks(text("corners.rpt"))
    assert found == {("setup", "slow"): pytest.approx(0.03725), ("hold", "slow"): pytest.approx(0.021),
                     ("setup", "fast"): pytest.approx(0.402), ("hold", "fast"): pytest.approx(0.01525)}


def test_negative_slack_is_kept_in_either_order():
    lines = text("corners_negative.rpt").splitlines()
    forward = flow.slacks("\n".join(lines))
    backward = flow.slacks("\n".join([lines[0]] + lines[:0:-1]))
    for found in (forward, backward):
        assert found["setup", "slow"] == pytest.approx(-0.125)
        assert found["hold", "fast"] == pytest.approx(-0.0025)
        assert found["hold", "slow"] == pytest.approx(0.005)
        assert found["setup", "fast"] == pytest.approx(0.9)


def test_missing_corner_fails():
    with pytest.raises(BenchError, match="hold fast"):
        flow.slacks(text("corners_missing_fast_hold.rpt"))


def test_unconstrained_corner_fails_rather_than_passing():
    with pytest.raises(BenchError, match="no constrained path"):
        flow.slacks(text("corners_unconstrained.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(BenchError, match="hold at slow"):
        flow.slacks(text("corners_garbled.rpt"))


def test_empty_report_fails():
    with pytest.raises(BenchError, match="no slack"):
        flow.slacks("")


def test_route_count_is_the_last_iteration():
    assert flow.route_violations(text("route.log")) == 0
    assert flow.route_violations(text("route_left.log")) == 5


def test_unfinished_route_fails():
    with pytest.raises(BenchError, match="did not finish"):
        flow.route_violations(text("route_unfinished.log"))


def test_route_log_without_count_fails():
    with pytest.raises(BenchError, match="no violation count"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        flow.read(tmp_path / "corners.rpt")
