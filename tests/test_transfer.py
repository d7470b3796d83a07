import math

import numpy as np
import pytest

from model import decimator, loop, transfer

LEVELS = np.array([-0.8, -0.4, 0.0, 0.4, 0.8])
# Bows that leave the line alone (zero sum, zero moment against LEVELS), in ppm of FS
BOW_LOW = np.array([-3.0, 4.0, 0.0, 0.0, -1.0])      # worst +4 at -0.4, then -3 at -0.8
BOW_HIGH = np.array([-1.0, 0.0, 0.0, 4.0, -3.0])     # worst +4 at 0.4, then -3 at 0.8


def words_of(means_fs, spread=(-3, 0, 3)):
    """Records of words whose means are the given ones, each spread about its mean by the given LSB."""
    return [mean * transfer.WORD_FS + np.array(spread, dtype=float) for mean in means_fs]


# LINE
def test_known_offset_gain_error_and_bow():
    means = 120e-6 + (1 - 350e-6) * LEVELS + BOW_LOW * 1e-6
    offset, gain_error, residuals = transfer.line(LEVELS, means)
    assert offset * 1e6 == pytest.approx(120, abs=1e-6)
    assert gain_error * 1e6 == pytest.approx(-350, abs=1e-6)
    assert residuals * 1e6 == pytest.approx(BOW_LOW, abs=1e-6)


def test_dc_transfer_in_ppm_of_full_scale():
    means = -75e-6 + (1 + 40e-6) * LEVELS + BOW_HIGH * 1e-6
    found = transfer.dc_transfer(LEVELS, words_of(means))
    assert found["offset_ppm"] == pytest.approx(-75, abs=1e-3)
    assert found["gain_error_ppm"] == pytest.approx(40, abs=1e-3)
    assert found["inl_ppm"] == pytest.approx(4, abs=1e-3)
    assert found["inl_at_fs"] == 0.4
    assert found["means_fs"] == pytest.approx(means, abs=1e-12)
    assert found["residuals_ppm"] == pytest.approx(BOW_HIGH, abs=1e-3)


@pytest.mark.parametrize("bow, at", [(BOW_LOW, -0.4), (-BOW_LOW, -0.4), (BOW_HIGH, 0.4), (-BOW_HIGH, 0.4)])
def test_inl_is_the_largest_magnitude_of_either_sign(bow, at):
    found = transfer.dc_transfer(LEVELS, words_of(LEVELS + bow * 1e-6))
    assert found["inl_ppm"] == pytest.approx(4, abs=1e-3)
    assert found["inl_at_fs"] == at


def test_worst_takes_the_larger_magnitude_in_both_orders():
    assert transfer.worst([0.1, 0.2], [2e-6, -5e-6]) == (5e-6, 0.2)
    assert transfer.worst([0.1, 0.2], [-5e-6, 2e-6]) == (5e-6, 0.1)


# POOLED NOISE
def test_pooled_rms_takes_each_level_about_its_own_mean():
    # squares 8 over 2 degrees of freedom and 18 over 1: 26/3, where counting every word would give
    # 26/5 and a mean of the levels' variances 11
    assert transfer.pooled_rms([[10, 12, 14], [0, 6]]) == pytest.approx(math.sqrt(26 / 3))
    assert transfer.pooled_rms([[0, 6], [10, 12, 14]]) == pytest.approx(math.sqrt(26 / 3))
    found = transfer.dc_transfer([-0.5, 0.0, 0.5], [[100, 104], [-7, -7, -7], [5, 5, 8, 8]])
    assert found["noise_lsb"] == pytest.approx(math.sqrt((8 + 0 + 9) / (1 + 2 + 3)))
    assert found["rms_lsb"] == pytest.approx([math.sqrt(8), 0, math.sqrt(3)])


def test_offset_of_the_words_does_not_count_as_noise():
    assert transfer.pooled_rms([[1e6, 1e6 + 2], [-3e5, -3e5 + 2]]) == pytest.approx(math.sqrt(2))


