import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "post"), str(ROOT / "tests")]

import pattern  # noqa: E402
from synthetic import Run  # noqa: E402

VDD, VRET = 1.2, 0.65
PERIOD = 5e-9
FIRST_EDGE = 2.5e-9


def build(words, q_levels=None, sleep=None, rails=None):
    """Marked reads of the given words, one a cycle; Q follows the word 1.5 ns after each edge."""
    cycles = len(words) + 1
    run = Run(FIRST_EDGE + cycles * PERIOD)
    run.clock("clk", VDD, PERIOD, FIRST_EDGE, cycles)
    run.steps("mark", VDD, [(FIRST_EDGE + len(words) * PERIOD - PERIOD / 2, 0.0)])
    previous = [0] * 16
    for bit in range(16):
        changes_w, changes_q = [], []
        for index, word in enumerate(words):
            start = FIRST_EDGE + index * PERIOD - PERIOD / 2
            changes_w.append((max(start, 0.0), VDD * (word >> bit & 1)))
            level = VDD * (word >> bit & 1) if q_levels is None else q_levels[index][bit]
            changes_q.append((FIRST_EDGE + index * PERIOD + 1.5e-9, level))
        run.steps(f"w{bit}", 0.0, changes_w)
        run.steps(f"q{bit}", VDD * ((~words[0] & 0xFFFF) >> bit & 1), changes_q)
    run.steps("sleep", 0.0, sleep or [])
    for segment in range(4):
        run.steps(f"vvdd{segment}", VDD, (rails or {}).get(segment, []))
        run.constant(f"hdr_b{segment}", VDD)
    return run


def measure(tmp_path, run, *extra):
    path = tmp_path / "pattern.txt"
    run.write(path, pattern.NAMES)
    return path


def figures(capsys, path, *extra):
    code = pattern.main([str(path), "--vdd", str(VDD), "--vret", str(VRET), *extra])
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in values.items()}


# known answers

def test_clean_reads(tmp_path, capsys):
    code, values = figures(capsys, measure(tmp_path, build([0x5555, 0xAAAA, 0x5555])))
    assert code == 0
    assert values["reads"] == 3
    assert values["bits_correct"] == 48
    assert values["bit_errors"] == 0
    assert values["toggles_min"] == 16
    assert "retention_hold_ns" not in values


def test_margin_is_distance_from_half_rail(tmp_path, capsys):
    # a 1 that only reaches 1.0 V leaves 400 mV, not 200 mV or 800 mV
    levels = [[VDD * (0x5555 >> bit & 1) for bit in range(16)]]
    levels[0][0] = 1.0
    code, values = figures(capsys, measure(tmp_path, build([0x5555], levels)))
    assert code == 0
    assert values["strobe_margin_mv"] == pytest.approx(400, abs=1)


def test_wrong_bit_counts_as_error(tmp_path, capsys):
    levels = [[VDD * (0xAAAA >> bit & 1) for bit in range(16)], [VDD * (0x5555 >> bit & 1) for bit in range(16)]]
    levels[1][3] = VDD
    code, values = figures(capsys, measure(tmp_path, build([0xAAAA, 0x5555], levels)))
    assert values["bit_errors"] == 1
    assert values["bits_correct"] == 31
    assert values["strobe_margin_mv"] < 0


def test_read_that_leaves_q_alone_shows_no_toggle(tmp_path, capsys):
    # Q already holds the word, so the compare passes while the toggle count gives it away
    run = build([0x5555])
    for bit in range(16):
        run.constant(f"q{bit}", VDD * (0x5555 >> bit & 1))
    code, values = figures(capsys, measure(tmp_path, run))
    assert values["bit_errors"] == 0
    assert values["toggles_min"] == 0


def test_retention_hold_from_last_entry(tmp_path, capsys):
    # every rail is within 50 mV of VRET from 4 ns, one from 5 ns, and SLEEP falls at 6.5 ns,
    # ahead of the marked read at 7.5 ns
    rails = {segment: [(1e-9, 0.8), (4e-9, VRET + 0.01)] for segment in range(4)}
    rails[2] = [(1e-9, 0.8), (5e-9, VRET + 0.02)]
    run = build([0x5555, 0xAAAA], sleep=[(0.5e-9, VDD), (6.5e-9, 0.0)], rails=rails)
    code, values = figures(capsys, measure(tmp_path, run))
    assert code == 0
    assert values["retention_hold_ns"] == pytest.approx(6.5 - 5.0 - 0.025, abs=0.06)


