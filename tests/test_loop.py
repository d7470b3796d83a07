import numpy as np
import pytest

from model import loop


def test_ideal_loop_reaches_the_planned_sqnr():
    samples = 1 << 16
    cycles = loop.coherent_tone(samples)
    y, v1, v2 = loop.run(loop.sine(samples, 0.5, cycles))
    assert 83 < loop.sndr_db(y, cycles) < 87
    assert np.abs(v1).max() < 0.46 and np.abs(v2).max() < 0.2


def test_sndr_of_two_known_tones():
    samples, cycles = 1 << 14, 9
    record = loop.sine(samples, 0.5, cycles) + loop.sine(samples, 0.005, 23)
    assert loop.sndr_db(record, cycles, fs=1.0, band_hz=0.01) == pytest.approx(40.0, abs=0.1)


def test_sndr_refuses_garbled_records():
    with pytest.raises(ValueError):
        loop.sndr_db(np.full(4096, np.nan), 5)
    with pytest.raises(ValueError):
        loop.sndr_db(np.ones(100), 5)


def test_noise_transfer_is_second_order():
    # A DC input turns into a bit mean that tracks it in both directions
    for level in (0.3, -0.3, 0.7):
        y, _, _ = loop.run(np.full(1 << 14, level))
        assert y.mean() == pytest.approx(level, abs=2e-3)


def test_window_mean_refuses_non_bits():
    with pytest.raises(ValueError):
        loop.window_mean([1, 0, -1])


def test_band_powers_split_tone_harmonics_and_rest():
    samples, cycles = 1 << 14, 15
    record = loop.sine(samples, 0.5, cycles) + loop.sine(samples, 0.05, 2 * cycles) + loop.sine(samples, 0.005, 38)
    tone, harmonics, rest = loop.band_powers(record, cycles, fs=1.0, band_hz=0.01)
    assert harmonics / tone == pytest.approx(0.01, rel=1e-3)
    assert rest / tone == pytest.approx(1e-4, rel=1e-3)


def test_averaged_records_keep_the_tone_and_lower_the_rest():
    samples, cycles = 1 << 14, 9
    generator = np.random.default_rng(2)
    records = [loop.sine(samples, 0.5, cycles) + generator.standard_normal(samples) * 0.01 for _ in range(16)]
    single = loop.band_powers(records[0], cycles, fs=1.0, band_hz=0.01)
    averaged = loop.band_powers(records, cycles, fs=1.0, band_hz=0.01)
    assert averaged[0] == pytest.approx(single[0], rel=0.01)
    assert averaged[2] / single[2] == pytest.approx(1 / 16, rel=0.3)


# THIRD-ORDER LOOP
def test_third_order_loop_tracks_dc_in_both_directions():
    for level in (0.3, -0.3, 0.7):
        y, _, _, _ = loop.run3(np.full(1 << 14, level))
        assert y.mean() == pytest.approx(level, abs=1e-3)


def test_third_order_loop_reaches_its_sqnr_with_small_states():
    samples = 1 << 16
    cycles = loop.coherent_tone(samples)
    y, v1, v2, v3 = loop.run3(loop.sine(samples, 0.5, cycles))
    assert 95 < loop.sndr_db(y, cycles) < 101
    assert np.abs(v1).max() < 0.45 and np.abs(v2).max() < 0.2 and np.abs(v3).max() < 0.2


def test_third_order_states_follow_their_equations():
    y, v1, v2, v3 = loop.run3(np.full(64, 0.3), b=(0.2, 0.3, 0.4))
    assert np.diff(v1) == pytest.approx(0.2 * (0.3 - y[:-1]))
    assert np.diff(v2) == pytest.approx(0.3 * v1[:-1])
    assert np.diff(v3) == pytest.approx(0.4 * v2[:-1])
    u = 0.3 + loop.K3[0] * v1 + loop.K3[1] * v2 + loop.K3[2] * v3
    assert np.array_equal(y > 0, u >= 0)


def test_longest_run_of_a_known_record():
    assert loop.longest_run([1, 1, -1, -1, -1, 1]) == 3
    assert loop.longest_run([-1, 1, 1, 1, 1]) == 4
    assert loop.longest_run([1]) == 1
    for bits in ([], [1, 0, 1], [[1, -1]]):
        with pytest.raises(ValueError):
            loop.longest_run(bits)


@pytest.mark.parametrize("overloads, expected", [
    (lambda level: abs(level) > 0.5, 0.5),
    (lambda level: level < -0.3, 0.3),          # the negative side fails first
    (lambda level: level > 0.3, 0.3),           # the positive side fails first
    (lambda level: abs(level) == 0.4, 0.3),     # a level that fails bounds all above it
    (lambda level: True, 0.0),
])
def test_stable_dc_is_the_last_level_before_either_sign_overloads(overloads, expected):
    assert loop.stable_dc(overloads, [0.6, 0.1, 0.2, 0.3, 0.4, 0.5]) == expected


def test_stable_dc_refuses_garbled_levels():
    for levels in ([], [0.0, 0.1], [0.1, np.nan]):
        with pytest.raises(ValueError):
            loop.stable_dc(lambda level: False, levels)


def test_third_order_loop_overloads_beyond_its_range():
    assert loop.overloads3(0.9) and loop.overloads3(-0.9)
    assert not loop.overloads3(0.75) and not loop.overloads3(-0.75)
    assert not loop.overloads3(0.75, dither=loop.DITHER_FS, seed=2)


def test_a_short_coherent_record_leaks_nothing_beyond_the_tone():
    # 1024 words of a -6 dBFS tone with a second tone 80 dB under it read 80 dB, not the window's floor
    samples, cycles = 1024, 129
    tone = loop.sine(samples, 0.5, cycles)
    assert loop.sndr_db(tone + loop.sine(samples, 0.5e-4, 301), cycles, fs=8000.0, band_hz=4000.0) == pytest.approx(80, abs=0.05)
    signal, harmonics, rest = loop.band_powers(tone, cycles, fs=8000.0, band_hz=4000.0)
    assert harmonics + rest < 1e-20 * signal


def test_words_of_the_ideal_loops_through_the_decimator():
    # the third-order loop's words lose a few dB to the decimator's aliasing (95.8 dB against 98.2 at
    # its output), while the sinc3 droop lowers the second-order loop's noise near 4 kHz (88.9 against 84.5)
    second, third = loop.word_sqnr_db(loop.run), loop.word_sqnr_db(loop.run3)
    assert 86 < second < 92 and 93 < third < 98
    assert third > second + 4
