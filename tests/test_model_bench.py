import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from synthetic import Run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "model" / "bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.2
VRET = 0.65
WORD = 0x5555
NAMES = bench.READ_SIGNALS


# printed values

def test_a_printed_value_is_read():
    assert bench.printed("x = 1\noffset = -8.125e-03\n", "offset", "deck") == pytest.approx(-8.125e-3)


@pytest.mark.parametrize("output", ["", "offset = \n", "offset = abc\n", "offset = nan\n", "offset = 1\noffset = 2\n"])
def test_a_missing_or_garbled_value_fails(output):
    with pytest.raises(bench.BenchError):
        bench.printed(output, "offset", "deck")


# mismatch header

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.option seed=1 method=gear reltol=1e-4
"""


def test_the_mos_sections_get_their_mismatch_twins_and_the_seed():
    text = bench.mismatch_header(HEADER, "tt", 1007)
    assert "cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert "cornerMOShv.lib mos_tt_mismatch\n" in text
    assert "res_typ\n" in text
    assert "seed=1007 " in text and "seed=1 " not in text


@pytest.mark.parametrize("header, process", [(HEADER, "ss"), (HEADER.replace("seed=1 ", ""), "tt"),
                                             (HEADER.replace("mos_tt\n", "mos_tt_mismatch\n"), "tt")])
def test_a_header_that_cannot_be_swapped_fails(header, process):
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(header, process, 1001)


# extracted wire capacitance

NETLIST = """.subckt other BL VSS
C9 BL VSS 1p
.ends
.subckt column BL BLB WL VSS
X1 a WL BL VSS sg13_lv_nmos w=0.15u l=0.13u
Cw0 BL BLB 5.4606e-16
Cw1 VSS BL 2f
Cw2 BLB VSS 3f
.ends
"""


def test_the_wire_capacitance_of_one_line_is_summed():
    assert bench.line_capacitance(NETLIST, "BL") == pytest.approx(2.54606e-15)
    assert bench.line_capacitance(NETLIST, "BLB") == pytest.approx(3.54606e-15)


@pytest.mark.parametrize("netlist", [NETLIST.replace("Cw", "Rw"), NETLIST.replace("2f", "two"),
                                     NETLIST.replace("Cw1 VSS BL 2f", "Cw1 VSS BL")])
def test_a_line_without_capacitors_or_with_a_bad_value_fails(netlist):
    with pytest.raises(bench.BenchError):
        bench.line_capacitance(netlist.replace("Cw0 BL BLB 5.4606e-16\n", ""), "BL")


# the macro's read

def read_file(path, rail=VRET, sense=26.35e-9, wordline=26.2e-9, split=0.2):
    run = Run(32e-9, step=5e-12)
    run.steps("clk", 0.0, [(25e-9, VDD), (30e-9, 0.0)])
    run.steps("wl", 0.0, [(wordline - 25e-12, VDD)])
    run.steps("sae", 0.0, [(sense - 25e-12, VDD)])
    run.steps("rail", rail, [(25.5e-9, VDD)])
    run.steps("hdr_b", VDD, [(25.4e-9, 0.0)])
    run.steps("q0", 0.0, [(27e-9, VDD)])
    for bit in range(16):
        falling = "blb" if WORD >> bit & 1 else "bl"
        steady = "bl" if falling == "blb" else "blb"
        run.constant(f"{steady}{bit}", VDD)
        # the line falls at 1 V/ns from the wordline's midpoint
        drop = np.clip((run.time - wordline) * 1e9, 0.0, None)
        run.signals[f"{falling}{bit}"] = VDD - drop * (split + 0.001 * bit) / ((sense - wordline) * 1e9)
    run.write(path, NAMES)


def test_the_read_gives_its_times_and_every_column_split(tmp_path):
    read_file(tmp_path / "read.txt")
    read = bench.read_measure(tmp_path, VDD, VRET)
    assert read["sense_time"] == pytest.approx(150e-12, abs=1e-12)
    assert read["rise_time"] == pytest.approx(40e-12, abs=1e-12)
    assert read["splits"][0] == pytest.approx(0.200, abs=2e-3)
    assert read["splits"][15] == pytest.approx(0.215, abs=2e-3)


def test_a_column_that_reads_the_wrong_value_gives_a_negative_split(tmp_path):
    read_file(tmp_path / "read.txt")
    waves = np.loadtxt(tmp_path / "read.txt")
    # swap BL0 and BLB0
    index = 2 * NAMES.index("bl0") + 1, 2 * NAMES.index("blb0") + 1
    waves[:, [index[0], index[1]]] = waves[:, [index[1], index[0]]]
    np.savetxt(tmp_path / "read.txt", waves, fmt="%.9e")
    assert bench.read_measure(tmp_path, VDD, VRET)["splits"][0] == pytest.approx(-0.200, abs=2e-3)


def test_a_read_from_an_awake_segment_fails(tmp_path):
    read_file(tmp_path / "read.txt", rail=VDD)
    with pytest.raises(bench.BenchError, match="retention"):
        bench.read_measure(tmp_path, VDD, VRET)


def test_sae_that_never_follows_the_wordline_fails(tmp_path):
    read_file(tmp_path / "read.txt", sense=26.0e-9)
    with pytest.raises(bench.WaveError):
        bench.read_measure(tmp_path, VDD, VRET)


def test_a_missing_or_cut_read_fails(tmp_path):
    with pytest.raises(bench.WaveError):
        bench.read_measure(tmp_path, VDD, VRET)
    read_file(tmp_path / "read.txt")
    rows = (tmp_path / "read.txt").read_text().splitlines()
    (tmp_path / "read.txt").write_text("\n".join(rows[:-1] + [rows[-1][:40]]) + "\n")
    with pytest.raises(bench.WaveError):
        bench.read_measure(tmp_path, VDD, VRET)


# the read-current table

def current_file(path, lines, steps, scale=1.0):
    rows = []
    for step in range(steps):
        for index in range(lines):
            line = VDD - index * bench.LINE_STEP
            current = scale * step * 1e-6 * (line - 0.3)
            rows.append(f"{line:.9e} {current:.9e} {line:.9e} {2 * current:.9e}")
    path.write_text("\n".join(rows) + "\n")


def test_the_nested_sweep_becomes_tables(tmp_path):
    lines = round(bench.SWEEP_DEPTH / bench.LINE_STEP)
    current_file(tmp_path / "current.txt", lines, bench.WORDLINE_STEPS + 1)
    voltage, wordline, low, high = bench.current_table(tmp_path, VDD)
    assert voltage[0] == pytest.approx(VDD) and voltage[-1] == pytest.approx(VDD - 0.595)
    assert wordline[-1] == pytest.approx(VDD)
    assert low[24, 0] == pytest.approx(24e-6 * 0.9)
    assert high[24, 0] == pytest.approx(2 * 24e-6 * 0.9)
    assert low[3, 0] == pytest.approx(3e-6 * 0.9)


def test_a_short_sweep_fails(tmp_path):
    lines = round(bench.SWEEP_DEPTH / bench.LINE_STEP)
    current_file(tmp_path / "current.txt", lines, bench.WORDLINE_STEPS)
    with pytest.raises(bench.BenchError):
        bench.current_table(tmp_path, VDD)


def test_a_missing_sweep_fails(tmp_path):
    with pytest.raises(bench.WaveError):
        bench.current_table(tmp_path, VDD)


# the top level for the bench's own decks

def test_the_co_simulation_path_is_resolved(tmp_path):
    text = bench.macro_level(tmp_path).read_text()
    assert "$ROOT" not in text
    assert f'sim_args=["{ROOT}/build/rtl/keepalive_cosim.vvp"]' in text
