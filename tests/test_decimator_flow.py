import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import run_flow as rf  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_route_counts():
    assert rf.route_violations(case("decimator_route_clean.log")) == 0
    assert rf.route_violations(case("decimator_route_violations.log")) == 3
    assert rf.antenna_violations(case("decimator_route_clean.log")) == 0
    # the last check after the router's antenna repair counts
    assert rf.antenna_violations(case("decimator_route_antenna.log")) == 2


def test_unfinished_route_fails():
    with pytest.raises(rf.FlowError):
        rf.route_violations(case("decimator_route_unfinished.log"))
    with pytest.raises(rf.FlowError):
        rf.antenna_violations(case("decimator_route_unfinished.log"))


def test_corner_slacks():
    assert rf.worst_slacks(case("decimator_sta_slow.log")) == (306.3752, 0.8223)
    assert rf.worst_slacks(case("decimator_sta_fast.log")) == (310.5034, 0.2233)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_in_either_order(order):
    logs = [case(f"decimator_sta_{corner}.log") for corner in order]
    result = rf.figures(case("decimator_route_clean.log"), logs)
    # setup is worst at the slow corner, hold at the fast one
    assert result == {"route_violations": 0, "setup_slack_ns": 306.3752,
                      "hold_slack_ns": 0.2233}


def test_violations_add_up():
    text = case("decimator_route_antenna.log").replace("Number of violations = 0.",
                                                       "Number of violations = 3.")
    assert rf.figures(text, [case("decimator_sta_slow.log")])["route_violations"] == 5


@pytest.mark.parametrize("name", ["decimator_sta_garbled.log", "decimator_sta_no_slack.log",
                                  "decimator_sta_unconstrained.log"])
def test_bad_timing_log_fails(name):
    logs = [case("decimator_sta_slow.log"), case(name)]
    with pytest.raises(rf.FlowError):
        rf.figures(case("decimator_route_clean.log"), logs)


def test_no_corner_or_empty_log_fails():
    with pytest.raises(rf.FlowError):
        rf.figures(case("decimator_route_clean.log"), [])
    with pytest.raises(rf.FlowError):
        rf.figures("", [case("decimator_sta_slow.log")])
