import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ROUTE VIOLATIONS

def test_route_violations_known_answers():
    assert flow.route_violations(case("route_metrics_7.json"), case("route_drc_7.rpt")) == 7
    assert flow.route_violations(case("route_metrics_0.json"), case("route_drc_0.rpt")) == 0


def test_route_violations_report_and_metrics_must_agree():
    with pytest.raises(FlowError, match="lists 0 violations, metrics say 7"):
        flow.route_violations(case("route_metrics_7.json"), case("route_drc_0.rpt"))
    with pytest.raises(FlowError, match="lists 7 violations, metrics say 0"):
        flow.route_violations(case("route_metrics_0.json"), case("route_drc_7.rpt"))


def test_route_violations_missing_count_fails():
    metrics = case("route_metrics_7.json").replace('"detailedroute__route__drc_errors":', '"other":')
    with pytest.raises(FlowError, match="no final drc_errors"):
        flow.route_violations(metrics, case("route_drc_7.rpt"))
    with pytest.raises(FlowError, match="no final drc_errors"):
        flow.route_violations("[]", "")


def test_route_violations_garbled_input_fails():
    with pytest.raises(FlowError, match="unreadable"):
        flow.route_violations(case("route_metrics_7.json")[:200], case("route_drc_7.rpt"))
    with pytest.raises(FlowError, match="unreadable"):
        flow.route_violations("", "")
    report = case("route_drc_7.rpt").replace("violation type: Short", "violation kind: Short", 1)
    with pytest.raises(FlowError, match="unexpected line"):
        flow.route_violations(case("route_metrics_7.json"), report)
    metrics = case("route_metrics_0.json").replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": "0"')
    with pytest.raises(FlowError, match="no final drc_errors"):
        flow.route_violations(metrics, "")


# SLACK

def test_slacks_known_answer():
    assert flow.slacks(case("slack_fast.log")) == {"setup": 1.8076, "hold": 0.1589}


def test_slacks_keep_sign():
    text = case("slack_fast.log").replace("setup_ns = 1.8076", "setup_ns = -0.2500")
    text = text.replace("hold_ns = 0.1589", "hold_ns = -1e-3")
    assert flow.slacks(text) == {"setup": -0.25, "hold": -0.001}


def test_slacks_missing_figure_fails():
    text = case("slack_fast.log").replace("hold_ns = 0.1589", "")
    with pytest.raises(FlowError, match="no hold slack"):
        flow.slacks(text)
    with pytest.raises(FlowError, match="no setup slack"):
        flow.slacks("")


@pytest.mark.parametrize("value", ["INF", "nan", "1.2.3", "-", "0.5ns"])
def test_slacks_unparsable_value_fails(value):
    text = case("slack_fast.log").replace("setup_ns = 1.8076", f"setup_ns = {value}")
    with pytest.raises(FlowError, match="not a number"):
        flow.slacks(text)


def test_slacks_printed_twice_fails():
    text = case("slack_fast.log") + "hold_ns = 0.9000\n"
    with pytest.raises(FlowError, match="printed twice"):
        flow.slacks(text)


# FLOW VARIABLES

NAMES = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]


def test_read_variables_known_answer():
    found = flow.read_variables(case("variables.log"), NAMES)
    assert found["SLOW_LIB_FILES"].endswith("sky130_fd_sc_hd__ss_n40C_1v60.lib")
    assert found["FAST_LIB_FILES"].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")
    assert found["RESULTS_DIR"] == "build/flow/orfs/results/sky130hd/tiq_readout/base"


def test_read_variables_missing_or_empty_fails():
    text = "\n".join(line for line in case("variables.log").splitlines() if not line.startswith("FAST_LIB_FILES"))
    with pytest.raises(FlowError, match="no value for FAST_LIB_FILES"):
        flow.read_variables(text, NAMES)
    with pytest.raises(FlowError, match="no value for SLOW_LIB_FILES"):
        flow.read_variables(case("variables.log").replace(
            "SLOW_LIB_FILES: /opt", "SLOW_LIB_FILES:\n/opt"), NAMES)


def test_read_variables_printed_twice_fails():
    text = case("variables.log") + "LOG_DIR: elsewhere\n"
    with pytest.raises(FlowError, match="printed twice"):
        flow.read_variables(text, NAMES)


# DRIVER

def run_driver(tmp_path, **env):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), **env)
    return subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py")], env=environment,
                          capture_output=True, text=True)


def test_driver_fails_without_flow_home(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert result.stdout == ""


def test_driver_fails_on_missing_flow(tmp_path):
    result = run_driver(tmp_path, FLOW_HOME=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "make failed" in result.stderr
    assert result.stdout == ""


def test_driver_refuses_unknown_design(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py"), "tiq_bank"],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode != 0
    assert "invalid choice" in result.stderr
    assert result.stdout == ""
