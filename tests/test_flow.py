import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from lorgyrotank.flow import FlowError, parse_make_variables, read_slacks, read_violations

ROOT = Path(__file__).parent.parent

TIMING_LOG = """\
OpenROAD 26Q2
[INFO ORD-0030] Using 1 thread(s).
clocks = 2
setup_slack_ns = 11.0915
hold_slack_ns = 0.2861
Startpoint: osc_reset_sync[1]
                                  0.23   slack (MET)
"""


def test_slacks_read_in_order():
    assert read_slacks(TIMING_LOG) == (11.0915, 0.2861)


def test_slacks_keep_sign():
    text = TIMING_LOG.replace("hold_slack_ns = 0.2861", "hold_slack_ns = -0.0420")
    assert read_slacks(text) == (11.0915, -0.042)


@pytest.mark.parametrize("broken", [
    TIMING_LOG.replace("hold_slack_ns = 0.2861\n", ""),
    TIMING_LOG.replace("setup_slack_ns = 11.0915\n", ""),
    TIMING_LOG.replace("hold_slack_ns = 0.2861", "hold_slack_ns = 0.28.61"),
    TIMING_LOG.replace("hold_slack_ns = 0.2861", "hold_slack_ns = nan"),
    TIMING_LOG + "hold_slack_ns = 0.5000\n",
    TIMING_LOG.replace("setup_slack_ns = 11.0915", "setup_slack_ns = 1000000000000000019884624838656.0000"),
    TIMING_LOG.replace("clocks = 2", "clocks = 1"),
    TIMING_LOG.replace("clocks = 2\n", ""),
    TIMING_LOG + "[WARNING STA-0337] port 'start_n' not found.\n",
    TIMING_LOG + "Error: slack.tcl, 5 ORD-0007\n",
    "",
])
def test_broken_timing_log_fails(broken):
    with pytest.raises(FlowError):
        read_slacks(broken)


def test_violations_read():
    metrics = {"detailedroute__route__drc_errors__iter:0": 477, "detailedroute__route__drc_errors": 3}
    assert read_violations(json.dumps(metrics)) == 3


@pytest.mark.parametrize("broken", [
    json.dumps({"detailedroute__route__drc_errors__iter:0": 477}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": None}),
    json.dumps([0]),
    '{"detailedroute__route__drc_errors": 0',
    "",
])
def test_broken_route_metrics_fail(broken):
    with pytest.raises(FlowError):
        read_violations(broken)


def test_make_variables():
    text = "RESULTS_DIR: /w/results\nLOG_DIR: /w/logs\n"
    assert parse_make_variables(text, ("RESULTS_DIR", "LOG_DIR")) == {"RESULTS_DIR": "/w/results", "LOG_DIR": "/w/logs"}
    with pytest.raises(FlowError):
        parse_make_variables("RESULTS_DIR: /w/results\nLOG_DIR: \n", ("RESULTS_DIR", "LOG_DIR"))


# a stand-in flow that runs and writes nothing, or fails outright

def run_with_flow(tmp_path, recipe):
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text(f"all:\n\t{recipe}\nprint-%:\n\t@echo '$*: $(WORK_HOME)/$*'\n")
    work = tmp_path / "work"
    work.mkdir()
    env = dict(os.environ, FLOW_HOME=str(home), SIGNOFF_DIR=str(work))
    return subprocess.run([sys.executable, "-m", "lorgyrotank.flow"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


@pytest.mark.parametrize("recipe", ["@true", "@exit 2"])
def test_flow_without_reports_fails(tmp_path, recipe):
    result = run_with_flow(tmp_path, recipe)
    assert result.returncode != 0
    assert "=" not in result.stdout
