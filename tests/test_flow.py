"""Flow reports of rx_bist"""

from pathlib import Path

import pytest

from sorlux import flow
from sorlux.flow import FlowError

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def figures(setup, hold, slew=0, antennas=0):
    return {"registers": 44, "clocks": 1, "slew": slew, "capacitance": 0, "fanout": 0, "antennas": antennas,
            "setup_ns": setup, "hold_ns": hold}


# route violations

def test_route_clean():
    assert flow.route_violations(text("flow_drc_clean.rpt"), text("flow_route_clean.log")) == 0


def test_route_three_violations():
    assert flow.route_violations(text("flow_drc_three.rpt"), text("flow_route_three.log")) == 3


def test_route_log_without_count_fails():
    with pytest.raises(FlowError, match="no number of violations"):
        flow.route_violations(text("flow_drc_clean.rpt"), text("flow_route_no_count.log"))


def test_route_report_disagreeing_with_log_fails():
    with pytest.raises(FlowError, match="lists 3 violations"):
        flow.route_violations(text("flow_drc_three.rpt"), text("flow_route_clean.log"))


# corner sessions

def test_slow_corner():
    assert flow.read_corner(text("flow_judge_slow.txt"), "slow") == figures(13.8898, 0.6537)


def test_fast_corner():
    assert flow.read_corner(text("flow_judge_fast.txt"), "fast") == figures(14.4387, 0.2391)


@pytest.mark.parametrize("name, words", [("flow_judge_garbled.txt", "setup_ns is not a number"),
                                         ("flow_judge_truncated.txt", "did not start and end"),
                                         ("flow_judge_unconstrained.txt", "no constrained path")])
def test_bad_session_fails(name, words):
    with pytest.raises(FlowError, match=words):
        flow.read_corner(text(name), "slow")


def test_other_corner_fails():
    with pytest.raises(FlowError, match="did not start and end"):
        flow.read_corner(text("flow_judge_slow.txt"), "fast")


def test_empty_session_fails():
    with pytest.raises(FlowError):
        flow.read_corner("", "slow")


def test_repeated_figure_fails():
    with pytest.raises(FlowError, match="twice"):
        flow.read_corner(text("flow_judge_slow.txt") + "judge slew 2\n", "slow")


def test_count_not_whole_fails():
    with pytest.raises(FlowError, match="not a count"):
        flow.read_corner(text("flow_judge_slow.txt").replace("judge fanout 0", "judge fanout -1"), "slow")


# worst of the corners

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_setup_and_hold_in_either_order(order):
    judged = {"slow": figures(13.89, 0.65), "fast": figures(14.44, 0.24)}
    result = flow.combine({corner: judged[corner] for corner in order}, 0)
    assert (result["setup_ns"], result["hold_ns"]) == (13.89, 0.24)
    assert (result["setup_slow_ns"], result["hold_fast_ns"]) == (13.89, 0.24)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slacks_swapped_between_corners(order):
    judged = {"slow": figures(2.0, -0.1), "fast": figures(-0.3, 0.5)}
    result = flow.combine({corner: judged[corner] for corner in order}, 0)
    assert (result["setup_ns"], result["hold_ns"]) == (-0.3, -0.1)


def test_violations_add_up():
    judged = {"slow": figures(1.0, 0.1, slew=2, antennas=1), "fast": figures(1.0, 0.1, slew=1, antennas=1)}
    assert flow.combine(judged, 3)["violations"] == 3 + 1 + 3


def test_no_corner_fails():
    with pytest.raises(FlowError, match="no corner"):
        flow.combine({}, 0)