def test_header_on_breaks_retention_hold(tmp_path, capsys):
    # the rails sit at VRET from 1 ns, but HDR_B of segment 1 is low until 5 ns, so the hold
    # counts from there to the SLEEP fall at 6.5 ns
    rails = {segment: [(0.1e-9, VRET)] for segment in range(4)}
    run = build([0x5555, 0xAAAA], sleep=[(0.5e-9, VDD), (6.5e-9, 0.0)], rails=rails)
    run.steps("hdr_b1", 0.0, [(5e-9, VDD)])
    code, values = figures(capsys, measure(tmp_path, run))
    assert code == 0
    assert values["retention_hold_ns"] == pytest.approx(6.5 - 5.0 - 0.025, abs=0.06)


@pytest.mark.parametrize("stale", [0, 1])
def test_fewest_toggles_over_reads(tmp_path, capsys, stale):
    # three bits of one read already hold their new value at its edge
    words = [0x5555, 0xAAAA, 0x5555]
    run = build(words)
    edge = FIRST_EDGE + stale * PERIOD
    for bit in (2, 7, 11):
        levels = [VDD * (word >> bit & 1) for word in words]
        if stale == 0:
            run.steps(f"q{bit}", levels[0], [(FIRST_EDGE + PERIOD + 1.5e-9, levels[1]),
                                             (FIRST_EDGE + 2 * PERIOD + 1.5e-9, levels[2])])
        else:
            run.steps(f"q{bit}", levels[1], [(FIRST_EDGE + 1.5e-9, levels[0]), (edge - 1e-9, levels[1]),
                                             (FIRST_EDGE + 2 * PERIOD + 1.5e-9, levels[2])])
    code, values = figures(capsys, measure(tmp_path, run))
    assert values["bit_errors"] == 0
    assert values["toggles_min"] == 13


def test_not_a_number_fails(tmp_path, capsys):
    run = build([0x5555])
    run.signals["q3"][100] = float("nan")
    code, _ = figures(capsys, measure(tmp_path, run))
    assert code == 1


@pytest.mark.parametrize("order", [(2e-9, 3.5e-9), (3.5e-9, 2e-9)])
def test_shortest_sleep_pulse_counts(tmp_path, capsys, order):
    # two SLEEP pulses ahead of marked reads, in both orders, each starting 0.5 ns into a cycle
    first, second = order
    rails = {segment: [(0.1e-9, VRET)] for segment in range(4)}
    run = build([0x5555, 0xAAAA, 0x5555], sleep=[(3.0e-9, VDD), (3.0e-9 + first, 0.0),
                                                  (8.0e-9, VDD), (8.0e-9 + second, 0.0)], rails=rails)
    code, values = figures(capsys, measure(tmp_path, run))
    assert values["retention_hold_ns"] == pytest.approx(min(first, second) * 1e9, abs=0.06)


def test_sleep_pulse_before_an_idle_cycle_is_not_counted(tmp_path, capsys):
    # the power-up pulse starts with the rails still low and ends ahead of an unmarked edge
    rails = {segment: [(3e-9, VRET)] for segment in range(4)}
    run = build([0x5555, 0xAAAA], sleep=[(0.5e-9, VDD), (1.5e-9, 0.0), (3.5e-9, VDD), (6.0e-9, 0.0)], rails=rails)
    run.steps("mark", 0.0, [(3.0e-9, VDD), (10e-9, 0.0)])
    code, values = figures(capsys, measure(tmp_path, run))
    assert values["reads"] == 1
    assert values["retention_hold_ns"] == pytest.approx(2.5, abs=0.06)


# inputs that must fail

def test_missing_file_fails(tmp_path, capsys):
    code, _ = figures(capsys, tmp_path / "absent.txt")
    assert code == 1


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "pattern.txt"
    path.write_text("0.0 1.2 oops\n")
    code, _ = figures(capsys, path)
    assert code == 1


def test_wrong_column_count_fails(tmp_path, capsys):
    path = tmp_path / "pattern.txt"
    build([0x5555]).write(path, pattern.NAMES[:-2])
    code, _ = figures(capsys, path)
    assert code == 1


def test_run_without_marked_read_fails(tmp_path, capsys):
    run = build([0x5555])
    run.constant("mark", 0.0)
    code, _ = figures(capsys, measure(tmp_path, run))
    assert code == 1


def test_missing_supply_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = measure(tmp_path, build([0x5555]))
    assert pattern.main([str(path), "--vret", str(VRET)]) == 1
