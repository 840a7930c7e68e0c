import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("read_failure", ROOT / "model" / "read_failure.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

VDD = 1.2
LINE = VDD - np.arange(0, 121) * 0.005
WORDLINE = VDD * np.arange(25) / 24


def flat(current):
    return np.full((WORDLINE.size, LINE.size), current)


# read failure

def test_six_sigma_is_about_one_in_a_billion():
    sigma = 0.01
    assert model.bit_failure(6 * sigma, 6 * sigma, 0.0, sigma) == pytest.approx(9.866e-10, rel=1e-3)


def test_doubled_sigma_halves_the_margin_in_sigmas():
    sigma = 0.01
    assert model.bit_failure(0.06, 0.06, 0.0, 2 * sigma) == pytest.approx(1.350e-3, rel=1e-3)


@pytest.mark.parametrize("low, high", [(0.05, 0.10), (0.10, 0.05)])
def test_the_smaller_split_sets_the_bit(low, high):
    assert model.bit_failure(low, high, 0.0, 0.01) == pytest.approx(2.867e-7, rel=1e-3)


def test_a_positive_offset_takes_margin_from_a_read_of_one():
    # 60 mV split, 20 mV offset: the read of 1 is left 40 mV, four sigma
    assert model.bit_failure(0.06, 0.06, 0.02, 0.01) == pytest.approx(3.167e-5, rel=1e-3)


def test_a_negative_offset_takes_margin_from_a_read_of_zero():
    # the same 4 sigma, found on the other side; the 100 mV high split keeps 12 sigma
    assert model.bit_failure(0.06, 0.10, -0.02, 0.01) == pytest.approx(3.167e-5, rel=1e-3)
    assert model.bit_failure(0.10, 0.06, -0.02, 0.01) == pytest.approx(model.tail(0.08, 0.01))


def test_spreads_add_in_quadrature():
    assert model.total_sigma(0.003, 0.004) == pytest.approx(0.005)


@pytest.mark.parametrize("sigmas", [(0.008, 0.0, 0.0005), (0.008, float("nan"), 0.0005), (-0.008, 0.01, 0.0005)])
def test_a_missing_spread_fails(sigmas):
    with pytest.raises(model.ModelError):
        model.total_sigma(*sigmas)


def test_array_failure_counts_every_bit():
    assert model.array_failure(1e-9) == pytest.approx(2.56e-7, rel=1e-6)
    assert model.array_failure(0.5, bits=2) == pytest.approx(0.75)


def test_a_probability_above_one_fails():
    with pytest.raises(model.ModelError):
        model.array_failure(1.5)


def test_split_error_is_relative_to_the_transistors():
    assert model.split_error_pct(0.11, 0.10) == pytest.approx(10.0)
    assert model.split_error_pct(0.09, 0.10) == pytest.approx(10.0)
    assert model.split_error_pct(0.10, 0.11) == pytest.approx(9.0909, rel=1e-4)


def test_a_split_of_the_wrong_sign_fails():
    with pytest.raises(model.ModelError):
        model.split_error_pct(0.1, -0.05)


# bitline split

def test_a_constant_current_discharges_linearly_from_the_foot_of_the_ramp():
    # 10 uA into 10 fF for 200 ps after the wordline's midpoint plus 62.5 ps of its 100 ps rise below it
    split = model.bitline_split(LINE, WORDLINE, flat(10e-6), 10e-15, VDD, 100e-12, 200e-12)
    assert split == pytest.approx(0.2625, rel=2e-3)


def test_twice_the_capacitance_halves_the_split():
    one = model.bitline_split(LINE, WORDLINE, flat(10e-6), 10e-15, VDD, 100e-12, 200e-12)
    two = model.bitline_split(LINE, WORDLINE, flat(10e-6), 20e-15, VDD, 100e-12, 200e-12)
    assert two == pytest.approx(one / 2, rel=1e-3)


def test_the_current_follows_the_wordline():
    # current only once the wordline is above VDD/2: the split counts the 200 ps after the midpoint alone
    current = np.where(WORDLINE[:, None] > VDD / 2, 10e-6, 0.0) * np.ones(LINE.size)
    current[12] = 5e-6
    split = model.bitline_split(LINE, WORDLINE, current, 10e-15, VDD, 100e-12, 200e-12)
    assert split == pytest.approx(0.200, rel=0.02)


def test_a_current_that_falls_with_the_line_gives_less_split():
    # I = g (V - 0.4): the exact answer is (VDD - 0.4) (1 - exp(-g t / C)) over the 262.5 ps
    conductance = 20e-6
    current = conductance * (LINE - 0.4) * np.ones((WORDLINE.size, 1))
    split = model.bitline_split(LINE, WORDLINE, current, 10e-15, VDD, 100e-12, 200e-12)
    assert split == pytest.approx(0.8 * (1 - math.exp(-conductance * 262.5e-12 / 10e-15)), rel=2e-3)


def test_a_line_below_the_table_fails():
    with pytest.raises(model.ModelError, match="below the table"):
        model.bitline_split(LINE, WORDLINE, flat(100e-6), 10e-15, VDD, 100e-12, 200e-12)


def test_a_table_that_does_not_start_at_the_precharge_level_fails():
    with pytest.raises(model.ModelError):
        model.bitline_split(LINE - 0.1, WORDLINE, flat(10e-6), 10e-15, VDD, 100e-12, 200e-12)


def test_a_table_of_the_wrong_shape_fails():
    with pytest.raises(model.ModelError):
        model.bitline_split(LINE, WORDLINE, flat(10e-6)[:, :-1], 10e-15, VDD, 100e-12, 200e-12)


def test_sae_ahead_of_the_wordline_fails():
    with pytest.raises(model.ModelError):
        model.bitline_split(LINE, WORDLINE, flat(10e-6), 10e-15, VDD, 100e-12, -50e-12)


def test_no_read_current_fails():
    with pytest.raises(model.ModelError):
        model.bitline_split(LINE, WORDLINE, flat(-1e-6), 10e-15, VDD, 100e-12, 200e-12)
