import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "post"))

import keepalive  # noqa: E402

PASS_LOG = CASES / "keepalive_bench_pass.log"
FAULT_LOG = CASES / "keepalive_bench_fault.log"
RESET_LOG = CASES / "keepalive_reset_pass.log"


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "post" / "keepalive.py"), *args],
                          capture_output=True, text=True)


# known answers, from runs of the bench on the clean and the faulty RTL

def test_clean_bench_reads_zero():
    assert keepalive.summary(PASS_LOG.read_text(), "failures") == (0, 309)


def test_fault_bench_reads_its_count():
    assert keepalive.summary(FAULT_LOG.read_text(), "failures") == (2171, 321)


def test_reset_log_reads_zero():
    assert keepalive.summary(RESET_LOG.read_text(), "unknown_outputs") == (0, None)


@pytest.mark.parametrize("rtl, gate", [(PASS_LOG, FAULT_LOG), (FAULT_LOG, PASS_LOG)])
def test_sum_keeps_each_view(rtl, gate):
    result = run("failures", f"rtl={rtl}", f"gate={gate}")
    assert result.returncode == 0
    counts = {PASS_LOG: (0, 309), FAULT_LOG: (2171, 321)}
    assert result.stdout.splitlines() == [
        f"rtl_failures = {counts[rtl][0]}",
        f"rtl_expiry_accesses = {counts[rtl][1]}",
        f"gate_failures = {counts[gate][0]}",
        f"gate_expiry_accesses = {counts[gate][1]}",
        "failures = 2171",
        "expiry_accesses = 309",
    ]


def test_reset_prints_no_coverage():
    result = run("unknown_outputs", f"rtl={RESET_LOG}", f"gate={RESET_LOG}")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["rtl_unknown_outputs = 0", "gate_unknown_outputs = 0", "unknown_outputs = 0"]


# garbled and missing logs

@pytest.mark.parametrize("summary", [
    "PASS failures=x checks=21206 expiry_accesses=309",
    "PASS failures=3 checks=21206 expiry_accesses=309",
    "FAIL failures=0 checks=21206 expiry_accesses=309",
    "PASS failures=0 checks=0 expiry_accesses=309",
    "PASS unknown_outputs=0 checks=21206 expiry_accesses=309",
    "PASS failures=0 expiry_accesses=309",
    "PASS failures=0 checks=21206",
    "PASS failures=0 checks=21206 expiry_accesses=0",
    "PASS failures=0 checks=21206 expiry_accesses=x",
    "PASS failures=0 checks=21206 expiry_accesses=309\nPASS failures=0 checks=21206 expiry_accesses=309",
])
def test_garbled_summary_fails(summary):
    with pytest.raises(keepalive.LogError):
        keepalive.count(f"directed: 210 checks, 0 failures\n{summary}\n", "failures")


def test_reset_summary_with_coverage_fails():
    with pytest.raises(keepalive.LogError, match="should not give"):
        keepalive.count("PASS unknown_outputs=0 checks=4000 expiry_accesses=3\n", "unknown_outputs")


def test_failing_bench_without_coverage_still_reads():
    # the bench fails itself when no access lands in an expiry cycle, and that count is read
    assert keepalive.summary("FAIL failures=1 checks=21206 expiry_accesses=0\n", "failures") == (1, 0)


def test_log_without_summary_fails():
    truncated = "".join(FAULT_LOG.read_text().splitlines(keepends=True)[:-2])
    with pytest.raises(keepalive.LogError):
        keepalive.count(truncated, "failures")


def test_missing_log_exits_nonzero(tmp_path):
    result = run("failures", f"rtl={PASS_LOG}", f"gate={tmp_path / 'gate.log'}")
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_empty_log_exits_nonzero(tmp_path):
    empty = tmp_path / "gate.log"
    empty.write_text("")
    result = run("failures", f"rtl={PASS_LOG}", f"gate={empty}")
    assert result.returncode != 0
    assert "failures =" not in result.stdout
