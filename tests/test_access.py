import sys
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "post"), str(ROOT / "tests")]

import access  # noqa: E402
from synthetic import Run  # noqa: E402

VDD, VRET = 1.2, 0.65
PERIOD = 10e-9
FIRST_EDGE = 5e-9


@dataclass
class Access:
    """One access a cycle, times in seconds after its CLK edge."""
    address: int
    write: bool = False
    awake: float = 0.5e-9
    wordline: float = 0.7e-9
    settle: float = 1.5e-9
    late_bits: dict = field(default_factory=dict)
    splits: list = field(default_factory=lambda: [0.15 + 0.01 * bit for bit in range(16)])
    sae: tuple = (1.0e-9, 2.0e-9)
    wrong_bits: tuple = ()
    idle_dip: tuple = None


def build(accesses):
    run = Run(FIRST_EDGE + len(accesses) * PERIOD + PERIOD / 2)
    run.clock("clk", VDD, PERIOD, FIRST_EDGE, len(accesses) + 1)
    run.steps("mark", VDD, [(FIRST_EDGE + len(accesses) * PERIOD - PERIOD / 2, 0.0)])
    run.constant("sleep", VDD)
    changes = {name: [] for name in ["we", "a3", "a2", "a1", "a0", "sae"]}
    rails = {segment: [] for segment in range(4)}
    headers = {segment: [] for segment in range(4)}
    wordlines = {row: [] for row in range(16)}
    q_changes = {bit: [] for bit in range(16)}
    bl_changes = {bit: [] for bit in range(16)}
    words = []
    for index, item in enumerate(accesses):
        # the clock ramp crosses 50 % 25 ps after its start
        edge = FIRST_EDGE + index * PERIOD + 25e-12
        start = edge - PERIOD / 2
        changes["we"].append((start, VDD * item.write))
        for bit in range(4):
            changes[f"a{bit}"].append((start, VDD * (item.address >> bit & 1)))
        segment = item.address // 4
        # the 50 ps ramps cross 90 % of VDD (rail) and 50 % (wordline) at the given times
        rails[segment] += [(edge + item.awake - 0.782 * 50e-12, VDD), (edge + 3e-9, VRET)]
        wordlines[item.address] += [(edge + item.wordline - 0.025e-9, VDD), (edge + 2e-9, 0.0)]
        if item.idle_dip:
            other, level = item.idle_dip
            headers[other] += [(edge + 0.4e-9, level), (edge + 0.8e-9, VDD)]
        word = 0x5555 if index % 2 else 0xAAAA
        words.append((start, word))
        if not item.write:
            rise, fall = item.sae
            changes["sae"] += [(edge + rise - 25e-12, VDD), (edge + fall - 25e-12, 0.0)]
            for bit in range(16):
                level = word >> bit & 1
                if bit in item.wrong_bits:
                    level ^= 1
                settle = item.late_bits.get(bit, item.settle)
                q_changes[bit].append((edge + settle - 45e-12, VDD * level))
                # the bitline falls 50 mV a 100 ps from the wordline, and stops at the SAE rise
                ramp_start = edge + item.wordline
                full = item.splits[bit]
                steps = [(ramp_start, VDD)]
                for step in range(1, 21):
                    when = ramp_start + step * (rise - item.wordline) / 20
                    steps.append((when - 50e-12, VDD - full * step / 20))
                bl_changes[bit] += steps + [(edge + fall, VDD)]
    for name, steps in changes.items():
        run.steps(name, 0.0, steps)
    for segment in range(4):
        run.steps(f"vvdd{segment}", VRET, rails[segment])
        run.steps(f"hdr_b{segment}", VDD, headers[segment])
    for row in range(16):
        run.steps(f"wl{row}", 0.0, wordlines[row])
    for bit in range(16):
        run.steps(f"w{bit}", 0.0, [(start, VDD * (word >> bit & 1)) for start, word in words])
        run.steps(f"q{bit}", VDD * (0x5555 >> bit & 1), q_changes[bit])
        run.steps(f"bl{bit}", VDD, bl_changes[bit])
        run.constant(f"blb{bit}", VDD)
    return run


