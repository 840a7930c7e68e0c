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


# timing of one corner

SLOW, TYPICAL, FAST = (CASES / f"flow_sta_{corner}.rpt" for corner in ("slow", "typical", "fast"))


def test_timing_known_answer():
    assert figures.timing(SLOW) == {"max": 2.6077, "min": 0.2218, "awake": 1.3583, "awake_required": 3.966}
    assert figures.timing(TYPICAL) == {"max": 3.1141, "min": 0.1134, "awake": 0.8519, "awake_required": 3.966}
    assert figures.timing(FAST) == {"max": 3.4057, "min": 0.0587, "awake": 0.5603, "awake_required": 3.966}


def test_worst_corner_in_every_order():
    # setup is worst at slow and hold at fast, so each pick must take a different corner
    reports = {"slow": SLOW, "typical": TYPICAL, "fast": FAST}
    for order in (("slow", "typical", "fast"), ("fast", "typical", "slow"), ("typical", "fast", "slow")):
        slack, awake = figures.worst({corner: reports[corner] for corner in order})
        assert slack["max"] == (2.6077, "slow")
        assert slack["min"] == (0.0587, "fast")
        assert awake == {"slow": 1.3583, "typical": 0.8519, "fast": 0.5603}


@pytest.mark.parametrize("case, message", [
    ("flow_sta_no_hold.rpt", "no worst max and min"),
    ("flow_sta_untimed.rpt", "no path was timed"),
    ("flow_sta_unannotated.rpt", "no extracted parasitics"),
    ("flow_sta_warning.rpt", "missing set_input_delay"),
    ("flow_sta_no_awake.rpt", "0 clock to awake lines"),
    ("flow_sta_awake_twice.rpt", "2 clock to awake lines"),
    ("flow_sta_awake_garbled.rpt", "unread clock to awake line"),
    ("flow_sta_awake_error.rpt", "no path from a register to awake"),
])
def test_bad_timing_report_fails(case, message):
    with pytest.raises(ValueError, match=message):
        figures.timing(CASES / case)


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.worst({"slow": SLOW, "typical": TYPICAL, "fast": tmp_path / "sta_fast.rpt"})


# the co-simulation's delays

def test_delays_known_answer():
    text = figures.delays({"slow": 1.3583, "typical": 0.8519, "fast": 0.5603}, "a test")
    assert [line for line in text.splitlines() if not line.startswith("*")] == [
        ".param keepalive_clk_awake_slow=1358.3p",
        ".param keepalive_clk_awake_typical=851.9p",
        ".param keepalive_clk_awake_fast=560.3p",
    ]


# command line

def corners(slow=SLOW, typical=TYPICAL, fast=FAST):
    return [f"slow={slow}", f"typical={typical}", f"fast={fast}"]


def test_figures_printed(tmp_path):
    delays = tmp_path / "keepalive_delay.spice"
    result = run(CASES / "flow_drc_clean.rpt", CASES / "flow_drc_clean.json", *corners(), "--delays", delays)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 2.6077",
        "hold_slack_ns = 0.0587",
        "clk_awake_slow_ns = 1.3583",
        "clk_awake_typical_ns = 0.8519",
        "clk_awake_fast_ns = 0.5603",
    ]
    assert ".param keepalive_clk_awake_fast=560.3p" in delays.read_text().splitlines()


def test_command_fails_on_garbled_report(tmp_path):
    delays = tmp_path / "keepalive_delay.spice"
    result = run(CASES / "flow_drc_garbled.rpt", CASES / "flow_drc_six.json", *corners(), "--delays", delays)
    assert result.returncode != 0
    assert "route_violations" not in result.stdout
    assert not delays.exists()


def test_command_fails_on_a_bad_corner(tmp_path):
    delays = tmp_path / "keepalive_delay.spice"
    result = run(CASES / "flow_drc_clean.rpt", CASES / "flow_drc_clean.json",
                 *corners(fast=CASES / "flow_sta_no_awake.rpt"), "--delays", delays)
    assert result.returncode != 0
    assert "route_violations" not in result.stdout
    assert not delays.exists()


@pytest.mark.parametrize("given", [
    [f"slow={SLOW}", f"fast={FAST}"],
    [f"slow={SLOW}", f"typical={TYPICAL}", f"typical={FAST}"],
    [f"slow={SLOW}", f"typical={TYPICAL}", f"hot={FAST}"],
    [f"slow={SLOW}", f"typical={TYPICAL}", str(FAST)],
])
def test_command_needs_the_three_corners(given):
    result = run(CASES / "flow_drc_clean.rpt", CASES / "flow_drc_clean.json", *given)
    assert result.returncode != 0
    assert "route_violations" not in result.stdout