# GARBLED INPUTS
@pytest.mark.parametrize("inputs, words", [
    ([-0.5, 0.5], [[1, 2], [3, 4]]),                            # too few levels
    ([-0.5, 0.0, 0.5], [[1, 2], [3, 4]]),                       # fewer records than levels
    ([-0.5, 0.0, 0.5], [[1, 2], [3, 4], [5, 6], [7, 8]]),       # more records than levels
    ([-0.5, 0.0, 0.5], [[1, 2], [], [5, 6]]),                   # a level without words
    ([-0.5, 0.0, 0.5], [[1, 2], [3], [5, 6]]),                  # one word gives no spread
    ([-0.5, 0.0, 0.5], [[1, 2], [3, math.nan], [5, 6]]),
    ([-0.5, math.nan, 0.5], [[1, 2], [3, 4], [5, 6]]),
    ([-0.5, 0.5, 0.5], [[1, 2], [3, 4], [5, 6]]),               # a repeated level
    ([[-0.5, 0.0, 0.5]], [[1, 2], [3, 4], [5, 6]]),
])
def test_garbled_transfer_fails(inputs, words):
    with pytest.raises(ValueError):
        transfer.dc_transfer(inputs, words)


def test_garbled_line_and_pool_fail():
    with pytest.raises(ValueError):
        transfer.line([-0.5, 0.0, 0.5], [0.1, 0.2])
    with pytest.raises(ValueError):
        transfer.line([-0.5, 0.0, 0.5], [0.1, math.inf, 0.2])
    with pytest.raises(ValueError):
        transfer.worst([0.1, 0.2], [1e-6])
    with pytest.raises(ValueError):
        transfer.pooled_rms([])


# THERMAL NOISE OF A WORD
def test_thermal_word_rms_of_each_integrator():
    ratio = decimator.RATIO
    kernel_squares = (11 * ratio ** 5 + 5 * ratio ** 3 + 4 * ratio) / 20 / ratio ** 6
    step_squares = (ratio ** 2 + 1) / ratio ** 5      # of the kernel's first difference
    # 2 z^-1 - z^-2 adds twice the difference's squares to the kernel's own
    first = 1e-4 * math.sqrt(kernel_squares + 2 * step_squares) * transfer.WORD_FS
    second = 1e-4 * math.sqrt(step_squares) / 0.25 * transfer.WORD_FS
    assert transfer.thermal_word_rms(1e-4, 0.0) == pytest.approx(first, rel=1e-9)
    assert transfer.thermal_word_rms(0.0, 1e-4, b1=0.25) == pytest.approx(second, rel=1e-9)
    assert transfer.thermal_word_rms(1e-4, 1e-4, b1=0.25) == pytest.approx(math.hypot(first, second), rel=1e-9)
    assert 13.7 < first < 13.8 and 0.57 < second < 0.59


def test_thermal_word_rms_refuses_garbled_noise():
    for args in ((-1e-4, 0.0), (math.nan, 0.0), (1e-4, 0.0, 0.0)):
        with pytest.raises(ValueError):
            transfer.thermal_word_rms(*args)


# IDEAL LOOP THROUGH THE REFERENCE DECIMATOR
def test_ideal_loop_transfer_is_straight():
    levels = np.round(np.arange(-18, 19) * 0.05, 2)
    words = 64
    records = [decimator.flagged_words(loop.run(np.full((words + decimator.FLAGGED_WORD - 1) * decimator.RATIO, level))[0])
               for level in levels]
    assert all(len(record) == words for record in records)
    found = transfer.dc_transfer(levels, records)
    assert abs(found["offset_ppm"]) < 0.01
    assert abs(found["gain_error_ppm"]) < 0.1
    assert found["inl_ppm"] < 1
    assert np.max(np.abs(found["means_fs"] - levels)) < 1e-6
    assert 10 < found["noise_lsb"] < 30
