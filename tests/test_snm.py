import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "post" / "snm.py"

spec = importlib.util.spec_from_file_location("snm", SCRIPT)
snm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(snm)

RAIL = 1.0
STEP = 0.001


def falling(inputs, threshold, width=0.002):
    """Near-ideal inverter: rail below threshold, 0 above, over a 2 mV ramp."""
    return RAIL * np.clip(0.5 - (inputs - threshold) / width, 0.0, 1.0)


def write_file(path, sweep, qb, q):
    rows = [" v-sweep         v(xcell.qb)     v(xcell.q)"]
    rows += [f" {s:.8e}  {a:.8e}  {b:.8e}" for s, a, b in zip(sweep, qb, q)]
    path.write_text("\n".join(rows) + "\n")


def write_case(folder, name, forced_qb, forced_q):
    write_file(folder / f"{name}.qb.dat", forced_qb[0], *forced_qb)
    write_file(folder / f"{name}.q.dat", forced_q[1], *forced_q)


def step_butterfly(threshold_a, threshold_b):
    sweep = np.arange(0.0, RAIL + STEP / 2, STEP)
    forced_qb = (sweep, falling(sweep, threshold_a))
    forced_q = (falling(sweep, threshold_b), sweep)
    return forced_qb, forced_q


# known answers

def test_step_inverters_q_eye_smaller():
    # eyes are min(a, rail - b) with Q high and min(rail - a, b) with QB high
    forced_qb, forced_q = step_butterfly(0.40, 0.45)
    q_eye, qb_eye = snm.eye_squares(forced_qb, forced_q)
    assert q_eye == pytest.approx(0.40, abs=0.003)
    assert qb_eye == pytest.approx(0.45, abs=0.003)
    assert snm.snm(forced_qb, forced_q) == pytest.approx(0.40, abs=0.003)


def test_step_inverters_qb_eye_smaller():
    forced_qb, forced_q = step_butterfly(0.60, 0.55)
    q_eye, qb_eye = snm.eye_squares(forced_qb, forced_q)
    assert q_eye == pytest.approx(0.45, abs=0.003)
    assert qb_eye == pytest.approx(0.40, abs=0.003)
    assert snm.snm(forced_qb, forced_q) == pytest.approx(0.40, abs=0.003)


def test_sloped_side_sets_the_square():
    # Q side is the line q = 1 - qb, so the squares are (1 - b)/2 and b/2
    sweep = np.arange(0.0, RAIL + STEP / 2, STEP)
    forced_qb = (sweep, RAIL - sweep)
    forced_q = (falling(sweep, 0.30), sweep)
    q_eye, qb_eye = snm.eye_squares(forced_qb, forced_q)
    assert q_eye == pytest.approx(0.35, abs=0.003)
    assert qb_eye == pytest.approx(0.15, abs=0.003)


def test_curves_in_either_role_give_the_same_margin():
    forced_qb, forced_q = step_butterfly(0.40, 0.45)
    mirrored_qb = (forced_q[1], forced_q[0])
    mirrored_q = (forced_qb[1], forced_qb[0])
    assert snm.snm(mirrored_qb, mirrored_q) == pytest.approx(0.40, abs=0.003)


def test_low_gain_cell_has_no_eye():
    sweep = np.arange(0.0, RAIL + STEP / 2, STEP)
    forced_qb = (sweep, 0.5 - 0.5 * (sweep - 0.5))
    forced_q = (0.5 - 0.5 * (sweep - 0.5), sweep)
    q_eye, qb_eye = snm.eye_squares(forced_qb, forced_q)
    assert q_eye <= 0.001
    assert qb_eye <= 0.001


