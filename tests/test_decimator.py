import numpy as np
import pytest

from model import decimator

R = decimator.RATIO


def constant(level_bits, cycles):
    return np.resize(np.asarray(level_bits), cycles)


def test_words_of_all_ones_all_zeros_and_a_half():
    words = decimator.flagged_words(np.ones(6 * R))
    assert list(words) == [2 ** 21 - 1] * 4
    assert list(decimator.flagged_words(-np.ones(6 * R))) == [-2 ** 21] * 4
    # a pattern of three ones and a zero has a mean of exactly one half
    half = decimator.flagged_words(2 * constant([1, 1, 1, 0], 6 * R) - 1)
    assert list(half) == [2 ** 20] * 4
    quarter_down = decimator.flagged_words(2 * constant([0, 0, 0, 1, 0, 1, 0, 1], 6 * R) - 1)
    assert list(quarter_down) == [-2 ** 19] * 4


def test_first_words_of_a_wake_up_are_partial_windows():
    drdy, data, flagged = decimator.registers(np.ones(3 * R, dtype=int), np.ones(3 * R, dtype=int))
    ends = np.flatnonzero(drdy)
    assert list(ends) == [R - 1, 2 * R - 1, 3 * R - 1]
    assert list(data[ends]) == [341376, 1739392, 2 ** 21 - 1]
    assert list(flagged[ends]) == [0, 0, 1]
    # the flag rises with the third word and the word is held until the next one
    assert flagged[3 * R - 2] == 0 and data[3 * R - 2] == 1739392


def test_valid_low_clears_and_restarts_the_window():
    cycles = 8 * R
    bits = np.ones(cycles, dtype=int)
    valid = np.ones(cycles, dtype=int)
    valid[:5] = 0
    valid[4 * R + 50:4 * R + 60] = 0
    drdy, data, flagged = decimator.registers(bits, valid)
    restart = 4 * R + 60
    assert flagged[restart - 11] == 1
    assert not flagged[restart - 10:restart + 3 * R - 1].any()
    assert flagged[restart + 3 * R - 1] == 1 and drdy[restart + 3 * R - 1] == 1
    assert data[restart + R - 1] == 341376


def test_outputs_are_zero_while_valid_is_low():
    bits = np.ones(4 * R, dtype=int)
    valid = np.ones(4 * R, dtype=int)
    live = valid.copy()
    live[3 * R - 1] = 0
    drdy, data, flagged = decimator.outputs(bits, valid, live)
    assert drdy[3 * R - 1] == data[3 * R - 1] == flagged[3 * R - 1] == 0
    assert data[3 * R] == 2 ** 21 - 1 and flagged[3 * R] == 1


def test_wrap_holds_plus_and_minus_full_scale():
    assert decimator.wrap(2 ** 21) == 2 ** 21
    assert decimator.wrap(-2 ** 21) == -2 ** 21
    assert decimator.wrap(2 ** 22) == -2 ** 22
    assert decimator.wrap(2 ** 23 + 5) == 5


def test_garbled_records_fail():
    with pytest.raises(ValueError):
        decimator.registers([0, 1, 2], [1, 1, 1])
    with pytest.raises(ValueError):
        decimator.registers([0, 1], [1, 1, 1])
    with pytest.raises(ValueError):
        decimator.flagged_words([1, 0, -1])
    with pytest.raises(ValueError):
        decimator.registers([], [])


def test_third_word_window_starts_at_the_first_valid_bit():
    valid = np.r_[np.zeros(10, dtype=int), np.ones(3 * R, dtype=int)]
    bits = np.ones(len(valid), dtype=int)

    def third(flipped):
        changed = bits.copy()
        changed[flipped] = 0
        drdy, data, flagged = decimator.registers(changed, valid)
        return data[np.flatnonzero(drdy)[2]]

    # the first valid bit carries a tap of weight one, the last two bits before the word none
    assert third(10) == 2 ** 21 - 2
    assert third(10 + 3 * R - 1) == third(10 + 3 * R - 2) == 2 ** 21 - 1
    assert third(9) == 2 ** 21 - 1


def test_kernel_is_three_boxes():
    taps = decimator.kernel()
    assert len(taps) == 3 * R - 2 and taps.sum() == R ** 3
    assert list(taps[:4]) == [1, 3, 6, 10] and list(taps[-2:]) == [3, 1]
    assert taps.argmax() in (len(taps) // 2 - 1, len(taps) // 2) and np.array_equal(taps, taps[::-1])
