# Logic flow report readers

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import reports  # noqa: E402

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 170 violations.
[INFO DRT-0199]   Number of violations = 170.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
"""

DRC_REPORT = """violation type: Short
	srcs: net:_0412_ net:_0413_
	bbox = ( 54.855, 73.44 ) - ( 55.005, 73.615 ) on Layer met1
violation type: Metal Spacing
	srcs: net:_0977_ net:clknet_leaf_3_clk
	bbox = ( 12.1, 40.3 ) - ( 12.24, 40.44 ) on Layer met2
"""

ANTENNAS = """[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 5 pin violations.
"""

TIMING = """[INFO ODB-0227] LEF file: sky130_fd_sc_hd.tlef
corner slow
worst slack max -0.125
worst slack min 0.480
"""


# Flow variables
def test_variables_as_make_prints_them():
    text = "CORNERS: slow fast\nSLOW_LIB_FILES: /kit/ss.lib\n"
    found = reports.make_variables(text, ["CORNERS", "SLOW_LIB_FILES"])
    assert found == {"CORNERS": ["slow", "fast"], "SLOW_LIB_FILES": ["/kit/ss.lib"]}


def test_missing_or_empty_variable_fails():
    with pytest.raises(reports.ReportError):
        reports.make_variables("CORNERS: slow fast\n", ["FAST_LIB_FILES"])
    with pytest.raises(reports.ReportError):
        reports.make_variables("FAST_LIB_FILES: \n", ["FAST_LIB_FILES"])


# Routing violations
def test_last_router_count_is_taken():
    assert reports.route_violations(ROUTE_LOG, DRC_REPORT) == 2


def test_clean_route_with_empty_report():
    log = ROUTE_LOG.replace("= 2.", "= 0.").replace("with 2 violations", "with 0 violations")
    assert reports.route_violations(log, "") == 0


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(reports.ReportError):
        reports.route_violations(ROUTE_LOG, "")
    with pytest.raises(reports.ReportError):
        reports.route_violations(ROUTE_LOG, DRC_REPORT + DRC_REPORT)


def test_route_log_without_a_count_fails():
    with pytest.raises(reports.ReportError):
        reports.route_violations("[INFO DRT-0180] Post processing.\n", "")
    with pytest.raises(reports.ReportError):
        reports.route_violations("[INFO DRT-0199]   Number of violations = many.\n", "")


# Antennas
def test_antenna_nets_are_counted():
    assert reports.antenna_violations(ANTENNAS) == 3
    assert reports.antenna_violations(ANTENNAS.replace("3 net", "0 net").replace("5 pin", "0 pin")) == 0


def test_missing_repeated_or_inconsistent_antenna_counts_fail():
    with pytest.raises(reports.ReportError):
        reports.antenna_violations("")
    with pytest.raises(reports.ReportError):
        reports.antenna_violations(ANTENNAS + ANTENNAS)
    with pytest.raises(reports.ReportError):
        reports.antenna_violations(ANTENNAS.replace("3 net", "0 net"))
    with pytest.raises(reports.ReportError):
        reports.antenna_violations(ANTENNAS.replace("3 net", "three net"))


# Slack at a corner
def test_setup_and_hold_slack_at_a_corner():
    assert reports.corner_slack(TIMING) == ("slow", -0.125, 0.48)


def test_missing_hold_slack_fails():
    with pytest.raises(reports.ReportError):
        reports.corner_slack(TIMING.replace("worst slack min 0.480\n", ""))


def test_untimed_or_garbled_slack_fails():
    for text in [TIMING.replace("-0.125", "INF"), TIMING.replace("-0.125", "-1e30x"), TIMING.replace("0.480", "nan"),
                 TIMING + "worst slack max 1.000\n", TIMING.replace("corner slow\n", "")]:
        with pytest.raises(reports.ReportError):
            reports.corner_slack(text)


# Worst over the corners
def test_worst_slack_in_either_order():
    assert reports.worst({"slow": -0.3, "fast": 0.2}) == ("slow", -0.3)
    assert reports.worst({"slow": 0.2, "fast": -0.3}) == ("fast", -0.3)
    assert reports.worst({"fast": 1.5, "slow": 0.75}) == ("slow", 0.75)


def test_no_corner_fails():
    with pytest.raises(reports.ReportError):
        reports.worst({})


# Script
def test_script_without_the_flow_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run")], env=environment, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert " = " not in result.stdout
