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
    assert keepalive.count(PASS_LOG.read_text(), "failures") == 0


def test_fault_bench_reads_its_count():
    assert keepalive.count(FAULT_LOG.read_text(), "failures") == 2171


def test_reset_log_reads_zero():
    assert keepalive.count(RESET_LOG.read_text(), "unknown_outputs") == 0


@pytest.mark.parametrize("rtl, gate", [(PASS_LOG, FAULT_LOG), (FAULT_LOG, PASS_LOG)])
def test_sum_keeps_each_view(rtl, gate):
    result = run("failures", f"rtl={rtl}", f"gate={gate}")
    assert result.returncode == 0
    rtl_count = 2171 if rtl == FAULT_LOG else 0
    assert result.stdout.splitlines() == [
        f"rtl_failures = {rtl_count}",
        f"gate_failures = {2171 - rtl_count}",
        "failures = 2171",
    ]


# garbled and missing logs

@pytest.mark.parametrize("summary", [
    "PASS failures=x checks=21106",
    "PASS failures=3 checks=21106",
    "FAIL failures=0 checks=21106",
    "PASS failures=0 checks=0",
    "PASS unknown_outputs=0 checks=21106",
    "PASS failures=0",
    "PASS failures=0 checks=21106\nPASS failures=0 checks=21106",
])
def test_garbled_summary_fails(summary):
    with pytest.raises(keepalive.LogError):
        keepalive.count(f"directed: 134 checks, 0 failures\n{summary}\n", "failures")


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