def figures(tmp_path, capsys, run):
    path = tmp_path / "access.txt"
    run.write(path, access.NAMES)
    code = access.main([str(path), "--vdd", str(VDD), "--vret", str(VRET)])
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in values.items()}


def both_orders(first, second):
    return [[first, second], [second, first]]


# known answers

def test_margin_and_access_time(tmp_path, capsys):
    code, values = figures(tmp_path, capsys, build([Access(15), Access(15, write=True, wordline=0.8e-9)]))
    assert code == 0
    assert values["wake_margin_ps"] == pytest.approx(200, abs=10)
    assert values["t_access_ns"] == pytest.approx(1.5, abs=0.02)
    assert values["read_errors"] == 0
    assert values["toggles_min"] == 16


def test_late_rail_gives_negative_margin(tmp_path, capsys):
    code, values = figures(tmp_path, capsys, build([Access(0, awake=0.9e-9), Access(0, write=True, wordline=0.8e-9)]))
    assert values["wake_margin_ps"] == pytest.approx(-200, abs=10)


@pytest.mark.parametrize("address", [6, 9])
def test_rail_of_the_addressed_segment(tmp_path, capsys, address):
    # only the accessed segment's rail rises; a wrong address-to-segment map finds no crossing
    code, values = figures(tmp_path, capsys, build([Access(address, awake=0.4e-9, wordline=0.75e-9),
                                                    Access(address, write=True, awake=0.4e-9, wordline=0.8e-9)]))
    assert code == 0
    assert values["wake_margin_ps"] == pytest.approx(350, abs=10)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_bit_sets_access_time(tmp_path, capsys, order):
    late = {3: 1.9e-9, 12: 1.6e-9} if order else {3: 1.6e-9, 12: 1.9e-9}
    code, values = figures(tmp_path, capsys, build([Access(15, late_bits=late), Access(15, write=True)]))
    assert code == 0
    assert values["t_access_ns"] == pytest.approx(1.9, abs=0.02)


@pytest.mark.parametrize("reads", both_orders(Access(15, settle=1.4e-9, wordline=0.75e-9),
                                              Access(0, settle=2.1e-9, wordline=0.6e-9)))
def test_worst_access_in_both_orders(tmp_path, capsys, reads):
    code, values = figures(tmp_path, capsys, build(reads + [Access(15, write=True, awake=0.4e-9, wordline=0.9e-9)]))
    assert code == 0
    assert values["t_access_ns"] == pytest.approx(2.1, abs=0.02)
    assert values["wake_margin_ps"] == pytest.approx(100, abs=10)


@pytest.mark.parametrize("accesses", both_orders(Access(15, wordline=0.65e-9),
                                                 Access(15, write=True, wordline=0.8e-9)))
def test_smallest_margin_of_reads_and_writes(tmp_path, capsys, accesses):
    code, values = figures(tmp_path, capsys, build(accesses))
    assert values["wake_margin_ps"] == pytest.approx(150, abs=10)


@pytest.mark.parametrize("order", [0, 1])
def test_split_is_smallest_column(tmp_path, capsys, order):
    splits = [0.3] * 16
    splits[2 if order else 13] = 0.12
    splits[13 if order else 2] = 0.2
    code, values = figures(tmp_path, capsys, build([Access(15, splits=splits), Access(0, write=True)]))
    assert values["dv_sae_mv"] == pytest.approx(120, abs=2)


def test_split_is_taken_at_the_sae_rise(tmp_path, capsys):
    # the bitline ramps to the full split at the SAE rise and returns at its fall
    code, values = figures(tmp_path, capsys, build([Access(15, splits=[0.2] * 16, sae=(1.2e-9, 2.0e-9)),
                                                    Access(0, write=True)]))
    assert values["dv_sae_mv"] == pytest.approx(200, abs=5)


