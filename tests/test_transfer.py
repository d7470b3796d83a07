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


# WORD NOISE AND RESIDUALS
def test_each_level_keeps_its_own_word_noise():
    found = transfer.dc_transfer([-0.5, 0.0, 0.5], [[100, 104], [-7, -7, -7], [5, 5, 8, 8]])
    assert found["rms_lsb"] == pytest.approx([math.sqrt(8), 0, math.sqrt(3)])
    # an offset of the words does not count as noise
    assert transfer.dc_transfer([-0.5, 0.0, 0.5], [[1e6, 1e6 + 2], [0, 2], [-3e5, -3e5 + 2]])["rms_lsb"] == pytest.approx([math.sqrt(2)] * 3)


def test_residual_rms_takes_out_the_line():
    # each bow sums to 26 ppm^2 over 5 levels, less the line's 2 degrees of freedom
    for bow in (BOW_LOW, BOW_HIGH):
        found = transfer.dc_transfer(LEVELS, words_of(LEVELS + bow * 1e-6))
        assert found["residual_rms_ppm"] == pytest.approx(math.sqrt(26 / 3), rel=1e-6)


LEVELS_9 = np.round(np.arange(-4, 5) * 0.2, 2)


def test_word_noise_over_the_levels_in_both_orders():
    rms = np.array([60.0, 30.0, 24.0, 40.0, 25.0, 26.0, 31.0, 35.0, 100.0])
    found = transfer.word_noise(LEVELS_9, rms, 18.0)
    assert (found["least_lsb"], found["least_at_fs"]) == (24.0, -0.4)
    assert (found["greatest_lsb"], found["greatest_at_fs"]) == (100.0, 0.8)
    assert found["median_lsb"] == 31.0
    # 24, 25 and 26 lie under sqrt(2) 18 = 25.46, 26 does not
    assert found["thermal_led_levels"] == 2 and found["thermal_led_within_fs"] == 0.4
    reverse = transfer.word_noise(LEVELS_9[::-1], rms[::-1], 18.0)
    assert (reverse["greatest_lsb"], reverse["greatest_at_fs"]) == (100.0, 0.8)
    assert (reverse["least_lsb"], reverse["least_at_fs"]) == (24.0, -0.4)
    none = transfer.word_noise(LEVELS_9, rms, 10.0)
    assert none["thermal_led_levels"] == 0 and none["thermal_led_within_fs"] == 0.0


@pytest.mark.parametrize("rms, thermal", [([1.0] * 8, 18.0), ([1.0] * 8 + [math.nan], 18.0), ([1.0] * 8 + [-1.0], 18.0),
                                          ([1.0] * 9, -1.0), ([1.0] * 9, math.nan)])
def test_garbled_word_noise_fails(rms, thermal):
    with pytest.raises(ValueError):
        transfer.word_noise(LEVELS_9, rms, thermal)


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
    # the loop's own quantization in the words is largest at the edges of the range
    spread = transfer.word_noise(levels, found["rms_lsb"], 0.0)
    assert abs(spread["greatest_at_fs"]) == 0.9 and spread["greatest_lsb"] < 60
