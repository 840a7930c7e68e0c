import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "post"), str(ROOT / "tests")]

import access  # noqa: E402
from synthetic import Run  # noqa: E402

VDD, VRET = 1.2, 0.65
PERIOD = 10e-9
FIRST_EDGE = 5e-9


def build(accesses):
    """One access a cycle: (address, write, rail 90 % time, wordline 50 % time, last Q time) after its edge."""
    run = Run(FIRST_EDGE + len(accesses) * PERIOD + PERIOD / 2)
    run.clock("clk", VDD, PERIOD, FIRST_EDGE, len(accesses) + 1)
    run.steps("mark", VDD, [(FIRST_EDGE + len(accesses) * PERIOD - PERIOD / 2, 0.0)])
    run.constant("sleep", VDD)
    changes = {name: [] for name in ["we", "a3", "a2", "a1", "a0", "sae"]}
    rails = {segment: [] for segment in range(4)}
    wordlines = {row: [] for row in range(16)}
    q_changes = {bit: [] for bit in range(16)}
    words = []
    for index, (address, write, awake, wordline, settle) in enumerate(accesses):
        # the clock ramp crosses 50 % 25 ps after its start
        edge = FIRST_EDGE + index * PERIOD + 25e-12
        start = edge - PERIOD / 2
        changes["we"].append((start, VDD * write))
        for bit in range(4):
            changes[f"a{bit}"].append((start, VDD * (address >> bit & 1)))
        segment = address // 4
        # the 50 ps ramps cross 90 % of VDD (rail) and 50 % (wordline) at the given times
        rails[segment] += [(edge + awake - 0.782 * 50e-12, VDD), (edge + 3e-9, VRET)]
        wordlines[address] += [(edge + wordline - 0.025e-9, VDD), (edge + 2e-9, 0.0)]
        word = 0x5555 if index % 2 else 0xAAAA
        words.append((start, word))
        if not write:
            changes["sae"] += [(edge + wordline + 0.3e-9, VDD), (edge + wordline + 0.6e-9, 0.0)]
            for bit in range(16):
                q_changes[bit].append((edge + settle - 45e-12, VDD * (word >> bit & 1)))
    for name, steps in changes.items():
        run.steps(name, 0.0, steps)
    for segment in range(4):
        run.steps(f"vvdd{segment}", VRET, rails[segment])
        run.constant(f"hdr_b{segment}", VDD)
    for row in range(16):
        run.steps(f"wl{row}", 0.0, wordlines[row])
    for bit in range(16):
        run.steps(f"w{bit}", 0.0, [(start, VDD * (word >> bit & 1)) for start, word in words])
        run.steps(f"q{bit}", VDD * (0x5555 >> bit & 1), q_changes[bit])
        run.constant(f"bl{bit}", VDD)
        run.constant(f"blb{bit}", VDD - 0.15 - 0.01 * bit)
    return run


def figures(tmp_path, capsys, run):
    path = tmp_path / "access.txt"
    run.write(path, access.NAMES)
    code = access.main([str(path), "--vdd", str(VDD), "--vret", str(VRET)])
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in values.items()}


# known answers

def test_margin_and_access_time(tmp_path, capsys):
    # a read of word 15: rail at 90 % 0.5 ns after the edge, wordline 0.7 ns, Q settled 1.5 ns
    code, values = figures(tmp_path, capsys, build([(15, 0, 0.5e-9, 0.7e-9, 1.5e-9), (15, 1, 0.5e-9, 0.8e-9, 0)]))
    assert code == 0
    assert values["wake_margin_ps"] == pytest.approx(200, abs=10)
    assert values["t_access_ns"] == pytest.approx(1.5, abs=0.02)
    assert values["read_errors"] == 0
    assert values["toggles_min"] == 16


def test_late_rail_gives_negative_margin(tmp_path, capsys):
    code, values = figures(tmp_path, capsys, build([(0, 0, 0.9e-9, 0.7e-9, 1.5e-9), (0, 1, 0.5e-9, 0.8e-9, 0)]))
    assert values["wake_margin_ps"] == pytest.approx(-200, abs=10)


def test_split_is_smallest_column(tmp_path, capsys):
    code, values = figures(tmp_path, capsys, build([(15, 0, 0.5e-9, 0.7e-9, 1.5e-9), (0, 1, 0.5e-9, 0.8e-9, 0)]))
    assert values["dv_sae_mv"] == pytest.approx(150, abs=1)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_access_in_both_orders(tmp_path, capsys, order):
    reads = [(15, 0, 0.5e-9, 0.7e-9, 1.4e-9), (0, 0, 0.5e-9, 0.6e-9, 2.1e-9)]
    if order:
        reads.reverse()
    code, values = figures(tmp_path, capsys, build(reads + [(15, 1, 0.4e-9, 0.9e-9, 0)]))
    assert code == 0
    assert values["t_access_ns"] == pytest.approx(2.1, abs=0.02)
    assert values["wake_margin_ps"] == pytest.approx(100, abs=10)


# inputs that must fail

def test_start_outside_retention_fails(tmp_path, capsys):
    run = build([(15, 0, 0.5e-9, 0.7e-9, 1.5e-9), (15, 1, 0.5e-9, 0.8e-9, 0)])
    run.constant("vvdd3", 0.75)
    code, _ = figures(tmp_path, capsys, run)
    assert code == 1


def test_header_on_at_start_fails(tmp_path, capsys):
    run = build([(15, 0, 0.5e-9, 0.7e-9, 1.5e-9), (15, 1, 0.5e-9, 0.8e-9, 0)])
    run.constant("hdr_b3", 0.3)
    code, _ = figures(tmp_path, capsys, run)
    assert code == 1


def test_read_that_never_settles_fails(tmp_path, capsys):
    code, _ = figures(tmp_path, capsys, build([(15, 0, 0.5e-9, 0.7e-9, 11e-9), (15, 1, 0.5e-9, 0.8e-9, 0)]))
    assert code == 1


def test_run_without_write_fails(tmp_path, capsys):
    code, _ = figures(tmp_path, capsys, build([(15, 0, 0.5e-9, 0.7e-9, 1.5e-9)]))
    assert code == 1


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "access.txt"
    path.write_text("1e-9 0.5\n2e-9 nan\n")
    assert access.main([str(path), "--vdd", str(VDD), "--vret", str(VRET)]) == 1


def test_missing_file_fails(tmp_path):
    assert access.main([str(tmp_path / "absent.txt"), "--vdd", str(VDD), "--vret", str(VRET)]) == 1
