import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("flow_tool", ROOT / "tools" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


# routed DRC report

DRC_REPORT = """violation type: Short
  srcs: net12 net13
  bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4) on Layer met1
violation type: Metal Spacing
  srcs: net7 PIN/VPWR
  bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1) on Layer met2
violation type: Short
  srcs: net40 net41
  bbox = ( 5.0, 6.0 ) - ( 5.2, 6.1) on Layer li1
"""


def test_drc_counts_each_violation():
    assert flow.count_drc(DRC_REPORT) == 3


def test_clean_drc_report_is_zero():
    assert flow.count_drc("") == 0


def test_route_log_gives_the_last_count():
    log = ("[INFO DRT-0199]   Number of violations = 12.\n"
           "[INFO DRT-0199]   Number of violations = 2.\n")
    assert flow.route_violations(log) == 2


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


# antennas

def test_antennas_take_the_last_summary():
    log = ("[INFO ANT-0002] Found 4 net violations.\n"
           "[INFO DRT-0198] Complete detail routing.\n"
           "[INFO ANT-0002] Found 1 net violations.\n")
    assert flow.count_antennas(log) == 1


def test_missing_antenna_summary_fails():
    with pytest.raises(flow.FlowError):
        flow.count_antennas("[INFO DRT-0199]   Number of violations = 0.\n")


# slack lines

def test_slack_is_read_with_its_sign():
    text = "corner_setup_slack_ns = -0.2500\ncorner_hold_slack_ns = 0.0410\n"
    assert flow.corner_slack(text, "setup") == -0.25
    assert flow.corner_slack(text, "hold") == 0.041


def test_missing_or_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slack("corner_hold_slack_ns = 0.1\n", "setup")
    with pytest.raises(flow.FlowError):
        flow.corner_slack("corner_setup_slack_ns = INF?\n", "setup")
    with pytest.raises(flow.FlowError):
        flow.corner_slack("corner_setup_slack_ns = 1.0\ncorner_setup_slack_ns = 2.0\n", "setup")


def test_worst_corner_in_either_order():
    assert flow.worst([0.8, -0.3]) == -0.3
    assert flow.worst([-0.3, 0.8]) == -0.3


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst([])
