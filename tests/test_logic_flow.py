import pathlib

import pytest

from measure import logic_flow
from measure.logic_flow import FlowError

CASES = pathlib.Path(__file__).parent / "cases"
ROUTE_LOG = CASES / "logic_flow_route.log"
SLOW = CASES / "logic_flow_slow.rpt"
FAST = CASES / "logic_flow_fast.rpt"


def report(corner, setup, hold, slew=0, capacitance=0, fanout=0, check_setup=""):
    return "\n".join([
        f"corner {corner}",
        "== check_setup",
        check_setup,
        "== setup paths",
        "== hold paths",
        "== design rules",
        f"max_slew_violations {slew}",
        f"max_capacitance_violations {capacitance}",
        f"max_fanout_violations {fanout}",
        "== worst slack",
        f"worst slack max {setup}",
        f"worst slack min {hold}",
        "== end",
    ])


def route_log(routing=0, antenna=0):
    return "\n".join([
        "[INFO DRT-0199]   Number of violations = 14.",
        f"[INFO DRT-0199]   Number of violations = {routing}.",
        "[INFO DRT-0198] Complete detail routing.",
        f"[INFO ANT-0002] Found {antenna} net violations.",
    ])


def printed(lines):
    return dict(lines)


# reports cut from a run

def test_run_reports_give_their_figures(capsys):
    logic_flow.main(["--route-log", str(ROUTE_LOG), str(SLOW), str(FAST)])
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3:] == ["violations = 0", "setup_slack_ns = 0.1634", "hold_slack_ns = 0.1101"]
    assert "routing_violations = 0" in lines
    assert "setup_slack_fast_ns = 0.7399" in lines
    assert "hold_slack_slow_ns = 0.3374" in lines


def test_last_routing_count_is_taken():
    assert logic_flow.read_route_log(ROUTE_LOG.read_text())["routing_violations"] == 0
    assert logic_flow.read_route_log(route_log(routing=3))["routing_violations"] == 3


# worst of the two corners

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_is_picked_in_either_order(order):
    reports = {
        "slow": report("slow", setup=0.21, hold=0.48),
        "fast": report("fast", setup=0.95, hold=0.07),
    }
    corners = [logic_flow.read_corner(reports[name]) for name in order]
    figures = printed(logic_flow.figures(logic_flow.read_route_log(route_log()), corners))
    assert figures["setup_slack_ns"] == pytest.approx(0.21)
    assert figures["hold_slack_ns"] == pytest.approx(0.07)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_negative_slack_wins(order):
    reports = {
        "slow": report("slow", setup=-0.05, hold=0.3),
        "fast": report("fast", setup=0.4, hold=-0.02),
    }
    corners = [logic_flow.read_corner(reports[name]) for name in order]
    figures = printed(logic_flow.figures(logic_flow.read_route_log(route_log()), corners))
    assert figures["setup_slack_ns"] == pytest.approx(-0.05)
    assert figures["hold_slack_ns"] == pytest.approx(-0.02)


def test_violations_add_up():
    corners = [
        logic_flow.read_corner(report("slow", 0.1, 0.1, slew=2, capacitance=1)),
        logic_flow.read_corner(report("fast", 0.1, 0.1, fanout=3)),
    ]
    figures = printed(logic_flow.figures(logic_flow.read_route_log(route_log(routing=4, antenna=5)), corners))
    assert figures["routing_violations"] == 4
    assert figures["antenna_violations"] == 5
    assert figures["max_slew_violations"] == 2
    assert figures["max_fanout_violations"] == 3
    assert figures["violations"] == 15


# missing and garbled reports

def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        logic_flow.main(["--route-log", str(ROUTE_LOG), str(SLOW), str(tmp_path / "fast.rpt")])


def test_empty_report_fails(tmp_path):
    empty = tmp_path / "fast.rpt"
    empty.write_text("")
    with pytest.raises(FlowError):
        logic_flow.main(["--route-log", str(ROUTE_LOG), str(SLOW), str(empty)])


def test_one_corner_alone_fails():
    corners = [logic_flow.read_corner(report("slow", 0.1, 0.1))]
    with pytest.raises(FlowError):
        logic_flow.figures(logic_flow.read_route_log(route_log()), corners)


def test_same_corner_twice_fails():
    corners = [logic_flow.read_corner(report("slow", 0.1, 0.1)), logic_flow.read_corner(report("slow", 0.2, 0.2))]
    with pytest.raises(FlowError):
        logic_flow.figures(logic_flow.read_route_log(route_log()), corners)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("worst slack max 0.1", "worst slack max abc"),
    lambda text: text.replace("worst slack min 0.1", "worst slack min INF"),
    lambda text: text.replace("worst slack min 0.1\n", ""),
    lambda text: text.replace("max_fanout_violations 0", "max_fanout_violations"),
    lambda text: text.replace("== end", ""),
    lambda text: text.replace("corner slow", ""),
    lambda text: text + "\n[ERROR STA-0562] report_checks failed",
    lambda text: text[: len(text) // 2],
])
def test_garbled_report_fails(garble):
    with pytest.raises(FlowError):
        logic_flow.read_corner(garble(report("slow", 0.1, 0.1)))


def test_unconstrained_endpoint_fails():
    text = report("slow", 0.1, 0.1, check_setup="Warning: There are 2 unconstrained endpoints.")
    with pytest.raises(FlowError):
        logic_flow.read_corner(text)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("Number of violations", "Number of shorts"),
    lambda text: text.replace("[INFO ANT-0002]", "[INFO ANT-0009]"),
    lambda text: text.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    lambda text: text + "\n[ERROR DRT-0305] Net clk has unconnected pins.",
])
def test_garbled_route_log_fails(garble):
    with pytest.raises(FlowError):
        logic_flow.read_route_log(garble(route_log()))
