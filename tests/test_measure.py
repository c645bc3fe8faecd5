"""Bench measurement tests."""
from pathlib import Path

import numpy as np
import pytest

from model import measure
from model.measure import block_averages, dc_error, offset_removed, sine_error_rms
from model.transfer import LSB, ideal_code, ideal_level
from model.waveform import conversions, read_table, segments

CASES = Path(__file__).parent / "cases"


def load_csv(name):
    return np.loadtxt(CASES / name, delimiter=",", comments="#", ndmin=2)


def test_ideal_code_follows_the_one_transfer():
    table = load_csv("transfer.csv")
    assert list(ideal_code(table[:, 0])) == [int(code) for code in table[:, 1]]


def test_zero_input_sits_on_the_127_128_threshold():
    assert ideal_level(0.0) == 128.0
    assert ideal_code(-1e-9) == 127 and ideal_code(1e-9) == 128


def test_full_scale_step_is_1v8_over_256():
    assert LSB == pytest.approx(1.8 / 256)
    assert ideal_level(0.9) - ideal_level(-0.9) == pytest.approx(256)


def test_block_averages():
    codes = load_csv("block_average.csv").ravel()
    assert list(block_averages(codes)) == [127.5, 130.25]


def test_block_averages_refuse_a_partial_block():
    with pytest.raises(ValueError):
        block_averages(np.arange(12))
    with pytest.raises(ValueError):
        block_averages([])
    with pytest.raises(ValueError):
        block_averages([1.0] * 7 + [np.nan])


def test_sine_error_of_an_ideal_loop_is_small_and_a_halved_gain_is_not():
    time = np.arange(40) * 500e-9
    inputs = 0.8 * np.sin(2 * np.pi * 25e3 * time)
    # sigma-delta-like dither around the ideal level
    codes = np.floor(ideal_level(inputs) + (np.arange(40) % 8) / 8)
    assert sine_error_rms(codes, inputs) < 0.2
    halved = np.floor(ideal_level(inputs / 2) + (np.arange(40) % 8) / 8)
    assert sine_error_rms(halved, inputs) > 10


def test_sine_error_sign_of_an_offset():
    inputs = np.zeros(16)
    assert sine_error_rms(np.full(16, 130.0), inputs) == pytest.approx(2.0)
    assert sine_error_rms(np.full(16, 126.0), inputs) == pytest.approx(2.0)


def test_offset_removal_in_both_orders():
    assert offset_removed([1.0, 3.0]) == (2.0, 1.0)
    assert offset_removed([3.0, 1.0]) == (2.0, 1.0)
    assert offset_removed([0.5, -0.2, 0.1]) == pytest.approx((0.1333333, 0.3666667))
    with pytest.raises(ValueError):
        offset_removed([1.0])


def test_dc_error_removes_the_common_offset():
    inputs = [0.8, -0.8]
    codes = [np.full(8, ideal_level(0.8) + 1.5), np.full(8, ideal_level(-0.8) + 0.5)]
    offset, worst = dc_error(codes, inputs)
    assert offset == pytest.approx(1.0) and worst == pytest.approx(0.5)
    offset, worst = dc_error(codes[::-1], inputs[::-1])
    assert offset == pytest.approx(1.0) and worst == pytest.approx(0.5)


def test_testmode_error_counts_whole_codes():
    inputs = (np.array([13, 46, 79, 112, 144, 177, 210, 243]) - 128 + 0.5) * LSB
    codes = ideal_code(inputs) + 2
    codes[3] += 1
    offset, worst = measure.testmode_error(codes, inputs)
    assert offset == pytest.approx(2.125) and worst == pytest.approx(0.875)
    with pytest.raises(ValueError):
        measure.testmode_error(codes[:7], inputs)


def test_waveform_codes_and_inputs():
    codes, inputs = conversions(read_table(CASES / "waveform_three.txt"))
    assert list(codes) == [200, 17, 128]
    assert list(inputs) == pytest.approx([0.3, -0.5, 0.0])
    assert segments(inputs) == [(0, 1), (1, 2), (2, 3)]


def test_garbled_waveform_fails(tmp_path):
    with pytest.raises(ValueError):
        read_table(tmp_path / "absent.txt")
    broken = tmp_path / "broken.txt"
    broken.write_text("time v(valid)\n0 0\n1e-9 x\n")
    with pytest.raises(ValueError):
        read_table(broken)
    short = tmp_path / "short.txt"
    short.write_text("time v(valid)\n0 0\n1e-9 1.8\n")
    with pytest.raises(ValueError):
        conversions(read_table(short))
