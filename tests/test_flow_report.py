# Reader of the sequencer's flow reports

import subprocess
import sys

import pytest

from conftest import CASES, ROOT, figures

SCRIPT = ROOT / "flow" / "report.py"
FLOW = CASES / "flow"


def read(setup="setup_met.rpt", holds=("hold_cold.rpt", "hold_hot.rpt"),
         route="route_clean.rpt", route_log="route_clean.log"):
    command = [sys.executable, str(SCRIPT), "--setup", str(FLOW / setup),
               "--route", str(FLOW / route), "--route-log", str(FLOW / route_log)]
    for hold in holds:
        command += ["--hold", str(FLOW / hold)]
    result = subprocess.run(command, capture_output=True, text=True)
    print(f"report: exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result


def test_met_slack_and_clean_route():
    result = read()
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["setup_slack_ns = 8.175", "hold_slack_ns = 0.259", "route_violations = 0"]


def test_violated_slacks_stay_negative():
    result = read(setup="setup_violated.rpt", holds=("hold_cold.rpt", "hold_violated.rpt"))
    assert result.returncode == 0
    assert figures(result.stdout) == {"setup_slack_ns": -0.412, "hold_slack_ns": -0.033, "route_violations": 0}


@pytest.mark.parametrize("holds", [("hold_cold.rpt", "hold_hot.rpt"), ("hold_hot.rpt", "hold_cold.rpt")])
def test_worse_hold_corner_in_either_order(holds):
    result = read(holds=holds)
    assert result.returncode == 0
    assert figures(result.stdout)["hold_slack_ns"] == 0.259
    assert "hold worst at ff_n40C_1v65" in result.stderr


def test_route_violations_counted():
    result = read(route="route_three.rpt", route_log="route_three.log")
    assert result.returncode == 0
    assert figures(result.stdout)["route_violations"] == 3


@pytest.mark.parametrize("case", [
    {"setup": "missing.rpt"},
    {"setup": "setup_garbled.rpt"},
    {"setup": "setup_wrong_sign.rpt"},
    {"setup": "setup_cut.rpt"},
    {"setup": "setup_no_corner.rpt"},
    {"setup": "hold_cold.rpt"},
    {"holds": ("hold_cold.rpt", "missing.rpt")},
    {"holds": ("hold_no_paths.rpt", "hold_hot.rpt")},
    {"holds": ("hold_of_setup.rpt", "hold_hot.rpt")},
    {"route": "missing.rpt"},
    {"route": "route_garbled.rpt"},
    {"route_log": "route_no_count.log"},
    {"route": "route_three.rpt", "route_log": "route_clean.log"},
], ids=lambda case: "-".join(str(value) for value in case.values()))
def test_bad_report_fails_without_figures(case):
    result = read(**case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "report:" in result.stderr
