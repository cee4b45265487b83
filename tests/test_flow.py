"""Tests of the flow script's report reading"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_script", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text(errors="replace")


# routing DRC

def test_clean_route_counts_zero():
    assert flow.route_drc_count(case("route_drc_empty.rpt"), case("route_clean.log")) == 0


def test_last_router_summary_counts_not_the_first():
    assert flow.route_drc_count(case("route_drc_empty.rpt"), case("route_dirty.log")) == 3


def test_markers_beyond_the_summary_count():
    assert flow.route_drc_count(case("route_drc_four.rpt"), case("route_dirty.log")) == 4


def test_summary_beyond_the_markers_counts():
    assert flow.route_drc_count(case("route_drc_one.rpt"), case("route_dirty.log")) == 3


def test_route_log_without_summary_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_drc_count(case("route_drc_empty.rpt"), case("route_no_summary.log"))


def test_garbled_summary_fails():
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.route_drc_count(case("route_drc_empty.rpt"), case("route_garbled.log"))


def test_garbled_marker_report_fails():
    with pytest.raises(flow.FlowError, match="no marker"):
        flow.route_drc_count(case("route_drc_garbled.rpt"), case("route_clean.log"))


def test_empty_route_log_fails():
    with pytest.raises(flow.FlowError):
        flow.route_drc_count("", "")


# antennas

def test_clean_antennas_count_zero():
    assert flow.antenna_count(case("route_clean.log")) == 0


def test_last_antenna_check_counts():
    assert flow.antenna_count(case("route_dirty.log")) == 2


def test_missing_antenna_check_fails():
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.antenna_count(case("route_no_antenna.log"))


# slack

def test_slacks_of_each_corner():
    text = case("sta_both.log")
    assert flow.corner_slacks(text, "slow") == {"setup": pytest.approx(0.221939), "hold": pytest.approx(0.572548)}
    assert flow.corner_slacks(text, "fast") == {"setup": pytest.approx(1.31741), "hold": pytest.approx(-0.0412)}


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="0 setup slacks"):
        flow.corner_slacks(case("sta_both.log"), "typical")


def test_unconstrained_design_fails():
    with pytest.raises(flow.FlowError, match="no path was timed"):
        flow.corner_slacks(case("sta_unconstrained.log"), "slow")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.corner_slacks(case("sta_garbled.log"), "slow")


def test_timing_error_fails():
    with pytest.raises(flow.FlowError, match="stopped on an error"):
        flow.corner_slacks(case("sta_stopped.log"), "slow")


def test_empty_timing_log_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks("", "slow")


@pytest.mark.parametrize("order", [("hold_slack_fast", "setup_slack_slow"), ("setup_slack_slow", "hold_slack_fast")])
def test_worst_slack_in_either_order(order):
    values = {"hold_slack_fast": -0.0412, "setup_slack_slow": 0.2219}
    slacks = {name: values[name] for name in order}
    assert flow.worst_slack(slacks) == (pytest.approx(-0.0412), "hold_slack_fast")


@pytest.mark.parametrize("order", [(0.35, 0.12), (0.12, 0.35)])
def test_worst_of_two_positive_slacks(order):
    slacks = {"setup_slack_slow": order[0], "hold_slack_fast": order[1]}
    assert flow.worst_slack(slacks)[0] == pytest.approx(0.12)


def test_no_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({})


# the script

def test_missing_tool_stops_the_script(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "not found" in done.stderr