@pytest.mark.parametrize("reads", both_orders(Access(15, settle=1.5e-9, sae=(1.0e-9, 2.0e-9)),
                                              Access(0, settle=1.4e-9, sae=(1.0e-9, 1.6e-9))))
def test_smallest_sense_hold(tmp_path, capsys, reads):
    code, values = figures(tmp_path, capsys, build(reads + [Access(15, write=True)]))
    assert values["sae_hold_ps"] == pytest.approx(200, abs=10)


def test_q_after_sae_falls_gives_negative_hold(tmp_path, capsys):
    code, values = figures(tmp_path, capsys, build([Access(15, settle=2.1e-9, sae=(1.0e-9, 1.8e-9)),
                                                    Access(15, write=True)]))
    assert values["sae_hold_ps"] == pytest.approx(-300, abs=10)


@pytest.mark.parametrize("accesses", both_orders(Access(15, idle_dip=(1, 0.6)),
                                                 Access(0, write=True, idle_dip=(2, 0.9))))
def test_lowest_idle_header(tmp_path, capsys, accesses):
    code, values = figures(tmp_path, capsys, build(accesses))
    assert values["idle_header_pct"] == pytest.approx(50, abs=0.5)


def test_accessed_segment_header_is_not_idle(tmp_path, capsys):
    code, values = figures(tmp_path, capsys, build([Access(15, idle_dip=(3, 0.0)), Access(15, write=True)]))
    assert values["idle_header_pct"] == pytest.approx(100, abs=0.5)


@pytest.mark.parametrize("reads", both_orders(Access(15, wrong_bits=(4,)), Access(0, wrong_bits=(1, 7, 9))))
def test_wrong_bits_count(tmp_path, capsys, reads):
    code, values = figures(tmp_path, capsys, build(reads + [Access(15, write=True)]))
    assert code == 0
    assert values["read_errors"] == 4
    # a bit that never becomes valid holds the access time at the whole cycle
    assert values["t_access_ns"] == pytest.approx(10, abs=0.05)


@pytest.mark.parametrize("early", [0, 1])
def test_fewest_toggles_over_reads(tmp_path, capsys, early):
    # bits 0 to 4 of Q already hold the word of one of the two reads when its edge comes
    run = build([Access(15), Access(0), Access(15, write=True)])
    first, second = FIRST_EDGE, FIRST_EDGE + PERIOD
    for bit in range(5):
        one, other = VDD * (0xAAAA >> bit & 1), VDD * (0x5555 >> bit & 1)
        if early == 0:
            run.steps(f"q{bit}", one, [(second + 1.45e-9, other)])
        else:
            run.steps(f"q{bit}", other, [(first + 1.45e-9, one), (second - 1e-9, other)])
    code, values = figures(tmp_path, capsys, run)
    assert values["toggles_min"] == 11


# inputs that must fail

@pytest.mark.parametrize("signal, level", [("vvdd3", 0.75), ("hdr_b3", 0.3), ("sae", 0.0)],
                         ids=["start_outside_retention", "header_on_at_start", "read_without_sae"])
def test_signal_held_wrong_fails(tmp_path, capsys, signal, level):
    run = build([Access(15), Access(15, write=True)])
    run.constant(signal, level)
    code, _ = figures(tmp_path, capsys, run)
    assert code == 1


def test_run_without_write_fails(tmp_path, capsys):
    code, _ = figures(tmp_path, capsys, build([Access(15)]))
    assert code == 1


def test_not_a_number_fails(tmp_path, capsys):
    run = build([Access(15), Access(15, write=True)])
    run.signals["q5"][400] = float("nan")
    code, _ = figures(tmp_path, capsys, run)
    assert code == 1


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "access.txt"
    path.write_text("1e-9 0.5\n2e-9 nan\n")
    assert access.main([str(path), "--vdd", str(VDD), "--vret", str(VRET)]) == 1


def test_missing_file_fails(tmp_path):
    assert access.main([str(tmp_path / "absent.txt"), "--vdd", str(VDD), "--vret", str(VRET)]) == 1
