# ============================================================================
# test_flow_reports.py   parsing of the flow's route, slack and power reports
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import run  # noqa: E402

ROUTE_LOG = """
[INFO DRT-0199]   Number of violations = 24.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
Total number of vias = 887.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 6 pin violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""


def slack_report(setup, hold):
    return (f"Startpoint: S1[0] (input port clocked by clk)\n"
            f"worst slack max {setup}\nworst slack min {hold}\n")


POWER_REPORT = """
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.416022e-05 1.205550e-06 6.186270e-10 1.536639e-05  56.8%
Clock                1.181759e-06 2.607674e-06 2.300375e-11 3.789456e-06  14.0%
------------------------------------------------------------------------
Total                1.968854e-05 7.347508e-06 1.006860e-09 2.703705e-05 100.0%
                            72.8%        27.2%         0.0%
"""


# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

def test_violations_add_last_drc_and_last_antenna_count():
    assert run.route_violations(ROUTE_LOG) == 5


def test_clean_route_counts_zero():
    log = ROUTE_LOG.replace("= 3.", "= 0.").replace("Found 2 net", "Found 0 net")
    assert run.route_violations(log) == 0


def test_unfinished_route_fails():
    with pytest.raises(run.ReportError):
        run.route_violations(ROUTE_LOG.replace("Complete detail routing", "Post processing"))


def test_route_log_without_antenna_check_fails():
    log = "\n".join(line for line in ROUTE_LOG.splitlines() if "ANT-0002" not in line)
    with pytest.raises(run.ReportError):
        run.route_violations(log)


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_slacks_read_with_sign():
    assert run.worst_slacks(slack_report("27.5560", "-0.1169")) == (27.556, -0.1169)


def test_worst_setup_and_hold_taken_in_both_orders():
    slow = slack_report("12.5", "0.30")
    fast = slack_report("20.0", "0.10")
    assert run.worst_over_corners({"slow": slow, "fast": fast}) == (12.5, 0.10)
    assert run.worst_over_corners({"fast": fast, "slow": slow}) == (12.5, 0.10)
    slow = slack_report("20.0", "0.10")
    fast = slack_report("12.5", "0.30")
    assert run.worst_over_corners({"slow": slow, "fast": fast}) == (12.5, 0.10)


@pytest.mark.parametrize("report", [
    "",
    "worst slack max 27.5\n",
    slack_report("INF", "0.1"),
    slack_report("27.5", "n/a"),
    slack_report("1", "2") + slack_report("1", "2"),
])
def test_missing_or_garbled_slack_fails(report):
    with pytest.raises(run.ReportError):
        run.worst_slacks(report)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_power_total_in_milliwatts():
    assert run.total_power_mw(POWER_REPORT) == pytest.approx(0.02703705, rel=1e-6)


@pytest.mark.parametrize("report", [
    "",
    POWER_REPORT.replace("2.703705e-05 100.0%", "5.407410e-05 100.0%"),
    POWER_REPORT.replace("1.968854e-05", "nan"),
    POWER_REPORT + POWER_REPORT,
])
def test_missing_or_garbled_power_fails(report):
    with pytest.raises(run.ReportError):
        run.total_power_mw(report)
