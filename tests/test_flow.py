from pathlib import Path

import pytest

from bilfold import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_route_violations_after_the_last_iteration():
    log = case("flow_route.log")
    # the iterations leave 105, 20, 10 and then 0
    assert flow.route_violations(log) == 0
    last = "[INFO DRT-0199]   Number of violations = 0."
    assert flow.route_violations(log.replace(last, "[INFO DRT-0199]   Number of violations = 7.")) == 7


def test_route_violations_missing_or_cut_short():
    log = case("flow_route.log")
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(log.replace("Number of violations", "Number of vias"))
    with pytest.raises(flow.FlowError, match="stops before"):
        flow.route_violations(log[:log.index(flow.ROUTED)])
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations("")


def test_corner_timing_known_figures():
    slow = flow.corner_timing(case("flow_timing_slow.log"))
    assert slow["corner"] == "slow"
    assert slow["setup_slack_ns"] == pytest.approx(0.4120)
    assert slow["hold_slack_ns"] == pytest.approx(0.2804)
    assert slow["cells"] == 365
    assert slow["die_um"] == pytest.approx((148.25, 148.25))


@pytest.mark.parametrize("old, new, message", [
    ("timing hold_slack_ns = 0.2804\n", "", "no hold_slack_ns"),
    ("timing setup_slack_ns = 0.4120", "timing setup_slack_ns = 0.4l20", "cannot be read"),
    ("timing setup_slack_ns = 0.4120", "timing setup_slack_ns = nan", "no setup path"),
    ("timing hold_slack_ns = 0.2804", "timing hold_slack_ns = 1000000000000000019884624838656.0000", "no hold path"),
    ("timing check_setup = 1", "timing check_setup = 0", "check_setup"),
    ("timing cells = 365\n", "timing cells = 365\ntiming cells = 365\n", "twice"),
])
def test_corner_timing_missing_or_garbled(old, new, message):
    log = case("flow_timing_slow.log")
    assert old in log
    with pytest.raises(flow.FlowError, match=message):
        flow.corner_timing(log.replace(old, new))


def test_corner_timing_empty_log():
    with pytest.raises(flow.FlowError, match="no corner"):
        flow.corner_timing("")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_both_corners_in_either_order(order):
    logs = {"slow": "flow_timing_slow.log", "fast": "flow_timing_fast.log"}
    corners = [flow.corner_timing(case(logs[name])) for name in order]
    # setup is worst at slow (0.4120 against 1.0577), hold at fast (0.1191 against 0.2804)
    assert flow.worst(corners) == pytest.approx((0.4120, 0.1191))


def test_worst_needs_both_corners():
    slow = flow.corner_timing(case("flow_timing_slow.log"))
    with pytest.raises(flow.FlowError, match="expected"):
        flow.worst([slow])
    with pytest.raises(flow.FlowError, match="expected"):
        flow.worst([slow, slow])


def test_make_variables():
    text = "RESULTS_DIR: /r\nLOG_DIR: /l\nSLOW_LIB_FILES: /s.lib\nFAST_LIB_FILES: /f.lib\n"
    values = flow.make_variables(text)
    assert values["SLOW_LIB_FILES"] == "/s.lib"
    assert values["LOG_DIR"] == "/l"
    with pytest.raises(flow.FlowError, match="FAST_LIB_FILES"):
        flow.make_variables(text.replace("FAST_LIB_FILES: /f.lib", "FAST_LIB_FILES: "))


def test_missing_report(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_report(tmp_path / "5_2_route.log")
