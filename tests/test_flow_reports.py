import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "figures.py"

spec = importlib.util.spec_from_file_location("figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


# route violations

def test_route_six_violations():
    assert figures.route_violations(CASES / "flow_drc_six.rpt", CASES / "flow_drc_six.json") == 6


def test_route_clean_report_is_zero():
    assert figures.route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_drc_clean.json") == 0


def test_route_report_disagreeing_with_metric_fails():
    with pytest.raises(ValueError, match="6 violations"):
        figures.route_violations(CASES / "flow_drc_six.rpt", CASES / "flow_drc_clean.json")
    with pytest.raises(ValueError, match="0 violations"):
        figures.route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_drc_six.json")


def test_route_garbled_report_fails():
    with pytest.raises(ValueError, match="unread line"):
        figures.route_violations(CASES / "flow_drc_garbled.rpt", CASES / "flow_drc_six.json")


def test_route_missing_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.route_violations(tmp_path / "5_route_drc.rpt", CASES / "flow_drc_six.json")


def test_route_metric_without_final_count_fails(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors__iter:0": 0}')
    with pytest.raises(KeyError):
        figures.route_violations(CASES / "flow_drc_clean.rpt", metrics)


# slack

def test_slack_known_answer():
    assert figures.slacks(CASES / "flow_sta_slow.rpt") == {"max": 2.6575, "min": 0.3954}
    assert figures.slacks(CASES / "flow_sta_fast.rpt") == {"max": 3.3262, "min": 0.1348}


def test_worst_corner_in_both_orders():
    # setup is worst at slow and hold at fast, so each pick must take a different corner
    slow, fast = CASES / "flow_sta_slow.rpt", CASES / "flow_sta_fast.rpt"
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        result = figures.worst(corners)
        assert result["max"] == (2.6575, "slow")
        assert result["min"] == (0.1348, "fast")


def test_report_without_hold_slack_fails():
    with pytest.raises(ValueError, match="no worst max and min"):
        figures.slacks(CASES / "flow_sta_no_hold.rpt")


def test_untimed_report_fails():
    with pytest.raises(ValueError, match="no path was timed"):
        figures.slacks(CASES / "flow_sta_untimed.rpt")


def test_report_with_unannotated_nets_fails():
    with pytest.raises(ValueError, match="no extracted parasitics"):
        figures.slacks(CASES / "flow_sta_unannotated.rpt")


def test_report_with_warning_fails():
    with pytest.raises(ValueError, match="missing set_input_delay"):
        figures.slacks(CASES / "flow_sta_warning.rpt")


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.worst({"slow": CASES / "flow_sta_slow.rpt", "fast": tmp_path / "sta_fast.rpt"})


# command line

def test_figures_printed():
    result = run(CASES / "flow_drc_clean.rpt", CASES / "flow_drc_clean.json",
                 f"slow={CASES / 'flow_sta_slow.rpt'}", f"fast={CASES / 'flow_sta_fast.rpt'}")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 2.6575",
        "hold_slack_ns = 0.1348",
    ]


def test_command_fails_on_garbled_report():
    result = run(CASES / "flow_drc_garbled.rpt", CASES / "flow_drc_six.json",
                 f"slow={CASES / 'flow_sta_slow.rpt'}", f"fast={CASES / 'flow_sta_fast.rpt'}")
    assert result.returncode != 0
    assert "route_violations" not in result.stdout


def test_command_fails_with_one_corner():
    result = run(CASES / "flow_drc_clean.rpt", CASES / "flow_drc_clean.json",
                 f"slow={CASES / 'flow_sta_slow.rpt'}")
    assert result.returncode != 0
