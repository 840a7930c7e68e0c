import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "post"), str(ROOT / "tests")]

import wake_race  # noqa: E402
from synthetic import Run  # noqa: E402

VDD, VRET = 1.32, 0.65
PERIOD = 10e-9
FIRST_EDGE = 5e-9


@dataclass
class Access:
    """One marked access a cycle, times in seconds after its CLK edge."""
    address: int
    write: bool = False
    awake: float = 0.5e-9
    wordline: float = 0.7e-9
    start: float = VRET
    header_on: bool = False
    wrong_bits: tuple = ()


def build(accesses):
    run = Run(FIRST_EDGE + len(accesses) * PERIOD + PERIOD / 2)
    run.clock("clk", VDD, PERIOD, FIRST_EDGE, len(accesses) + 1)
    run.steps("mark", VDD, [(FIRST_EDGE + len(accesses) * PERIOD - PERIOD / 2, 0.0)])
    run.constant("sleep", 0.0)
    changes = {name: [] for name in ["we", "a3", "a2", "a1", "a0"]}
    rails = {segment: [] for segment in range(4)}
    headers = {segment: [] for segment in range(4)}
    wordlines = {row: [] for row in range(16)}
    q_changes = {bit: [] for bit in range(16)}
    words = []
    for index, item in enumerate(accesses):
        # the clock ramp crosses 50 % 25 ps after its start
        edge = FIRST_EDGE + index * PERIOD + 25e-12
        start = edge - PERIOD / 2
        changes["we"].append((start, VDD * item.write))
        for bit in range(4):
            changes[f"a{bit}"].append((start, VDD * (item.address >> bit & 1)))
        segment = item.address // 4
        # the rail sits at its start level from mid-cycle, then its 50 ps ramp to VDD crosses
        # 90 % of VDD at the given time; the wordline's ramp crosses 50 % at its given time
        rise = edge + item.awake - (0.9 * VDD - item.start) / (VDD - item.start) * 50e-12
        rails[segment] += [(start, item.start), (rise, VDD), (edge + 3e-9, item.start)]
        if item.header_on:
            headers[segment] += [(start - 1e-9, 0.0), (edge + 3e-9, VDD)]
        else:
            headers[segment] += [(edge + 0.2e-9, 0.0), (edge + 3e-9, VDD)]
        wordlines[item.address] += [(edge + item.wordline - 0.025e-9, VDD), (edge + 2e-9, 0.0)]
        word = 0x5555 if index % 2 else 0xAAAA
        words.append((start, word))
        if not item.write:
            for bit in range(16):
                level = (word >> bit & 1) ^ (bit in item.wrong_bits)
                q_changes[bit].append((edge + 1.5e-9, VDD * level))
    for name, steps in changes.items():
        run.steps(name, 0.0, steps)
    for segment in range(4):
        run.steps(f"vvdd{segment}", VRET, rails[segment])
        run.steps(f"hdr_b{segment}", VDD, headers[segment])
    for row in range(16):
        run.steps(f"wl{row}", 0.0, wordlines[row])
    for bit in range(16):
        run.steps(f"w{bit}", 0.0, [(start, VDD * (word >> bit & 1)) for start, word in words])
        run.steps(f"q{bit}", 0.0, q_changes[bit])
    return run


def figures(tmp_path, capsys, run):
    path = tmp_path / "wake_race.txt"
    run.write(path, wake_race.NAMES)
    code = wake_race.main([str(path), "--vdd", str(VDD)])
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in values.items()}


# known answers

def test_margin_known_answer(tmp_path, capsys):
    code, values = figures(tmp_path, capsys, build([Access(12, write=True), Access(13, wordline=0.9e-9)]))
    assert code == 0
    assert values["wake_margin_ps"] == pytest.approx(200, abs=10)
    assert values["read_errors"] == 0


def test_late_rail_gives_negative_margin(tmp_path, capsys):
    # a rail that crosses 90 % after the wordline: the sign of the margin shows it
    code, values = figures(tmp_path, capsys, build([Access(8, write=True, awake=0.8e-9, wordline=0.6e-9),
                                                    Access(9, wordline=0.9e-9)]))
    assert code == 0
    assert values["wake_margin_ps"] == pytest.approx(-200, abs=10)


def test_rail_below_vret_is_measured(tmp_path, capsys):
    # a rail dragged under VRET by its neighbour still counts as asleep
    code, values = figures(tmp_path, capsys, build([Access(12, write=True), Access(13, start=0.53, wordline=0.8e-9)]))
    assert code == 0
    assert values["wake_margin_ps"] == pytest.approx(200, abs=10)


@pytest.mark.parametrize("order", [0, 1])
def test_smallest_margin_in_either_order(tmp_path, capsys, order):
    pair = [Access(4, write=True, wordline=0.8e-9), Access(12, wordline=0.55e-9)]
    code, values = figures(tmp_path, capsys, build(pair if order else pair[::-1]))
    assert code == 0
    assert values["wake_margin_ps"] == pytest.approx(50, abs=10)


@pytest.mark.parametrize("address", [6, 9])
def test_rail_of_the_addressed_segment(tmp_path, capsys, address):
    # only the accessed segment's rail rises; a wrong address-to-segment map finds no crossing
    code, values = figures(tmp_path, capsys, build([Access(address, write=True, awake=0.4e-9, wordline=0.75e-9),
                                                    Access(address, awake=0.4e-9, wordline=0.8e-9)]))
    assert code == 0
    assert values["wake_margin_ps"] == pytest.approx(350, abs=10)


def test_wrong_bit_is_counted(tmp_path, capsys):
    code, values = figures(tmp_path, capsys, build([Access(0, write=True), Access(1, wrong_bits=(3,))]))
    assert code == 0
    assert values["read_errors"] == 1


# inputs that must fail

def test_awake_segment_fails(tmp_path, capsys):
    code, _ = figures(tmp_path, capsys, build([Access(12, write=True), Access(13, header_on=True)]))
    assert code == 1


def test_reads_only_fails(tmp_path, capsys):
    code, _ = figures(tmp_path, capsys, build([Access(12), Access(13)]))
    assert code == 1


def test_missing_file_fails(tmp_path, capsys):
    assert wake_race.main([str(tmp_path / "absent.txt"), "--vdd", str(VDD)]) == 1


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "wake_race.txt"
    build([Access(12, write=True), Access(13)]).write(path, wake_race.NAMES)
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:30] + " nan?"
    path.write_text("\n".join(lines) + "\n")
    assert wake_race.main([str(path), "--vdd", str(VDD)]) == 1


def test_no_vdd_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = tmp_path / "wake_race.txt"
    build([Access(12, write=True), Access(13)]).write(path, wake_race.NAMES)
    assert wake_race.main([str(path)]) == 1