def test_files_through_the_command_line(tmp_path):
    forced_qb, forced_q = step_butterfly(0.60, 0.55)
    write_case(tmp_path, "hold_snm", forced_qb, forced_q)
    result = subprocess.run([sys.executable, str(SCRIPT), "hold_snm", "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    name, value = result.stdout.split("=")
    assert name.strip() == "hold_snm_mv"
    assert float(value) == pytest.approx(400, abs=3)


# recorded bench output

def test_nominal_cell_from_the_read_bench():
    # the read bench at tt and 1.2 V without mismatch: a symmetric cell has equal eyes
    _, forced_qb = snm.read_curve(CASES / "snm_read_tt.qb.dat")
    _, forced_q = snm.read_curve(CASES / "snm_read_tt.q.dat")
    q_eye, qb_eye = snm.eye_squares(forced_qb, forced_q)
    assert q_eye == pytest.approx(qb_eye, abs=0.001)
    assert 0.2 < q_eye < 0.4
    assert snm.case_margin(CASES, "snm_read_tt") == pytest.approx(min(q_eye, qb_eye))


def test_recorded_cell_against_a_square_search():
    # grow a square from every point of the Q-forced curve until it leaves the eye
    _, forced_qb = snm.read_curve(CASES / "snm_read_tt.qb.dat")
    _, forced_q = snm.read_curve(CASES / "snm_read_tt.q.dat")
    sides = np.arange(0.0, 0.8, 0.0005)
    largest = 0.0
    for corner_qb, corner_q in zip(*forced_q):
        inside = corner_q + sides <= np.interp(corner_qb + sides, *forced_qb)
        if inside[0]:
            largest = max(largest, sides[np.argmin(inside) - 1] if not inside.all() else sides[-1])
    assert snm.eye_squares(forced_qb, forced_q)[0] == pytest.approx(largest, abs=0.001)


# broken input

def copy_recorded(folder, name):
    for suffix in ("qb", "q"):
        shutil.copy(CASES / f"snm_read_tt.{suffix}.dat", folder / f"{name}.{suffix}.dat")


def test_missing_file_fails(tmp_path):
    copy_recorded(tmp_path, "read_snm")
    (tmp_path / "read_snm.q.dat").unlink()
    assert snm.main(["read_snm", "--dir", str(tmp_path)]) == 1


def test_run_cut_short_fails(tmp_path):
    copy_recorded(tmp_path, "read_snm")
    path = tmp_path / "read_snm.qb.dat"
    lines = path.read_text().splitlines()[:300]
    lines[-1] = " ".join(lines[-1].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(snm.CurveError, match="3 columns"):
        snm.case_margin(tmp_path, "read_snm")


def test_error_text_in_the_data_fails(tmp_path):
    copy_recorded(tmp_path, "read_snm")
    path = tmp_path / "read_snm.q.dat"
    lines = path.read_text().splitlines()
    lines.insert(100, "Error: measure failed")
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "read_snm", "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_empty_sweep_fails(tmp_path):
    copy_recorded(tmp_path, "read_snm")
    (tmp_path / "read_snm.qb.dat").write_text(" v-sweep v(xcell.qb) v(xcell.q)\n")
    assert snm.main(["read_snm", "--dir", str(tmp_path)]) == 1


def test_node_that_does_not_invert_fails(tmp_path):
    # a forcing source left on the wrong node gives a flat output
    sweep = np.arange(0.0, RAIL + STEP / 2, STEP)
    flat = np.full_like(sweep, 0.5)
    forced_q = (falling(sweep, 0.5), sweep)
    write_case(tmp_path, "read_snm", (sweep, flat), forced_q)
    with pytest.raises(snm.CurveError, match="swings"):
        snm.case_margin(tmp_path, "read_snm")


def test_curves_swapped_between_files_fail(tmp_path):
    forced_qb, forced_q = step_butterfly(0.40, 0.45)
    write_file(tmp_path / "read_snm.qb.dat", forced_q[1], *forced_q)
    write_file(tmp_path / "read_snm.q.dat", forced_qb[0], *forced_qb)
    with pytest.raises(snm.CurveError, match="forced node"):
        snm.case_margin(tmp_path, "read_snm")
